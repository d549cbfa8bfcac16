* isle-drive chop_offset bench: the offset of a pair of samples, one each phase
* One mismatch sample a run (signoff draws it); python3 -m measure chop_offset

vdd  vdd 0 {vdd}
* EN up at 50 ns, through 1 kOhm
ven  enx 0 pwl(0 0 50n 0 51n {vdd})
xren enx en 0 rppd w=1u l=3.62u b=0
* CHOP up (straight to crossed) at 1.0 us, through 1 kOhm
vchop chopx 0 pwl(0 0 1.0u 0 1.001u {vdd})
xrch chopx chop 0 rppd w=1u l=3.62u b=0
vinp inpx 0 0.225
xrin inpx inp 0 rppd w=1u l=3.62u b=0
* unity gain: FB tied to OUT at the load
xdut vdd 0 en chop inp out out isle_drive
xcl  out 0 cap_cmim w=36.5u l=36.5u

* settled levels only: 1 ns steps
.save v(inpx) v(out)
.tran 1n 2.0u
.control
run
write chop_offset.raw
.endc
.end
