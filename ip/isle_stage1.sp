* isle_stage1: PMOS input pair with NMOS mirror load, the first gain stage
* Ports: VDD VSS PB G1 G2 A B M CS (M and CS: nets the benches probe)
.subckt isle_stage1 VDD VSS PB G1 G2 A B M CS
* The pair's n-well is on VDD: the body effect lifts CS, so the X-side
* device keeps its headroom where slow NMOS raise X and fast PMOS lower CS
* (sf_hot); the well stays reverse-biased with the input present in sleep.
* tail: 10 of the PB diode's 5u/0.5u fingers, 50 uA; 0.5 uA/sq for a small
* Vdsat at INP 0.3 V on 1.08 V; L 0.5 um keeps the Cgd that kicks PB small
xmt  CS PB VDD VDD sg13_lv_pmos w=50u l=0.5u ng=10
* pair: 25 uA a side at 0.25 uA/sq and L 1 um like MB1, near weak
* inversion: gm1 tracks Rb; 100 um2 each for flicker
xm1  A  G1  CS VDD sg13_lv_pmos w=100u l=1u ng=10
xm2  B  G2  CS VDD sg13_lv_pmos w=100u l=1u ng=10
* mirror: gm3 about 0.8 gm1 (its noise share); L 1.5 um for flicker, small
* area so its pole-zero pair stays near 3 x the crossing; its Vgs sets X at
* balance, its gds stage 1's gain
xm3  B  M   VSS VSS sg13_lv_nmos w=21u l=1.5u ng=3
xm4  A  M   VSS VSS sg13_lv_nmos w=21u l=1.5u ng=3
.ends isle_stage1
