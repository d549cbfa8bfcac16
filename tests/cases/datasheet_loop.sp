* Stand-ins for the loop, spread and noise benches' raw files, for
* tests/test_datasheet.py: the two-pole loop of loop_two_pole.sp through the
* double-injection probe, run at four values of gm1 as the spread bench runs
* four temperatures (gm1 = 1, 1.03, 1.06 and 1.09 mS), and the input noise
* of a 1 kOhm resistor into a follower.
.param run=1
.param gm1={1e-3 * (0.97 + 0.03 * run)}
g1 0 n1 fb 0 {gm1}
r1 n1 0 1e6
c1 n1 0 1.59155e-9
g2 0 n2 n1 0 1e-3
r2 n2 0 1e4
c2 n2 0 1.59155e-11
eo ob 0 n2 0 -1
ro ob out 1e3
rl fb 0 1e3
cl fb 0 1e-10
vm1 out pa dc 0
vinj pb pa dc 0 ac 1
vm2 pb fb dc 0
iinj 0 pb dc 0 ac 0
* the noise source: a 1 kOhm resistor into a follower
vn in 0 dc 0 ac 1
rn in nx 1e3
cn nx 0 1e-12
en nout 0 nx 0 1
rload nout 0 1e3
.control
set num_threads=1
* first, so that its spectra are the plot noise1
noise v(nout) vn dec 10 1e3 1e7
setplot noise1
write noise_2.raw inoise_spectrum onoise_spectrum
foreach k 1 2 3 4
  alterparam run = $k
  reset
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 20 1e3 1e9
  write spread_v_{$k}_2.raw v(pa) v(pb) i(vm1) i(vm2)
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 20 1e3 1e9
  write spread_i_{$k}_2.raw v(pa) v(pb) i(vm1) i(vm2)
end
.endc
.end
