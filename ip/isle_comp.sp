* isle_comp: Miller compensation with an rppd nulling resistor.
* Ports: X OUT VSS (VSS added: the rppd body terminal is the substrate)
* Rz in series with Cc from X to OUT. Rz > 1/gm6 moves the right-half-plane
* zero into the left half plane at 1/(Cc (Rz - 1/gm6)); Rz near
* (1 + CL/Cc)/gm6 = (1 + 2.2 pF/1.1 pF)/3 mS, about 1 kOhm, puts it on p2.
* Rz and Cc were chosen on the loop and spread benches (schematic, before any
* corner was closed): a larger Rz raised the phase margin but made the
* crossing lean on the zero, whose place follows 1/gm6 and Rz's own
* temperature coefficient, and widened the crossing's temperature spread at
* ff_hot (with M6 at 180u/0.3u: 1.46 kOhm and 1.22 pF gave 7.7 %, 1.2 kOhm
* and 1.10 pF give 7.2 %); the smaller Cc won back the crossing at ss_hot.
.subckt isle_comp X OUT VSS
* Rz: about 1.1 kOhm, 2 um wide: 4.1 squares of 260 ohm/sq plus the heads;
* with M6 at 120u/0.2u, 1.2 kOhm gave 62.6 deg and a 6.44 % spread at ff_hot,
* 1.0 kOhm 59.7 deg and 6.24 %, 1.1 kOhm 61.2 deg and 6.33 % (loop and spread).
* Its body (bn) is the substrate.
xrz  X  C  VSS rppd w=2u l=8.25u b=0
* Cc: 1.10 pF (27 um square, 1.5 fF/um2 + 40 aF/um edge), for
* gm1/(2 pi Cc) about 66 MHz and a loop crossing near 53 MHz at tt.
* Top plate (PLUS) on C, bottom plate on OUT, the low-impedance node, which
* takes the bottom plate's substrate capacitance.
xcc  C  OUT cap_cmim w=27u l=27u
.ends isle_comp
