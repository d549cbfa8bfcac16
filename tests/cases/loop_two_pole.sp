* two-pole loop of ideal elements, broken by the double-injection probe
* The test reads the .param lines below to compute T(f) analytically.
.param gm1=1e-3 r1=1e6 c1=1.59155e-9
.param gm2=1e-3 r2=1e4 c2=1.59155e-11
.param ro=1e3 rl=1e3 cl=1e-10
.param av=1 ai=0

* first stage: gm1 into r1||c1, 60 dB, pole at 100 Hz
g1 0 n1 fb 0 {gm1}
r1 n1 0 {r1}
c1 n1 0 {c1}
* second stage: gm2 into r2||c2, 20 dB, pole at 1 MHz
g2 0 n2 n1 0 {gm2}
r2 n2 0 {r2}
c2 n2 0 {c2}
* inverting output buffer behind ro, so that the loop is negative feedback
eo ob 0 n2 0 -1
ro ob out {ro}
* load at the inverting input: rl||cl, ro/rl = 1 at dc, pole at 3.2 MHz
rl fb 0 {rl}
cl fb 0 {cl}

* probe between out (driving) and fb (driven)
vm1 out pa dc 0
vinj pb pa dc 0 ac {av}
vm2 pb fb dc 0
iinj 0 pb dc 0 ac {ai}

.control
set num_threads=1
set filetype=binary
* run 1, voltage injection (av=1, ai=0): Tv = -v(pa)/v(pb)
ac dec 100 1 1e9
write loop_v.raw v(pa) v(pb) i(vm1) i(vm2)
* run 2, current injection: Ti = -i(vm1)/i(vm2)
alter vinj ac = 0
alter iinj ac = 1
ac dec 100 1 1e9
write loop_i.raw v(pa) v(pb) i(vm1) i(vm2)
.endc
.end
