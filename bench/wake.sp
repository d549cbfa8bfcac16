* isle-drive wake bench: wake-up from enable with a 0.3 V input
* Wakes, sleeps for 2 us and wakes again; python3 -m measure wake

vdd  vdd 0 {vdd}
* EN up at 50 ns, down at 1.0 us, up at 3.0 us, through 1 kOhm
ven  enx 0 pwl(0 0 50n 0 51n {vdd} 1.0u {vdd} 1.001u 0 3.0u 0 3.001u {vdd})
xren enx en 0 rppd w=1u l=3.62u b=0
* CHOP at the phase chop (0 straight, 1 crossed), through 1 kOhm
.param chop = 0
vchop chopx 0 {chop*vdd}
xrch chopx chop 0 rppd w=1u l=3.62u b=0
vinp inpx 0 0.3
xrin inpx inp 0 rppd w=1u l=3.62u b=0
* unity gain: FB tied to OUT at the load
xdut vdd 0 en chop inp out out isle_drive
xcl  out 0 cap_cmim w=36.5u l=36.5u

.save v(enx) v(inpx) v(out) v(xdut.pb)
.tran 0.1n 4.6u
.control
run
write wake.raw
.endc
.end
