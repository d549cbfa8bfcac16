* Control lines, included inside a bench's .control block after an operating
* point: Vds and Vdsat (the PSP model's vdss) of the devices in the budgets'
* headroom rules (the tail, both pair devices, the mirror's X-side device, M6),
* written to {prefix}_op_{point}.raw for `python3 -m measure`. The deck sets
* the variable prefix and the vector point.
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
let gm1 = @n.xdut.xs1.xm1.nsg13_lv_pmos[gm]
let cc = @c.xdut.xcomp.xcc.c1[capacitance]
write {$prefix}_op_{$&point}.raw vds_tail vds_m1 vds_m2 vds_m4 vds_m6 vdss_tail vdss_m1 vdss_m2 vdss_m4 vdss_m6 gm1 cc
