* isle_drive: power-gated unity-gain reference buffer, the macro's top level
* Ports: VDD VSS EN CHOP INP FB OUT (FB: Kelvin sense of OUT at the load)
.subckt isle_drive VDD VSS EN CHOP INP FB OUT
* No as, ad, ps or pd: the kit's wrappers compute them from w and ng, and no
* device shares diffusion otherwise.  No wire loads: the benches simulate the
* C-only extraction of the drawn core.
xbias  VDD VSS EN ENB PB PC isle_bias
xphase VDD VSS EN CHOP PH PHB isle_phase
xchop  G1 G2 A B X M INP FB PH PHB VSS isle_chop
xs1    VDD VSS PB G1 G2 A B M CS isle_stage1
xs2    VDD VSS PB PC X OUT isle_stage2
xcomp  X OUT VSS isle_comp
xpd    VDD VSS EN ENB PB PC X OUT isle_pd
.ends isle_drive
