* isle-drive devices bench: headroom and noise shares by device, for no row
* Schematic only, as it probes by device name; python3 -m measure devices

vdd  vdd 0 {vdd}
* EN high, through 1 kOhm
ven  enx 0 {vdd}
xren enx en 0 rppd w=1u l=3.62u b=0
* CHOP at the phase chop (0 straight, 1 crossed), through 1 kOhm
.param chop = 0
vchop chopx 0 {chop*vdd}
xrch chopx chop 0 rppd w=1u l=3.62u b=0
vinp inpx 0 dc 0.225 ac 1
xrin inpx inp 0 rppd w=1u l=3.62u b=0
* unity gain: FB tied to OUT at the load
xdut vdd 0 en chop inp out out isle_drive
xcl  out 0 cap_cmim w=36.5u l=36.5u

* the C-only extraction adds only capacitance: its operating point is this one
.control
let point = 1
foreach inp 0.15 0.225 0.3
  alter vinp dc = $inp
* Vds and Vdsat (the PSP model's vdss), gm1 and Cc
  op
  let vds_tail = v(vdd) - v(xdut.cs)
  let vds_m1 = v(xdut.cs) - v(xdut.x)
  let vds_m2 = v(xdut.cs) - v(xdut.m)
  let vds_m4 = v(xdut.x)
  let vds_m6 = v(out)
  let vds_m7 = v(vdd) - v(xdut.xs2.d7)
  let vds_m7c = v(xdut.xs2.d7) - v(out)
  let vdss_tail = @n.xdut.xs1.xmt.nsg13_lv_pmos[vdss]
  let vdss_m1 = @n.xdut.xs1.xm1.nsg13_lv_pmos[vdss]
  let vdss_m2 = @n.xdut.xs1.xm2.nsg13_lv_pmos[vdss]
  let vdss_m4 = @n.xdut.xs1.xm4.nsg13_lv_nmos[vdss]
  let vdss_m6 = @n.xdut.xs2.xm6.nsg13_lv_nmos[vdss]
  let vdss_m7 = @n.xdut.xs2.xm7.nsg13_lv_pmos[vdss]
  let vdss_m7c = @n.xdut.xs2.xm7c.nsg13_lv_pmos[vdss]
  let gm1 = @n.xdut.xs1.xm1.nsg13_lv_pmos[gm]
  let cc = @c.xdut.xcomp.xcc.c1[capacitance]
  write devices_op_{$&point}.raw vds_tail vds_m1 vds_m2 vds_m4 vds_m6 vds_m7 vds_m7c vdss_tail vdss_m1 vdss_m2 vdss_m4 vdss_m6 vdss_m7 vdss_m7c gm1 cc
* output noise of the main devices, a point per summary; shares at 100 kHz
  noise v(out) vinp dec 10 10k 1meg 1
* the spectra plot of the n-th .noise is noise(2n-1)
  let spectra = 2*point - 1
  setplot noise{$&spectra}
  write devices_noise_{$&point}.raw onoise_spectrum onoise_n.xrin.nr1 onoise_n.xdut.xs1.xm1.nsg13_lv_pmos onoise_n.xdut.xs1.xm2.nsg13_lv_pmos onoise_n.xdut.xs1.xm3.nsg13_lv_nmos onoise_n.xdut.xs1.xm4.nsg13_lv_nmos onoise_n.xdut.xs1.xmt.nsg13_lv_pmos onoise_n.xdut.xs2.xm6.nsg13_lv_nmos onoise_n.xdut.xs2.xm7.nsg13_lv_pmos onoise_n.xdut.xs2.xm7c.nsg13_lv_pmos onoise_n.xdut.xbias.xmpb.nsg13_lv_pmos onoise_n.xdut.xcomp.xrz.nr1 onoise_n.xdut.xchop.xs1.nsg13_lv_nmos onoise_n.xdut.xchop.xs2.nsg13_lv_nmos onoise_n.xdut.xchop.xs5.nsg13_lv_nmos onoise_n.xdut.xchop.xs6.nsg13_lv_nmos
  setplot const
  let point = point + 1
end
.endc
.end
