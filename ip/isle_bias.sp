* isle_bias: power-gated constant-gm bias of isle-drive (IHP SG13G2, sg13_lv)
*
* A PMOS beta multiplier: xmb1 (unit PMOS diode) and xmb2a-d (four units
* with Rb from VDD to their common source) over a 1:1 NMOS mirror
* (xmn1/xmn2).  The loop settles where gm(xmb1) is set by Rb alone, so the
* input pair, which has xmb1's L and current density, gets a gm that tracks
* 1/Rb.  Low-voltage cascodes (xmc1, xmc3) hold the mirror drains at NB's
* level so the loop current does not follow VDD.  An NMOS copy (xmn3) of
* 2.5 I_B feeds the PB diode (xmpb), which the tail and stage-2 sources of
* other blocks mirror; a MIM from PB to VDD (xcpb) holds PB still when the
* tail's drain moves with a step.  A second copy (xmn4) feeds a long PMOS
* diode (xmpc) that sets PC, the gate of stage 2's PMOS cascode.  A start-up
* branch pulls PG down while NB is low and lets go once the loop runs; it
* acts only when enabled.
*
* Ports
*   VDD, VSS  supply, 1.08 to 1.32 V
*   EN, ENB   enable (high = on) and its complement, full swing
*   PB        gate of the PB diode: bias for PMOS L=1u, 5u-finger mirrors
*   PC        gate bias of stage 2's PMOS cascode, about 0.36 V below PB
* Sleep (EN low): PG clamped to VDD, NB and the start-up sense node to VSS;
* all branches off, leakage only.  PB and PC are clamped by isle_pd.
*
* Measured with tests/cases/isle_bias_tb.sp at tt, res/cap typ, 27 C,
* VDD 1.2 V, PB loaded by the tail (W=80u) and stage 2's source (W=280u),
* L=1u, and PC by its clamp (by hand, schematic):
*   I_B (xmb1)            9.97 uA     gm(xmb1)   184 uS (gm/Id 18.4)
*   Rb                    6.50 kOhm   gm(xmb1)*Rb = 1.19
*   PB                    0.742 V     PB diode current 24.9 uA
*   supply current        48.9 uA     sleep current 1.8 nA
*   sense branch          0.54 uA     xms current at 2 us: 1e-14 A
*   PB within 0.1 % after EN rises from sleep: 336 ns
* The supply current is over the 35 uA budget of the block since the PB
* feed was doubled (design review C1; signoff/pending).  From the first
* circuit's runs of the same deck: gm(xmb1) at tt over 0/27/55/85 C:
* 184.4/183.8/183.0/182.1 uS, I_B 9.08/9.97/10.89/11.88 uA; I_B over VDD
* 1.08-1.32 V: +-1 %.

.subckt isle_bias VDD VSS EN ENB PB PC

* beta multiplier
* unit: L=1u and 0.25 uA/sq like the input pair, gm/Id 18.4 at I_B
xmb1  PG PG VDD VDD sg13_lv_pmos w=40u l=1u ng=4
* 4 units (ratio 4 sets I_B with Rb), n-well on own source: no body effect
xmb2a NB PG SB  SB  sg13_lv_pmos w=40u l=1u ng=4
xmb2b NB PG SB  SB  sg13_lv_pmos w=40u l=1u ng=4
xmb2c NB PG SB  SB  sg13_lv_pmos w=40u l=1u ng=4
xmb2d NB PG SB  SB  sg13_lv_pmos w=40u l=1u ng=4
* Rb: 25 sq of rppd plus heads, 6.50 kOhm typ: I_B = 9.97 uA at tt 27 C
xrb   VDD SB VSS rppd w=2u l=50u b=0
* cascode: holds X at 0.34 V, next to NB (0.32 V), so xmn1 and xmn2 see
* equal Vds; I_B moves +-1 % over 1.08-1.32 V (+-7 % without cascodes)
xmc1  PG VC X VSS sg13_lv_nmos w=5u l=0.5u ng=4
* 1:1 mirror, 2 uA/sq at I_B: moderate inversion, gm/Id 14.6, NB 0.32 V
xmn1  X NB VSS VSS sg13_lv_nmos w=10u l=2u ng=4
xmn2  NB NB VSS VSS sg13_lv_nmos w=10u l=2u ng=4

* cascode bias: VC = VD + Vgs(xmc1), VD = Vgs(xmn2), so X follows NB
* 1/10 of xmb1: 1.05 uA at tt
xmcb  VC PG VDD VDD sg13_lv_pmos w=4u l=1u
* xmc1's current density (1 uA/sq): VC - VD = Vgs of xmc1
xmcd1 VC VC VD VSS sg13_lv_nmos w=0.5u l=0.5u
* xmn2's current density (2 uA/sq): VD 0.33 V, next to NB
xmcd2 VD VD VSS VSS sg13_lv_nmos w=1u l=2u

* PB diode and its feed
* 10 fingers of the mirror's 2.5u finger: 2.5 I_B = 25 uA at tt; twice the
* first circuit's feed, so PB, with its MIM, charges in half the time at wake
xmn3  X3 NB VSS VSS sg13_lv_nmos w=25u l=2u ng=10
* cascode at 10/4 of xmc1: X3 next to X, so I_PB does not follow VDD
xmc3  PB VC X3 VSS sg13_lv_nmos w=12.5u l=0.5u ng=10
* 5u fingers that the 2x tail and 7x stage-2 source repeat; 0.62 uA/sq,
* gm/Id 13.6 (the tail's and M7's density, so they mirror it)
xmpb  PB PB VDD VDD sg13_lv_pmos w=40u l=1u ng=8
* PB's MIM, 6.5 pF (66 um square): a step moves the tail's drain (CS) by
* 0.15 V, and the tail's Cgd puts that charge on PB; with 3.8 pF of gates
* alone PB moved 2.4 mV (settle bench, tt, schematic, with M7 cascoded);
* with 5.4 pF 0.95 mV at tt and 1.04 mV at ff_hot on the extraction, with
* 6.5 pF 0.86 and 0.94 mV (design review F8: under 1 mV).  Bottom plate on
* VDD, so PB follows the supply as the PMOS sources do.
xcpb  PB VDD cap_cmim w=66u l=66u

* PC: stage 2's cascode gate
* one finger of the mirror's 2.5u: I_B/4 = 2.5 uA at tt
xmn4  PC NB VSS VSS sg13_lv_nmos w=2.5u l=2u
* long, narrow diode (W/L 1/4, 10 uA/sq, strong inversion): PC sits about
* 0.36 V below PB, which leaves M7 (below its cascode) 122 mV beyond Vdsat
* at ss_cold and the cascode 400 mV at OUT = 0.3 V (op check, schematic)
xmpc  PC PC VDD VDD sg13_lv_pmos w=1u l=4u

* start-up: ST high while NB is low, xms then pulls PG down
* weak pull-up, on only when enabled: 0.54 uA tt, 0.66 uA ff 85 C 1.32 V
xmsp  ST ENB VDD VDD sg13_lv_pmos w=0.3u l=20u
* sense on NB: holds ST at 5-10 mV once the loop runs
xmsn  ST NB VSS VSS sg13_lv_nmos w=4u l=2u
* holds ST low in sleep
xmsh  ST ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* pulls PG into VD; running, its source VD sits 0.3 V above its gate, so
* it is off: < 1e-6 of I_B at 2 us at every corner
xms   PG ST VD VSS sg13_lv_nmos w=4u l=0.5u

* sleep clamps
* PG to VDD: beta multiplier PMOS off
xmcp  PG EN VDD VDD sg13_lv_pmos w=1u l=0.13u
* NB to VSS: mirror and PB feed off
xmcn  NB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

.ends isle_bias
