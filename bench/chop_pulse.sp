* isle-drive chop_pulse bench: short CHOP pulses, then one clean CHOP step
* One buffer at INP 0.15 V; python3 -m measure chop_pulse

vdd  vdd 0 {vdd}
* EN up at 50 ns, through 1 kOhm
ven  enx 0 pwl(0 0 50n 0 51n {vdd})
xren enx en 0 rppd w=1u l=3.62u b=0
* CHOP high for 1, 2, 3, 5, 10 and 20 ns at half height, 400 ns apart from
* 1.2 us (1 ns edges, so the 1 ns pulse is a triangle); up and held at 3.6 us
vchop chopx 0 pwl(0 0
+ 1200n 0 1201n {vdd} 1202n 0
+ 1600n 0 1601n {vdd} 1602n {vdd} 1603n 0
+ 2000n 0 2001n {vdd} 2003n {vdd} 2004n 0
+ 2400n 0 2401n {vdd} 2405n {vdd} 2406n 0
+ 2800n 0 2801n {vdd} 2810n {vdd} 2811n 0
+ 3200n 0 3201n {vdd} 3220n {vdd} 3221n 0
+ 3600n 0 3601n {vdd})
xrch chopx chop 0 rppd w=1u l=3.62u b=0
vinp inpx 0 0.15
xrin inpx inp 0 rppd w=1u l=3.62u b=0
* unity gain: FB tied to OUT at the load
xdut vdd 0 en chop inp out out isle_drive
xcl  out 0 cap_cmim w=36.5u l=36.5u

.save v(chopx) v(out) v(xdut.ph) v(xdut.phb) v(vdd)
.tran 0.1n 4.0u
.control
run
write chop_pulse.raw
.endc
.end
