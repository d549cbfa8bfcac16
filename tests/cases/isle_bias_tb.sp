* isle_bias block test: start-up from a supply ramp, start-up release,
* currents, PB, and wake from sleep with PB's real loads.
*
* Run from this folder:  ngspice -b isle_bias_tb.sp
* The deck loads the kit's OSDI models itself (pre_osdi, below) and the kit
* at /opt/pdk/ihp-sg13g2 (PDK_ROOT=/opt/pdk); edit those paths for another
* install.  The block is included relative to this file.
* Corners: edit mos_tt/res_typ/cap_typ, .temp and the vsup/tr parameters
* (plain numbers, in V and s).
*
* Timeline: VDD and EN ramp 0 -> vsup in tr; start-up figures are read at
* tm = tr + 2 us; EN falls at tm + 1 us (1 ns edge, through 1 kOhm), rises
* 2 us later, and the run ends 2 us after that.  ENB is made from EN by an
* sg13_lv inverter.  PB carries a PMOS copy of the clamp that the consuming
* block puts on it, and the tail (W=50u) and stage-2 source (W=175u) at
* L=0.5u that mirror it, with drains held at 0.5 V and 0.3 V.
*
* Printed: ib (xmb1 current), gm_mb1, i_xms and xms_pct (start-up current,
* % of ib), i_sense, idd (block supply current), i_pb (PB diode current),
* vpb, idd_sleep, t_wake (EN rising to PB within 0.1 % of its final value).

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../ip/isle_bias.sp
.temp 27

.param vsup=1.2 tr=1e-7
* tm: start-up read-out; twk: EN rises after 2 us of sleep; tstop: end
.csparam tm={tr+2u}
.csparam twk={tr+5u}
.csparam tstop={tr+7u}

vsup vdd 0 pwl(0 0 {tr} {vsup})
* ammeter: block supply current only
vblk vdd vddb 0
ven  enx 0 pwl(0 0 {tr} {vsup} {tr+3u} {vsup} {tr+3.001u} 0
+ {tr+5u} 0 {tr+5.001u} {vsup})
ren  enx en 1k
xinvp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u
xinvn enb en 0 0 sg13_lv_nmos w=1u l=0.13u

x1 vddb 0 en enb pb pc isle_bias

xclp  pb en vdd vdd sg13_lv_pmos w=2u l=0.13u
* PC's clamp, as isle_pd puts it on PC
xclpc pc en vdd vdd sg13_lv_pmos w=1u l=0.13u
xtail vt pb vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10
xst2  vs pb vdd vdd sg13_lv_pmos w=175u l=0.5u ng=35
vt vt 0 0.5
vs vs 0 0.3

.option method=gear reltol=1e-4

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1
save all @n.x1.xmb1.nsg13_lv_pmos[ids] @n.x1.xmb1.nsg13_lv_pmos[gm]
save @n.x1.xms.nsg13_lv_nmos[ids] @n.x1.xmsp.nsg13_lv_pmos[ids]
save @n.x1.xmpb.nsg13_lv_pmos[ids]
tran 0.2n $&tstop

let ib_t = abs(@n.x1.xmb1.nsg13_lv_pmos[ids])
let gm_t = @n.x1.xmb1.nsg13_lv_pmos[gm]
let ixms_t = abs(@n.x1.xms.nsg13_lv_nmos[ids])
let isen_t = abs(@n.x1.xmsp.nsg13_lv_pmos[ids])
let ipb_t = abs(@n.x1.xmpb.nsg13_lv_pmos[ids])
let idd_t = i(vblk)

meas tran ib find ib_t at=$&tm
meas tran gm_mb1 find gm_t at=$&tm
meas tran i_xms find ixms_t at=$&tm
meas tran i_sense find isen_t at=$&tm
meas tran idd find idd_t at=$&tm
meas tran i_pb find ipb_t at=$&tm
meas tran vpb find v(pb) at=$&tm
let xms_pct = 100*i_xms/ib
print xms_pct

let tsleep = twk - 100n
meas tran idd_sleep find idd_t at=$&tsleep

let tend = tstop - 1n
meas tran vpb_end find v(pb) at=$&tend
let err = abs(v(pb)-vpb_end) - 0.001*vpb_end
meas tran t_in when err=0 td=$&twk cross=last
let t_wake = t_in - twk
print t_wake
.endc
.end
