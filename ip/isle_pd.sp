* isle_pd: the power-down network on the EN pin.
* Ports: VDD VSS EN ENB PB PC X OUT
*   EN   high = on; ENB its complement, made here, for isle_bias
*   PB   clamped to VDD in sleep (tail and stage-2 source off)
*   PC   clamped to VDD in sleep (stage 2's cascode off)
*   X    clamped to VSS in sleep (M6 off; Cc's X-side plate at VSS through Rz)
*   OUT  pulled to VSS in sleep (Cc's other plate, and the load, at VSS)
* Cc is kept precharged at a defined charge (both plates at VSS), with no
* switch in the Miller branch. With EN high every clamp is off and the
* network draws no static current; with EN low only leakage flows.
.subckt isle_pd VDD VSS EN ENB PB PC X OUT
* EN inverter: minimum length, 2:1 P:N: its threshold is 0.62 V on 1.2 V at
* tt (a dc sweep of this block alone).
xpi  ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xni  ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* PB clamp: pulls the PB line (about 0.93 pF of gates and its 5.4 pF MIM)
* to VDD in sleep; once EN falls it has 2 us of sleep at least to do so.
xpb  PB  EN VDD VDD sg13_lv_pmos w=2u l=0.13u
* PC clamp: the cascode's gate line (its 140u/0.3u gate and the PC diode)
* to VDD in sleep; the same size as the other gate clamps.
xpc  PC  EN VDD VDD sg13_lv_pmos w=1u l=0.13u
* X clamp: holds M6's gate and Cc's X-side plate (through Rz) at VSS.
xnx  X   ENB VSS VSS sg13_lv_nmos w=2u l=0.13u
* OUT pull-down: modest, 190 ohm at 0.15 V (dc, tt), takes OUT from 0.25 V to
* under 1 mV in 3.2 ns after EN falls (function bench, tt, first circuit,
* schematic; not measured again since); in sleep the
* input may still be present, and nothing drives OUT but this.
xno  OUT ENB VSS VSS sg13_lv_nmos w=4u l=0.13u
.ends isle_pd
