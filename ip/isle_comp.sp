* isle_comp: Miller compensation with an rppd nulling resistor
* Ports: X OUT VSS (VSS: the rppd's body, the substrate)
.subckt isle_comp X OUT VSS
* Rz: 1.2 kOhm (4.5 sq at 260 ohm/sq plus heads) puts the zero
* 1/(Cc (Rz - 1/gm6)) near p2, 0.1 kOhm up for the choppers' phase.  More
* Rz buys phase but leans the crossing on 1/gm6 and on Rz's own temperature
* coefficient, which widens its spread over temperature.
xrz  X  C  VSS rppd w=2u l=9.02u b=0
* Cc: 1.10 pF (729 um2, 40.5 x 18 over the NMOS rows) for the crossing's
* budget at ss_hot; bottom plate on OUT, the low-impedance node, which takes
* its substrate capacitance
xcc  C  OUT cap_cmim w=40.5u l=18u
.ends isle_comp
