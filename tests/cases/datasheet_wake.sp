* Stand-ins for the wake and startup decks' raw files, for tests/test_datasheet.py
* OUT follows INP (0.3 V) through a 20 ns RC while EN and VDD are high; EN
* wakes at 50 ns, sleeps from 1 us and wakes again at 3 us (as bench/wake.sp);
* VDD ramps 0 to 1.2 V in 100 ns (as bench/startup.sp).
vdd  vdd 0 pwl(0 0 100n 1.2)
ven  enx 0 pwl(0 0 50n 0 51n 1.2 1.0u 1.2 1.001u 0 3.0u 0 3.001u 1.2)
vinp inpx 0 0.3
bon  g 0 v = v(inpx) * (v(enx) > 0.6 ? 1 : 0) * (v(vdd) > 1.0 ? 1 : 0)
r1   g out 1e4
c1   out 0 2e-12
.control
set num_threads=1
tran 0.1n 4.6u
write wake.raw v(enx) v(inpx) v(out)
write startup.raw v(vdd) v(inpx) v(out)
.endc
.end
