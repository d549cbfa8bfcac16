* isle-drive settle bench: 0.1% settling of 0.15 V steps, rising and falling
* INP 0.15 to 0.3 V at 1.2 us and back at 1.8 us; python3 -m measure settle

vdd  vdd 0 {vdd}
* EN up at 50 ns, through 1 kOhm
ven  enx 0 pwl(0 0 50n 0 51n {vdd})
xren enx en 0 rppd w=1u l=3.62u b=0
* CHOP at the phase chop (0 straight, 1 crossed), through 1 kOhm
.param chop = 0
vchop chopx 0 {chop*vdd}
xrch chopx chop 0 rppd w=1u l=3.62u b=0
* INP through 1 kOhm, 1 ns edges
vinp inpx 0 pwl(0 0.15 1.2u 0.15 1.201u 0.3 1.8u 0.3 1.801u 0.15)
xrin inpx inp 0 rppd w=1u l=3.62u b=0
* unity gain: FB tied to OUT at the load
xdut vdd 0 en chop inp out out isle_drive
xcl  out 0 cap_cmim w=36.5u l=36.5u
* the same into 2.2 pF (MIM area 10 % larger), for the log: settling that
* follows the loop moves with the load (design review C1)
xrin2 inpx inp2 0 rppd w=1u l=3.62u b=0
xdut2 vdd 0 en chop inp2 out2 out2 isle_drive
xcl2 out2 0 cap_cmim w=38.28u l=38.28u

.save v(inpx) v(out) v(xdut.pb) v(out2)
.tran 0.1n 2.4u
.control
run
write settle.raw
.endc
.end
