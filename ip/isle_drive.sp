* isle_drive: power-gated unity-gain reference buffer, the macro's top level.
* Ports: VDD VSS EN INP FB OUT
*   VDD, VSS  1.08 to 1.32 V supply; VSS is the substrate
*   EN        high = on, the only control
*   INP       non-inverting input, 0.15 to 0.3 V through the source's 1 kOhm
*   FB        inverting input; tied to OUT at the load (a Kelvin sense)
*   OUT       drives the ADC's 2 pF sampling capacitor; at VSS in sleep
* Blocks: isle_bias (constant-gm beta multiplier, start-up, PB diode),
* isle_stage1 (PMOS pair, NMOS mirror), isle_stage2 (NMOS common source),
* isle_comp (Rz and Cc), isle_pd (EN inverter and sleep clamps).
* Junction areas: the kit's sg13_lv wrappers compute as, ad, ps and pd from
* w and ng (end 0.34 um, shared 0.38 um); no device here shares diffusion
* otherwise, so none is given by hand.
* Wire loads: estimated, the kit's cparasitic (which follows the cap corner),
* at about 0.1 fF/um for Metal2 over substrate with fringe; lengths are
* estimates for a core of about 150 um x 150 um.
.subckt isle_drive VDD VSS EN INP FB OUT
xbias  VDD VSS EN ENB PB isle_bias
xs1    VDD VSS PB INP FB X CS M isle_stage1
xs2    VDD VSS PB X OUT isle_stage2
xcomp  X OUT VSS isle_comp
xpd    VDD VSS EN ENB PB X OUT isle_pd
* PB: bias row to the tail and across stage 2's source, about 120 um.
xwpb   PB  VSS cparasitic c=12f
* X: pair drain to M6's gate, the X clamp and Rz, about 60 um.
xwx    X   VSS cparasitic c=6f
* OUT: M6 and M7 drains, Cc's bottom plate and the OUT pin, about 150 um.
xwout  OUT VSS cparasitic c=15f
* Tail node CS: tail drain to the pair's sources and well, about 40 um.
xwcs   CS  VSS cparasitic c=4f
* Mirror node M: FB-side drain, the mirror's gates, about 30 um.
xwm    M   VSS cparasitic c=3f
.ends isle_drive
