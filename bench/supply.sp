* isle-drive supply bench: enabled and disabled supply current, from a transient
* INP 0.225 V, OUT into 2 pF; python3 -m measure supply

vdd  vdd 0 {vdd}
* EN up at 50 ns, down at 2.0 us, through 1 kOhm
ven  enx 0 pwl(0 0 50n 0 51n {vdd} 2.0u {vdd} 2.001u 0)
xren enx en 0 rppd w=1u l=3.62u b=0
* CHOP at the phase chop (0 straight, 1 crossed), through 1 kOhm
.param chop = 0
vchop chopx 0 {chop*vdd}
xrch chopx chop 0 rppd w=1u l=3.62u b=0
vinp inpx 0 0.225
xrin inpx inp 0 rppd w=1u l=3.62u b=0
* unity gain: FB tied to OUT at the load
xdut vdd 0 en chop inp out out isle_drive
xcl  out 0 cap_cmim w=36.5u l=36.5u

.save v(out) i(vdd)
.tran 0.1n 5.0u
.control
run
write supply.raw
.endc
.end
