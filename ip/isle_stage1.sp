* isle_stage1: PMOS input pair with NMOS mirror load, the first gain stage.
* Ports: VDD VSS PB INP FB X CS M
*   PB   gate bias of the tail, from the PB diode in isle_bias
*   INP  non-inverting input (drives the X side), FB inverting input
*   X    high-impedance output to M6's gate and the Miller network
*   CS, M  the tail node and the mirror node, brought out (ports added) so
*        that the top level places their wire loads
* Polarity: the mirror's diode is on the FB side, so FB up gives X up, and
* stage 2 inverts: FB is the inverting input of the buffer.
* The pair's n-well is tied to its common source CS (no body effect, and the
* well stays reverse-biased with the input present in sleep).
* Units: PMOS fingers of 10 um at L = 1 um for the pair, 5 um at L = 1 um for
* the tail (the finger of the PB diode, so the tail mirrors it).
.subckt isle_stage1 VDD VSS PB INP FB X CS M
* Tail: 4 x the PB diode (W = 20u ng = 4), 50 uA; low density (about
* 0.6 uA/sq, gm/Id near 13) for a small Vdsat, so it keeps 50 mV beyond
* Vdsat at INP = 0.3 V on 1.08 V (slow corners).
xmt  CS PB VDD VDD sg13_lv_pmos w=80u l=1u ng=16
* Pair: 25 uA a side on W/L = 100, 0.25 uA/sq: gm/Id about 19 (near weak
* inversion), gm1 about 0.48 mS; the same L and density as MB1 in isle_bias,
* so gm1 tracks Rb. 100 um2 a device keeps its flicker near 10 nV/rtHz at
* 100 kHz.
xm1  X  INP CS CS sg13_lv_pmos w=100u l=1u ng=10
xm2  M  FB  CS CS sg13_lv_pmos w=100u l=1u ng=10
* Mirror: W/L = 14 at 25 uA, gm/Id about 15 (gm3 about 0.8 gm1, its noise
* share); L = 1.5 um for flicker, small enough an area (31.5 um2) that the
* mirror pole sits well above the loop crossing. Vgs about 0.30 V sets X.
xm3  M  M   VSS VSS sg13_lv_nmos w=21u l=1.5u ng=3
xm4  X  M   VSS VSS sg13_lv_nmos w=21u l=1.5u ng=3
.ends isle_stage1
