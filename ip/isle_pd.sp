* isle_pd: the power-down network on the EN pin
* Ports: VDD VSS EN ENB PB PC X OUT (ENB made here, for isle_bias)
.subckt isle_pd VDD VSS EN ENB PB PC X OUT
* Asleep, Cc keeps a defined charge, both plates at VSS, with no switch in
* the Miller branch.  Awake, every clamp is off and draws no static current.
* EN inverter: minimum length, 2:1 P:N for a threshold near VDD/2
xpi  ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xni  ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* PB clamp: tail and M7 off; the line's MIM and gates to VDD within the
* 2 us of sleep at least
xpb  PB  EN VDD VDD sg13_lv_pmos w=2u l=0.13u
* PC clamp: the cascode off; the size of the other gate clamps
xpc  PC  EN VDD VDD sg13_lv_pmos w=1u l=0.13u
* X clamp: M6 off, and Cc's X-side plate at VSS through Rz
xnx  X   ENB VSS VSS sg13_lv_nmos w=2u l=0.13u
* OUT pull-down, modest: takes the 2 pF load to VSS within a few ns; in
* sleep nothing else drives OUT, though the input may still be present
xno  OUT ENB VSS VSS sg13_lv_nmos w=4u l=0.13u
.ends isle_pd
