* isle_stage1: PMOS input pair with NMOS mirror load, the first gain stage.
* Ports: VDD VSS PB G1 G2 A B M CS
*   PB     gate bias of the tail, from the PB diode in isle_bias
*   G1, G2 the pair's gates, INP or FB through the input chopper
*   A, B   drain nodes: A joins M1 to M4, B joins M2 to M3; the output
*          chopper takes one to X and the other to M, the mirror's gate
*   CS, M  the tail node and the mirror node, named nets of the top level,
*          which the benches probe (v(xdut.cs)) on the schematic and on the
*          extraction alike
* Polarity, straight phase (G1 = INP, A = X, B = M): the mirror's diode is on
* the FB side, so FB up gives X up, and stage 2 inverts.  Crossed, M4 is the
* diode and INP drives M2: FB up still gives X up.
* The pair's n-well is on VDD: the body effect raises the pair's |Vgs|, so
* CS sits higher and the X-side device keeps its headroom where slow NMOS
* raise X and fast PMOS lower CS (the crossing sf_hot: 7.6 mV beyond Vdsat
* with the well on CS, 106 mV on VDD; devices bench, schematic).  The well
* stays reverse-biased with the input present in sleep.
* Units: PMOS fingers of 10 um at L = 1 um for the pair, 5 um at
* L = 0.5 um for the tail (the finger of the PB diode, so the tail mirrors it).
.subckt isle_stage1 VDD VSS PB G1 G2 A B M CS
* Tail: 10/4 x the PB diode (W = 20u ng = 4), 50 uA; low density (0.5 uA/sq)
* for a small Vdsat: at INP = 0.3 V on 1.08 V it keeps 152 mV (ss_cold)
* and 138 mV (ss_hot) beyond Vdsat (devices bench), the rule 50.
* L = 0.5 um keeps its Cgd, through which a step kicks PB, at about 20 fF
* (31 fF at 80u/1u) and its gate area at 25 um2 (80 um2 at 80u/1u).
xmt  CS PB VDD VDD sg13_lv_pmos w=50u l=0.5u ng=10
* Pair: 25 uA a side on W/L = 100, 0.25 uA/sq: gm/Id 18.1 (near weak
* inversion), gm1 0.46 mS (summary bench, tt); the same L and density as MB1
* in isle_bias, so gm1 tracks Rb (the body effect of the well on VDD takes
* its gm/Id 2 % under MB1's 18.4, summary bench). 100 um2 a device: one
* such device alone at 25 uA gave 10 nV/rtHz at 100 kHz (a single-device
* .noise run at tt, its well then on its source). The
* X-side device keeps 177 mV beyond Vdsat at INP = 0.15 V at ff_hot, 127 mV
* at ss_hot and 106 mV at the crossing sf_hot (devices bench).
xm1  A  G1  CS VDD sg13_lv_pmos w=100u l=1u ng=10
xm2  B  G2  CS VDD sg13_lv_pmos w=100u l=1u ng=10
* Mirror: W/L = 14 at 25 uA, gm/Id 15.2 (gm3 = 0.82 gm1, its noise share);
* L = 1.5 um for flicker, with a small area (31.5 um2) to keep the mirror's
* pole-zero pair away from the crossing (the model bench fits the pole at
* 131 to 157 MHz, 2.4 to 3.2 x the crossing, extracted). Vgs 0.30 V sets X
* at balance. Its gds (13.4 uS) sets stage 1's gain, 25.6 at INP = 0.15 V
* at tt (loop bench, extracted). With M6 at 120u/0.2u X sits higher, so its
* X-side device keeps 93.5 mV beyond Vdsat at INP = 0.15 V and 80.6 mV at
* 0.3 V at ff_hot, its worst corner (devices bench).
xm3  B  M   VSS VSS sg13_lv_nmos w=21u l=1.5u ng=3
xm4  A  M   VSS VSS sg13_lv_nmos w=21u l=1.5u ng=3
.ends isle_stage1
