* isle-drive offset bench: input offset, one mismatch sample a run
* INP 0.225 V; signoff draws the sample; python3 -m measure offset

vdd  vdd 0 {vdd}
* EN up at 50 ns, through 1 kOhm
ven  enx 0 pwl(0 0 50n 0 51n {vdd})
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

* a settled level only: 1 ns steps
.save v(inpx) v(out)
.tran 1n 1.5u
.control
run
write offset.raw
.endc
.end
