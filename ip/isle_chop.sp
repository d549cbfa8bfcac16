* isle_chop: the two choppers of stage 1, eight NMOS switches
* Ports: G1 G2 A B X M INP FB PH PHB VSS (A: M1 and M4, B: M2 and M3)
.subckt isle_chop G1 G2 A B X M INP FB PH PHB VSS
* PH straight (M3 the diode), PHB crossed (M4 the diode); FB up gives X up
* in both, while the pair's and the mirror's offset and 1/f noise flip sign.
* PH and PHB never overlap (isle_phase): INP never meets FB, X never meets M.
* NMOS only: INP, FB, X and M sit at 0.15 to 0.45 V, where a PMOS is off.
* CH1: in series with the FB gate's 0.45 pF; least overdrive at INP 0.3 V
* on 1.08 V, cold; 20u: its capacitance on INP sets the input pole (ff_hot)
xs1 INP PH  G1 VSS sg13_lv_nmos w=20u l=0.13u ng=8
xs2 FB  PH  G2 VSS sg13_lv_nmos w=20u l=0.13u ng=8
xs3 INP PHB G2 VSS sg13_lv_nmos w=20u l=0.13u ng=8
xs4 FB  PHB G1 VSS sg13_lv_nmos w=20u l=0.13u ng=8
* CH2 to X: the pair's signal current into the Miller node; X sits at
* M6's Vgs, the switches' least overdrive
xs5 A   PH  X  VSS sg13_lv_nmos w=12u l=0.13u ng=6
xs8 B   PHB X  VSS sg13_lv_nmos w=12u l=0.13u ng=6
* CH2 to M: inside the diode's loop, small: its drain capacitance on A and B
* costs more phase than its resistance
xs6 B   PH  M  VSS sg13_lv_nmos w=4u l=0.13u ng=2
xs7 A   PHB M  VSS sg13_lv_nmos w=4u l=0.13u ng=2
.ends isle_chop
