* isle_stage2: NMOS common-source second stage with a PMOS current source.
* Ports: VDD VSS PB X OUT
*   PB   gate bias of the current source, from the PB diode in isle_bias
*   X    stage 1's output, M6's gate
*   OUT  the buffer's output, into 2 pF
.subckt isle_stage2 VDD VSS PB X OUT
* Current source: 14 x the PB diode (W = 20u ng = 4 at 12.4 uA), 180 uA;
* the same 5 um finger and L = 1 um as the diode, so it mirrors it.
xm7  OUT PB VDD VDD sg13_lv_pmos w=280u l=1u ng=56
* M6: 180 uA at gm/Id about 23, gm6 about 4 mS (summary bench, tt), which
* sets p2 near gm6/CL.
* Wide and short (18 fingers of 10 um, L = 0.3 um) for a low current density:
* its Vdsat stays near the PSP model's floor (about 0.12 V), so with OUT at
* 0.15 V it stays at the edge of saturation when hot, and X (= Vgs6) low
* enough for the X-side pair device's headroom. At W = 60u, L = 0.5u it fell
* into triode at 85 C, and the loop crossing at INP = 0.15 V dropped by 11 %
* over 0 to 85 C at tt (spread bench).
xm6  OUT X   VSS VSS sg13_lv_nmos w=180u l=0.3u ng=18
.ends isle_stage2
