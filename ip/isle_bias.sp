* isle_bias: power-gated constant-gm bias of isle-drive (IHP SG13G2, sg13_lv)
*
* A PMOS beta multiplier: xmb1 (unit PMOS diode) and xmb2a-d (four units
* with Rb from VDD to their common source) over a 1:1 NMOS mirror
* (xmn1/xmn2).  The loop settles where gm(xmb1) is set by Rb alone, so the
* input pair, which has xmb1's L and current density, gets a gm that tracks
* 1/Rb.  Low-voltage cascodes (xmc1, xmc3) hold the mirror drains at NB's
* level so the loop current does not follow VDD.  An NMOS copy (xmn3) of
* 4 I_B feeds the PB diode (xmpb), which the tail and stage-2 sources of
* other blocks mirror; a MIM from PB to VDD (xcpb) holds PB still when the
* tail's drain moves with a step.  A second copy (xmn4) feeds a long PMOS
* diode (xmpc) that sets PC, the gate of stage 2's PMOS cascode.  A start-up
* branch pulls PG down while NB is low and lets go once the loop runs; it
* acts only when enabled.
*
* Ports
*   VDD, VSS  supply, 1.08 to 1.32 V
*   EN, ENB   enable (high = on) and its complement, full swing
*   PB        gate of the PB diode: bias for PMOS L=0.5u, 5u-finger mirrors
*   PC        gate bias of stage 2's PMOS cascode, about 0.36 V below PB
* Sleep (EN low): PG clamped to VDD, NB and the start-up sense node to VSS;
* all branches off, leakage only.  PB and PC are clamped by isle_pd.
*
* Measured with tests/cases/isle_bias_tb.sp at tt, res/cap typ, 27 C,
* VDD 1.2 V, PB loaded by the tail (W=50u) and stage 2's source (W=175u),
* L=0.5u, and PC by its clamp (by hand, schematic):
*   I_B (xmb1)            5.02 uA     gm(xmb1)   92.4 uS (gm/Id 18.4)
*   Rb                    12.9 kOhm   gm(xmb1)*Rb = 1.19
*   PB                    0.745 V     PB diode current 20.1 uA
*   supply current        34.2 uA     sleep current 0.9 nA
*   sense branch          0.54 uA     xms current at 2 us: 9e-15 A
*   PB within 0.1 % after EN rises from sleep: 289 ns
* The supply current is within the 35 uA budget of the block at tt: I_B
* halved, and the PB line at L = 0.5 um on a 20 uA feed (48.9 uA with
* I_B = 10 uA and a 25 uA feed on an L = 1 um line; Design failures, 'Bias
* current over its budget').  The same deck at tt over 0/27/55/85 C:
* gm(xmb1) 92.7/92.4/92.0/91.5 uS (-1.3 %), I_B 4.57/5.02/5.49/5.98 uA,
* supply current 31.3/34.2/37.3/40.5 uA; over VDD 1.08 to 1.32 V at 27 C,
* I_B 4.97 to 5.07 uA (+-1 %).

.subckt isle_bias VDD VSS EN ENB PB PC

* beta multiplier
* unit: L=1u and 0.25 uA/sq like the input pair, gm/Id 18.4 at I_B; half
* the first circuit's width at half its current (I_B 5 uA: supply budget)
xmb1  PG PG VDD VDD sg13_lv_pmos w=20u l=1u ng=2
* 4 units (ratio 4 sets I_B with Rb), n-well on own source: no body effect
xmb2a NB PG SB  SB  sg13_lv_pmos w=20u l=1u ng=2
xmb2b NB PG SB  SB  sg13_lv_pmos w=20u l=1u ng=2
xmb2c NB PG SB  SB  sg13_lv_pmos w=20u l=1u ng=2
xmb2d NB PG SB  SB  sg13_lv_pmos w=20u l=1u ng=2
* Rb: 50 sq of rppd plus heads, 13 kOhm typ: twice the first circuit's
* 6.5 kOhm, which with MB1 and MB2 at half their width sets I_B = 5.0 uA
* at tt 27 C at the same density and gm/Id; 1 um wide, so that it keeps
* the 50 um column of the layout (two 2 um wide segments in series gave the
* same I_B within 1 %, tb deck)
xrb   VDD SB VSS rppd w=1u l=50u b=0
* cascode: 1.25u fingers (I_B/2 each, 1 uA/sq); holds X at 0.34 V, next
* to NB (0.32 V), so xmn1 and xmn2 see equal Vds; I_B moves +-1 % over
* 1.08-1.32 V (+-7 % without cascodes in the first circuit)
xmc1  PG VC X VSS sg13_lv_nmos w=2.5u l=0.5u ng=2
* 1:1 mirror, 2 uA/sq at I_B: moderate inversion, gm/Id 14.5, NB 0.32 V;
* 2.5u fingers (I_B/2 each), the unit of the PB and PC feeds
xmn1  X NB VSS VSS sg13_lv_nmos w=5u l=2u ng=2
xmn2  NB NB VSS VSS sg13_lv_nmos w=5u l=2u ng=2

* cascode bias: VC = VD + Vgs(xmc1), VD = Vgs(xmn2), so X follows NB
* 1/5 of xmb1: 1 uA at tt (half of it would need a 0.25u xmcd1, below
* what the drawn row's contacts take)
xmcb  VC PG VDD VDD sg13_lv_pmos w=4u l=1u
* xmc1's current density (1 uA/sq): VC - VD = Vgs of xmc1
xmcd1 VC VC VD VSS sg13_lv_nmos w=0.5u l=0.5u
* xmn2's current density (2 uA/sq): VD 0.33 V, next to NB
xmcd2 VD VD VSS VSS sg13_lv_nmos w=1u l=2u

* PB diode and its feed
* 8 fingers of the mirror's 2.5u finger (I_B/2 each): 4 I_B = 20 uA at tt,
* four of the PB diode's 5 uA fingers
xmn3  X3 NB VSS VSS sg13_lv_nmos w=20u l=2u ng=8
* cascode at 8/2 of xmc1: X3 next to X, so I_PB does not follow VDD
xmc3  PB VC X3 VSS sg13_lv_nmos w=10u l=0.5u ng=8
* 5u fingers at L = 0.5 um that the tail (10 fingers) and the stage-2
* source (35) repeat; 0.5 uA/sq (the tail's and M7's density, so they
* mirror it).  At half the first circuit's L the PB line's gates are about
* a third of the 2.92 pF they were at L = 1 um, and the tail's Cgd 20 fF
* against 31 fF (ac check of the line alone at 40u/0.5u: 0.74 pF, 16 fF,
* tt, scaled by width)
xmpb  PB PB VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4
* PB's MIM, 5.4 pF (60 um square): a step moves the tail's drain (CS) by
* 0.15 V, and the tail's Cgd puts that charge on PB.  With the tail, M7
* and the diode at L = 1 um (3.8 pF of gates) PB moved 2.4 mV with gates
* alone and 0.86 mV at tt with 6.5 pF (settle bench, schematic; design
* review F8: under 1 mV).  At L = 0.5 um the tail's Cgd, and so the kick,
* is smaller; with 5.4 pF + 0.93 pF of gates, 61 % of the first line's
* capacitance, and 80 % of its feed, PB moves 0.52 to 0.72 mV over the four
* corners and the macro wakes in 419 ns at ss_cold (settle and wake
* benches, extracted).  Bottom plate on VDD, so PB follows the supply as
* the PMOS sources do.
xcpb  PB VDD cap_cmim w=60u l=60u

* PC: stage 2's cascode gate
* one finger of the mirror's 2.5u: I_B/2 = 2.5 uA at tt
xmn4  PC NB VSS VSS sg13_lv_nmos w=2.5u l=2u
* long, narrow diode (W/L 1/4, 10 uA/sq, strong inversion): PC sits about
* 0.36 V below PB, which leaves M7 (below its cascode) 126 mV beyond Vdsat
* at ss_cold and the cascode 270 mV at ss_hot (devices bench)
xmpc  PC PC VDD VDD sg13_lv_pmos w=1u l=4u

* start-up: ST high while NB is low, xms then pulls PG down
* weak pull-up, on only when enabled: 0.54 uA tt, 0.66 uA ff 85 C 1.32 V
xmsp  ST ENB VDD VDD sg13_lv_pmos w=0.3u l=20u
* sense on NB: holds ST at 5-10 mV once the loop runs
xmsn  ST NB VSS VSS sg13_lv_nmos w=4u l=2u
* holds ST low in sleep
xmsh  ST ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* pulls PG into VD; running, its source VD sits 0.3 V above its gate, so
* it is off: at most 1.5e-6 of MB1's current 2 us after power-on over the
* four corners (startup bench, extracted)
xms   PG ST VD VSS sg13_lv_nmos w=4u l=0.5u

* sleep clamps
* PG to VDD: beta multiplier PMOS off
xmcp  PG EN VDD VDD sg13_lv_pmos w=1u l=0.13u
* NB to VSS: mirror and PB feed off
xmcn  NB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

.ends isle_bias
