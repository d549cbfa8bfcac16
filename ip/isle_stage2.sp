* isle_stage2: NMOS common-source second stage, cascoded PMOS current source
* Ports: VDD VSS PB PC X OUT
.subckt isle_stage2 VDD VSS PB PC X OUT
* current source: 35 of the PB diode's 5u/0.5u fingers, 175 uA; the short L
* keeps its gate capacitance off PB
xm7  D7 PB VDD VDD sg13_lv_pmos w=175u l=0.5u ng=35
* cascode, 0.37 uA/sq: keeps OUT's steps off PB, the gate line the tail
* shares; its Cgd puts them on PC, which moves M7's drain, not its gate
xm7c OUT PC D7 VDD sg13_lv_pmos w=140u l=0.3u ng=14
* M6: wide and short at 0.29 uA/sq: gm6 sets p2 near gm6/CL, and a Vdsat
* near the PSP model's floor (about 0.12 V) slows the rise of its gds at
* OUT 0.15 V, hot, which widens the crossing's spread.  There, at
* ff_hot, it sits at the edge of saturation; what that costs is stage 2's
* gain, judged instead of its headroom (design review C5).
xm6  OUT X   VSS VSS sg13_lv_nmos w=120u l=0.2u ng=12
.ends isle_stage2
