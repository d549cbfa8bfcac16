* isle_bias: power-gated constant-gm bias of isle-drive (IHP SG13G2, sg13_lv)
* Ports: VDD VSS EN ENB PB PC (EN high = on, ENB its complement)

.subckt isle_bias VDD VSS EN ENB PB PC

* beta multiplier: gm(xmb1) set by Rb alone
* unit diode: L 1u and 0.25 uA/sq like the input pair, so gm1 tracks 1/Rb;
* I_B 5 uA for the supply budget
xmb1  PG PG VDD VDD sg13_lv_pmos w=20u l=1u ng=2
* 4 units: the ratio sets I_B with Rb; well on own source, no body effect
xmb2a NB PG SB  SB  sg13_lv_pmos w=20u l=1u ng=2
xmb2b NB PG SB  SB  sg13_lv_pmos w=20u l=1u ng=2
xmb2c NB PG SB  SB  sg13_lv_pmos w=20u l=1u ng=2
xmb2d NB PG SB  SB  sg13_lv_pmos w=20u l=1u ng=2
* Rb: 50 sq of rppd, 13 kOhm, for I_B 5 uA; 1 um wide to keep the layout's
* 50 um column
xrb   VDD SB VSS rppd w=1u l=50u b=0
* cascode, 1 uA/sq: holds X at NB's level, so I_B does not follow VDD
xmc1  PG VC X VSS sg13_lv_nmos w=2.5u l=0.5u ng=2
* 1:1 mirror, 2 uA/sq (moderate inversion); its 2.5u finger (I_B/2) is the
* unit of the PB and PC feeds
xmn1  X NB VSS VSS sg13_lv_nmos w=5u l=2u ng=2
xmn2  NB NB VSS VSS sg13_lv_nmos w=5u l=2u ng=2

* cascode bias: VC = Vgs(xmn2) + Vgs(xmc1), so X follows NB
* 1/5 of xmb1, 1 uA: half would need a 0.25u xmcd1, too narrow for its row
xmcb  VC PG VDD VDD sg13_lv_pmos w=4u l=1u
* xmc1's density, 1 uA/sq: VC - VD = Vgs(xmc1)
xmcd1 VC VC VD VSS sg13_lv_nmos w=0.5u l=0.5u
* xmn2's density, 2 uA/sq: VD at NB's level
xmcd2 VD VD VSS VSS sg13_lv_nmos w=1u l=2u

* PB diode and its feed
* 8 mirror fingers: 4 I_B, 20 uA, 5 uA for each finger of the PB diode
xmn3  X3 NB VSS VSS sg13_lv_nmos w=20u l=2u ng=8
* cascode, 8/2 of xmc1: X3 at X's level, so I_PB does not follow VDD
xmc3  PB VC X3 VSS sg13_lv_nmos w=10u l=0.5u ng=8
* 5u/0.5u fingers at 0.5 uA/sq, repeated by the tail (10) and M7 (35); the
* short L keeps the line's gates and the tail's Cgd small
xmpb  PB PB VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4
* 5.4 pF MIM (3600 um2, 85 x 42.35 over the PMOS rows): a step moves CS,
* and the tail's Cgd kicks PB; under 1 mV (design review F8) with a wake
* still within budget.  Bottom plate on VDD, so PB follows the supply as the
* PMOS sources do.
xcpb  PB VDD cap_cmim w=85u l=42.35u

* PC: stage 2's cascode gate
* one mirror finger: I_B/2
xmn4  PC NB VSS VSS sg13_lv_nmos w=2.5u l=2u
* long diode, 10 uA/sq (strong inversion): PC about 0.36 V below PB, the
* headroom of M7 and its cascode at ss_cold and ss_hot
xmpc  PC PC VDD VDD sg13_lv_pmos w=1u l=4u

* start-up: ST high while NB is low, xms then pulls PG down
* weak pull-up, on only when enabled
xmsp  ST ENB VDD VDD sg13_lv_pmos w=0.3u l=20u
* senses NB: holds ST near VSS once the loop runs
xmsn  ST NB VSS VSS sg13_lv_nmos w=4u l=2u
* holds ST low in sleep
xmsh  ST ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* source on VD, not VSS: running, VD sits 0.3 V above ST, so xms is off and
* takes nothing from the loop
xms   PG ST VD VSS sg13_lv_nmos w=4u l=0.5u

* sleep clamps (PB and PC: isle_pd)
* PG to VDD: beta multiplier PMOS off
xmcp  PG EN VDD VDD sg13_lv_pmos w=1u l=0.13u
* NB to VSS: mirror and PB feed off
xmcn  NB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

.ends isle_bias
