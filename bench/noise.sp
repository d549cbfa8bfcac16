* isle-drive noise bench: input-referred noise density, from .noise
* The closed unity-gain buffer into 2 pF, at INP = 0.15, 0.225 and 0.3 V;
* noise at OUT referred to the source vinp, so the 1 kOhm source resistor's
* own noise is included. Each point writes noise_N.raw (the spectra) and
* noise_op_N.raw (its headroom); `python3 -m measure noise` prints vn_nv at
* 100 kHz for each point and the margins.

vdd  vdd 0 {vdd}
ven  enx 0 {vdd}
xren enx en 0 rppd w=1u l=3.62u b=0
vinp inpx 0 dc 0.225 ac 1
xrin inpx inp 0 rppd w=1u l=3.62u b=0
* Unity gain: FB is tied to OUT at the load.
xdut vdd 0 en inp out out isle_drive
xcl  out 0 cap_cmim w=36.5u l=36.5u

.control
let point = 1
foreach inp 0.15 0.225 0.3
  alter vinp dc = $inp
  op
  let vds_tail = v(vdd) - v(xdut.cs)
  let vds_m1 = v(xdut.cs) - v(xdut.x)
  let vds_m2 = v(xdut.cs) - v(xdut.m)
  let vds_m4 = v(xdut.x) - 0
  let vds_m6 = v(out) - 0
  let vdss_tail = @n.xdut.xs1.xmt.nsg13_lv_pmos[vdss]
  let vdss_m1 = @n.xdut.xs1.xm1.nsg13_lv_pmos[vdss]
  let vdss_m2 = @n.xdut.xs1.xm2.nsg13_lv_pmos[vdss]
  let vdss_m4 = @n.xdut.xs1.xm4.nsg13_lv_nmos[vdss]
  let vdss_m6 = @n.xdut.xs2.xm6.nsg13_lv_nmos[vdss]
  let inp_v = $inp
  write noise_op_{$&point}.raw vds_tail vds_m1 vds_m2 vds_m4 vds_m6 vdss_tail vdss_m1 vdss_m2 vdss_m4 vdss_m6 inp_v
  noise v(out) vinp dec 20 1k 10meg
* ngspice names the spectra plot noise1, noise3, ... (noise2, ... integrated)
  let spectra = 2*point - 1
  setplot noise{$&spectra}
  write noise_{$&point}.raw inoise_spectrum onoise_spectrum
  let point = point + 1
end
.endc
.end
