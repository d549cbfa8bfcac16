* isle_stage2: NMOS common-source second stage with a cascoded PMOS current
* source.
* Ports: VDD VSS PB PC X OUT
*   PB   gate bias of the current source, from the PB diode in isle_bias
*   PC   gate bias of its cascode, from isle_bias
*   X    stage 1's output, M6's gate
*   OUT  the buffer's output, into 2 pF
* The cascode keeps OUT's swing off PB, the gate line that the tail shares:
* uncascoded, M7's Cgd moved PB by 5.4 mV after a 0.15 V step at tt, and
* PB's recovery set the last 0.1 % of settling (31.9 ns); cascoded, PB moved
* 2.4 mV and the rise settled in 20.9 ns (settle bench, tt, before PB's MIM).
.subckt isle_stage2 VDD VSS PB PC X OUT
* Current source: 35/4 x the PB diode (W = 20u ng = 4 at 20 uA), 171 uA;
* the same 5 um finger and L = 0.5 um as the diode, so it mirrors it; the
* short L keeps its gate (about 0.55 pF, scaled from an ac check of the PB
* line at 140u) off PB.  Worst margin beyond Vdsat
* 126 mV (ss_cold, devices bench).
xm7  D7 PB VDD VDD sg13_lv_pmos w=175u l=0.5u ng=35
* Cascode: 140u at L = 0.3 um, 0.37 uA/sq; its Cgd takes OUT's
* steps onto PC, which moves M7's drain, not its gate.  Worst margin 270 mV
* (ss_hot, OUT = 0.3 V, devices bench).
xm7c OUT PC D7 VDD sg13_lv_pmos w=140u l=0.3u ng=14
* M6: 171 uA at a low current density (0.29 uA/sq at L = 0.2 um), gm6
* 3.7 mS (summary bench, tt), which sets p2 near gm6/CL.  Short, so
* that its Vdsat stays near the PSP model's floor (about 0.12 V) and its gds
* does not rise as fast when OUT = 0.15 V and hot: the crossing's spread
* over 0 to 85 C at ff_hot fell from 7.0 % (180u/0.3u) to 6.3 % (120u/0.2u),
* while 300u/0.5u gave 9.0 % and 90u/0.15u cost loop gain (3.7 mV tracking
* error at ff_hot against 0.5 mV) (spread and function benches, schematic,
* the pair's well then on CS; with it on VDD, 5.1 % on the extraction).
* At OUT = 0.15 V, ff_hot, it sits at the edge of saturation (-0.4 mV by
* PSP's vdss, devices bench); what that costs is stage 2's gain, 8.7 there
* against 10.8 at tt (loop bench, extracted; design review C5).
xm6  OUT X   VSS VSS sg13_lv_nmos w=120u l=0.2u ng=12
.ends isle_stage2
