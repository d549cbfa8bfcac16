* RC stand-ins for the settle deck's two runs, for tests/test_datasheet.py
* INP steps as in bench/settle.sp (0.15 to 0.3 V at 1.2 us, back at 1.8 us,
* 1 ns edges); OUT is a 2 ns RC on it ("transistors"), then a 2.4 ns RC
* ("model"): 0.1 % settling in ln(1000) tau from the edge's end.
.param r=1e3 c=2e-12
vinp inpx 0 pwl(0 0.15 1.2u 0.15 1.201u 0.3 1.8u 0.3 1.801u 0.15)
r1 inpx out {r}
c1 out 0 {c} ic=0.15
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.control
set num_threads=1
tran 0.05n 2.4u 0 0.05n uic
write settle_transistors.raw v(inpx) v(out)
alter r1 = 1.2e3
tran 0.05n 2.4u 0 0.05n uic
write settle_model.raw v(inpx) v(out)
.endc
.end
