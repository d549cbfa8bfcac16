* isle_phase: the choppers' phases, PH and PHB without overlap
* Ports: VDD VSS EN CHOP PH PHB (asleep: straight, PH high, whatever CHOP)
.subckt isle_phase VDD VSS EN CHOP PH PHB
* Each phase is a NOR of the other's delayed copy, so one falls before the
* other rises.  Static CMOS: no static current.
* input: CB = not (CHOP and EN), CR = CHOP and EN
xna1 CB CHOP VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xna2 CB EN   VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xna3 CB CHOP NA  VSS sg13_lv_nmos w=0.5u l=0.13u
xna4 NA EN   VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xic1 CR CB   VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xic2 CR CB   VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* PH = nor(CR, PHB late): series PMOS at 2x to drive four switch gates
xp1  P1 CR   VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
xp2  PH PBD  P1  VDD sg13_lv_pmos w=4u l=0.13u ng=2
xp3  PH CR   VSS VSS sg13_lv_nmos w=1u l=0.13u
xp4  PH PBD  VSS VSS sg13_lv_nmos w=1u l=0.13u
* PHB = nor(CB, PH late)
xq1  Q1 CB   VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
xq2  PHB PHD Q1  VDD sg13_lv_pmos w=4u l=0.13u ng=2
xq3  PHB CB  VSS VSS sg13_lv_nmos w=1u l=0.13u
xq4  PHB PHD VSS VSS sg13_lv_nmos w=1u l=0.13u
* delay pairs: narrow inverters at L = 0.5 um set the gap, mid-window in
* 0.3 to 2 ns over the corners
xd1  D1  PH  VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xd2  D1  PH  VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xd3  PHD D1  VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xd4  PHD D1  VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xe1  E1  PHB VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xe2  E1  PHB VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xe3  PBD E1  VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xe4  PBD E1  VSS VSS sg13_lv_nmos w=0.3u l=0.5u
.ends isle_phase
