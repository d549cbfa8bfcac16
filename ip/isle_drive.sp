* isle_drive: power-gated unity-gain reference buffer, the macro's top level.
* Ports: VDD VSS EN CHOP INP FB OUT
*   VDD, VSS  1.08 to 1.32 V supply; VSS is the substrate
*   EN        high = on
*   CHOP      chopper phase, low = straight, high = crossed; flipped only
*             between acquisitions, either level a valid static state
*   INP       non-inverting input, 0.15 to 0.3 V through the source's 1 kOhm
*   FB        inverting input; tied to OUT at the load (a Kelvin sense)
*   OUT       drives the ADC's 2 pF sampling capacitor; at VSS in sleep
* Blocks: isle_bias (constant-gm beta multiplier, start-up, PB diode),
* isle_stage1 (PMOS pair, NMOS mirror), isle_stage2 (NMOS common source),
* isle_comp (Rz and Cc), isle_pd (EN inverter and sleep clamps),
* isle_chop (the input and output choppers of stage 1) and isle_phase
* (CHOP to the choppers' non-overlapping phases PH and PHB).
* Junction areas: the kit's sg13_lv wrappers compute as, ad, ps and pd from
* w and ng (end 0.34 um, shared 0.38 um); no device here shares diffusion
* otherwise, so none is given by hand.
* Wire loads: none here.  The macro is drawn (layout/isle_drive.py) and every
* bench simulates its C-only extraction, which carries the wires' capacitance;
* the first circuit's estimated loads (the kit's cparasitic on PB, X, OUT, CS
* and M) were taken out when the layout came.
.subckt isle_drive VDD VSS EN CHOP INP FB OUT
xbias  VDD VSS EN ENB PB PC isle_bias
xphase VDD VSS EN CHOP PH PHB isle_phase
xchop  G1 G2 A B X M INP FB PH PHB VSS isle_chop
xs1    VDD VSS PB G1 G2 A B M CS isle_stage1
xs2    VDD VSS PB PC X OUT isle_stage2
xcomp  X OUT VSS isle_comp
xpd    VDD VSS EN ENB PB PC X OUT isle_pd
.ends isle_drive
