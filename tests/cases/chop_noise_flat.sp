* isle_drive, flat as an extraction: a source follower with CHOP's net names
* CHOP reaches no device: a buffer that does not chop. X2 and X6 are one sink.
.subckt isle_drive VDD VSS EN CHOP INP FB OUT
X0 INP VDD g1 VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X1 VDD g1 OUT VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
X2 OUT m VSS VSS sg13_lv_nmos w=2u l=2u
X6 VSS m OUT VSS sg13_lv_nmos
+ w=2u l=2u
X3 m m VSS VSS sg13_lv_nmos w=2u l=2u
X4 VDD m VSS rppd l=200u w=1u b=0
X5 OUT VSS cap_cmim l=5u w=5u
X7 VSS g2 VSS VSS sg13_lv_nmos w=1u l=1u
X8 FB VDD g2 VSS sg13_lv_nmos w=1u l=0.13u
Rfloat0 net_1 0 1e15
C0 net_1 VSS 1f
C1 g1 VSS 2f
.ends isle_drive
