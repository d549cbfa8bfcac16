* isle_comp: Miller compensation with an rppd nulling resistor.
* Ports: X OUT VSS (VSS: the rppd body terminal is the substrate)
* Rz in series with Cc from X to OUT.  Rz > 1/gm6 moves the right-half-plane
* zero into the left half plane at 1/(Cc (Rz - 1/gm6)); near
* (1 + CL/Cc)/gm6 it sits on p2.  A larger Rz buys phase margin but leans
* the crossing on the zero, which follows 1/gm6 and Rz's own temperature
* coefficient, and widens the crossing's spread over temperature.
.subckt isle_comp X OUT VSS
* Rz: about 1.2 kOhm, 2 um wide, 4.5 squares of 260 ohm/sq plus the heads;
* 0.1 kOhm above the unchopped core's for the choppers' phase
xrz  X  C  VSS rppd w=2u l=9.02u b=0
* Cc: 1.10 pF (27 um square): gm1/(2 pi Cc) about 66 MHz at tt; bottom
* plate on OUT, the low-impedance node, which takes its substrate capacitance
xcc  C  OUT cap_cmim w=27u l=27u
.ends isle_comp
