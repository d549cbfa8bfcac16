* RC step response for the settling measurement
* The test reads the .param lines below for the analytic settling time.
.param r=1e3 c=1e-11
.param vstep=1 tedge=1e-9 trise=1e-8 tfall=3.1e-7

* step of vstep up at trise and down at tfall, 1 ns linear edges
v1 in 0 dc 0 pwl(0 0 {trise} 0 {trise+tedge} {vstep} {tfall} {vstep} {tfall+tedge} 0)
* tau = r*c = 10 ns: 0.1 % settling in 6.9 tau, 69 ns, well inside the 300 ns windows
r1 in out {r}
c1 out 0 {c}

* tight tolerances: the default reltol (1e-3 of 1 V) is as wide as the 1 mV band
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.control
set num_threads=1
set filetype=binary
tran 0.05n 610n 0 0.05n
write settle.raw v(in) v(out)
.endc
.end
