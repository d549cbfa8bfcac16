* isle-drive chop_offset bench: the offset of a pair of samples, one each phase
* One mismatch sample a run (signoff draws it), INP = 0.225 V through 1 kOhm.
* The buffer wakes at 50 ns with CHOP low (straight), CHOP rises at 1.0 us
* (crossed). `python3 -m measure chop_offset` prints offset0_mv and
* offset1_mv, v(out) - v(source) averaged over 0.9 to 1.0 us and 1.9 to
* 2.0 us, and pair_mv, their mean: what the ADC's average of a pair keeps.
* Only settled levels are read, so the time step is 1 ns.

vdd  vdd 0 {vdd}
ven  enx 0 pwl(0 0 50n 0 51n {vdd})
xren enx en 0 rppd w=1u l=3.62u b=0
vchop chopx 0 pwl(0 0 1.0u 0 1.001u {vdd})
xrch chopx chop 0 rppd w=1u l=3.62u b=0
vinp inpx 0 0.225
xrin inpx inp 0 rppd w=1u l=3.62u b=0
* Unity gain: FB is tied to OUT at the load.
xdut vdd 0 en chop inp out out isle_drive
xcl  out 0 cap_cmim w=36.5u l=36.5u

.save v(inpx) v(out)
.tran 1n 2.0u
.control
run
write chop_offset.raw
.endc
.end
