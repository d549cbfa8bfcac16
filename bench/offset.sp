* isle-drive offset bench: input offset at INP = 0.225 V, one mismatch sample
* a run (signoff draws the sample). The buffer wakes at 50 ns and settles;
* `python3 -m measure offset` prints offset_mv = v(out) - v(source),
* averaged over 1.4 to 1.5 us (no DC current flows in the 1 kOhm). Only a
* settled level is read, so the time step is 1 ns.

vdd  vdd 0 {vdd}
ven  enx 0 pwl(0 0 50n 0 51n {vdd})
xren enx en 0 rppd w=1u l=3.62u b=0
* CHOP held at the phase chop (0 straight, 1 crossed), through 1 kOhm.
.param chop = 0
vchop chopx 0 {chop*vdd}
xrch chopx chop 0 rppd w=1u l=3.62u b=0
vinp inpx 0 0.225
xrin inpx inp 0 rppd w=1u l=3.62u b=0
* Unity gain: FB is tied to OUT at the load.
xdut vdd 0 en chop inp out out isle_drive
xcl  out 0 cap_cmim w=36.5u l=36.5u

.save v(inpx) v(out)
.tran 1n 1.5u
.control
run
write offset.raw
.endc
.end
