* chop_noise parts: one PSP PMOS and one rppd, each noise part written
* A PMOS at 25 uA with an rppd load; output noise at its drain.
vdd vdd 0 1.2
vg g 0 dc 0.6 ac 1
xm d g vdd vdd sg13_lv_pmos w=10u l=1u
xr d 0 0 rppd w=1u l=20u b=0

.control
noise v(d) vg dec 10 1 1g 1
setplot noise1
let r_flicker = "onoise_n.xr.nr1_body 1/f noise"
let r_body = "onoise_n.xr.nr1_body thermal noise"
let r_end1 = "onoise_n.xr.nr1_end 1 resistance thermal noise"
let r_end2 = "onoise_n.xr.nr1_end 2 resistance thermal noise"
let r_shot1 = "onoise_n.xr.nr1_end 1 parasitic shot noise"
let r_shot2 = "onoise_n.xr.nr1_end 2 parasitic shot noise"
write chop_noise_parts.raw onoise_spectrum onoise_n.xm.nsg13_lv_pmos onoise_n.xm.nsg13_lv_pmos_flicker onoise_n.xm.nsg13_lv_pmos_idid onoise_n.xm.nsg13_lv_pmos_ididedge onoise_n.xm.nsg13_lv_pmos_igig onoise_n.xm.nsg13_lv_pmos_igs onoise_n.xm.nsg13_lv_pmos_igd onoise_n.xm.nsg13_lv_pmos_ibs onoise_n.xm.nsg13_lv_pmos_ibd onoise_n.xm.nsg13_lv_pmos_rgate onoise_n.xm.nsg13_lv_pmos_rbulk onoise_n.xm.nsg13_lv_pmos_rwell onoise_n.xm.nsg13_lv_pmos_rdrain onoise_n.xm.nsg13_lv_pmos_rsource onoise_n.xm.nsg13_lv_pmos_rjund onoise_n.xm.nsg13_lv_pmos_rjuns onoise_n.xr.nr1 r_flicker r_body r_end1 r_end2 r_shot1 r_shot2
.endc
.end
