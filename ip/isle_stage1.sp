* isle_stage1: PMOS input pair with NMOS mirror load, the first gain stage.
* Ports: VDD VSS PB INP FB X CS M
*   PB   gate bias of the tail, from the PB diode in isle_bias
*   INP  non-inverting input (drives the X side), FB inverting input
*   X    high-impedance output to M6's gate and the Miller network
*   CS, M  the tail node and the mirror node, brought out (ports added) as
*        named nets of the top level, which the benches probe (v(xdut.cs))
*        on the schematic and on the extraction alike
* Polarity: the mirror's diode is on the FB side, so FB up gives X up, and
* stage 2 inverts: FB is the inverting input of the buffer.
* The pair's n-well is tied to its common source CS (no body effect, and the
* well stays reverse-biased with the input present in sleep).
* Units: PMOS fingers of 10 um at L = 1 um for the pair, 5 um at L = 1 um for
* the tail (the finger of the PB diode, so the tail mirrors it).
.subckt isle_stage1 VDD VSS PB INP FB X CS M
* Tail: 2 x the PB diode (W = 40u ng = 8), 50 uA; low density (0.63 uA/sq,
* gm/Id 13.6) for a small Vdsat: at INP = 0.3 V on 1.08 V it keeps 195 mV
* (ss_cold) and 189 mV (ss_hot) beyond Vdsat (devices bench), the rule 50.
xmt  CS PB VDD VDD sg13_lv_pmos w=80u l=1u ng=16
* Pair: 25 uA a side on W/L = 100, 0.25 uA/sq: gm/Id 18.3 (near weak
* inversion), gm1 0.46 mS (summary bench, tt); the same L and density as MB1
* in isle_bias, so gm1 tracks Rb. 100 um2 a device: one such device alone at
* 25 uA gave 10 nV/rtHz at 100 kHz (a single-device .noise run at tt). The
* X-side device keeps 61.5 mV beyond Vdsat at INP = 0.15 V, ff_hot, and
* 51.8 mV at ss_hot (devices bench); at the crossing sf_hot only 7.6 mV
* (docs/crossings.md; signoff/pending).
xm1  X  INP CS CS sg13_lv_pmos w=100u l=1u ng=10
xm2  M  FB  CS CS sg13_lv_pmos w=100u l=1u ng=10
* Mirror: W/L = 14 at 25 uA, gm/Id 15.1 (gm3 = 0.83 gm1, its noise share);
* L = 1.5 um for flicker, with a small area (31.5 um2) to keep the mirror's
* pole-zero pair away from the crossing (the pole was not simulated on its
* own). Vgs 0.30 V sets X at balance. Its gds (13.4 uS) sets stage 1's gain,
* 22.7 at INP = 0.15 V at tt (loop bench). With M6 at 120u/0.2u X sits
* higher, so the X-side device keeps 93.7 mV beyond Vdsat at INP = 0.15 V
* and 80.5 mV at 0.3 V at ff_hot, its worst corner (devices bench).
xm3  M  M   VSS VSS sg13_lv_nmos w=21u l=1.5u ng=3
xm4  X  M   VSS VSS sg13_lv_nmos w=21u l=1.5u ng=3
.ends isle_stage1
