* isle_chop: the two choppers of stage 1, eight NMOS switches.
* Ports: G1 G2 A B X M INP FB PH PHB VSS
*   G1, G2  the pair's gates (M1, M2); INP, FB the buffer's inputs
*   A, B    stage 1's drain nodes: A joins M1 to M4, B joins M2 to M3
*   X, M    stage 2's input and the mirror's gate line
*   PH      straight phase: INP to G1, FB to G2, A to X, B to M (M3 the diode)
*   PHB     crossed phase: INP to G2, FB to G1, A to M, B to X (M4 the diode)
* FB up gives X up in both phases; the pair's and the mirror's offset and
* 1/f noise flip sign with the phase.  PH and PHB never overlap
* (isle_phase), so INP never meets FB and X never meets M.
* NMOS alone: the inputs sit at 0.15 to 0.3 V and X and M at 0.25 to
* 0.45 V, where a PMOS with its gate at VSS is off.
.subckt isle_chop G1 G2 A B X M INP FB PH PHB VSS
* CH1: in series with the FB gate's 0.45 pF; least overdrive at INP 0.3 V
* on 1.08 V, cold; wider bought little more phase
xs1 INP PH  G1 VSS sg13_lv_nmos w=24u l=0.13u ng=8
xs2 FB  PH  G2 VSS sg13_lv_nmos w=24u l=0.13u ng=8
xs3 INP PHB G2 VSS sg13_lv_nmos w=24u l=0.13u ng=8
xs4 FB  PHB G1 VSS sg13_lv_nmos w=24u l=0.13u ng=8
* CH2 to X: the pair's signal current into the Miller node; X sits at
* M6's Vgs, the switches' least overdrive
xs5 A   PH  X  VSS sg13_lv_nmos w=12u l=0.13u ng=6
xs8 B   PHB X  VSS sg13_lv_nmos w=12u l=0.13u ng=6
* CH2 to M: inside the diode's loop, small: its drain capacitance on A and B
* cost more phase than its resistance
xs6 B   PH  M  VSS sg13_lv_nmos w=4u l=0.13u ng=2
xs7 A   PHB M  VSS sg13_lv_nmos w=4u l=0.13u ng=2
.ends isle_chop
