* RC low-pass written to raw files for the reader test
v1 in 0 dc 0 ac 1 pwl(0 0 10n 0 11n 1)
* tau = 10 ns, corner 15.9 MHz
r1 in out 1e3
c1 out 0 1e-11

.control
set num_threads=1
set numdgt=15
echo == tran
tran 0.1n 100n
set filetype=binary
write tran.raw v(out) i(v1)
set filetype=ascii
write tran_ascii.raw v(out) i(v1)
print time[0] v(out)[0] i(v1)[0]
print time[200] v(out)[200] i(v1)[200]
print time[700] v(out)[700] i(v1)[700]
echo == ac
ac dec 10 1e3 1e9
set filetype=binary
write ac.raw v(out) i(v1)
set filetype=ascii
write ac_ascii.raw v(out) i(v1)
print frequency[0] v(out)[0] i(v1)[0]
print frequency[45] v(out)[45] i(v1)[45]
print frequency[60] v(out)[60] i(v1)[60]
echo == noise
noise v(out) v1 dec 10 1e3 1e9
setplot noise1
set filetype=binary
write noise.raw all
print frequency[30] onoise_spectrum[30] inoise_spectrum[30]
* two plots in one file, as write does for vectors of two plots
write two.raw tran1.v(out) ac1.v(out)
.endc
.end
