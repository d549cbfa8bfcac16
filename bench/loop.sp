* isle-drive loop bench: the unity-gain loop's return ratio into 2 pF
* Probes nets only, so it runs on the extraction too; python3 -m measure loop

vdd  vdd 0 {vdd}
* EN high, through 1 kOhm (rppd, 1.00 kOhm typical)
ven  enx 0 {vdd}
xren enx en 0 rppd w=1u l=3.62u b=0
* CHOP at the phase chop (0 straight, 1 crossed), through 1 kOhm
.param chop = 0
vchop chopx 0 {chop*vdd}
xrch chopx chop 0 rppd w=1u l=3.62u b=0
* INP from the source, through 1 kOhm
vinp inpx 0 0.225
xrin inpx inp 0 rppd w=1u l=3.62u b=0
xdut vdd 0 en chop inp fb out isle_drive
* the ADC's 2 pF sampling capacitor, an on-chip MIM
xcl  out 0 cap_cmim w=36.5u l=36.5u

* return ratio, Middlebrook's double injection: Tv = -v(pa)/v(pb) with vinj
* on, Ti = -i(vm1)/i(vm2) with iinj on; T = (Tv Ti - 1)/(Tv + Ti + 2)
vm1  out pa dc 0
vinj pb pa dc 0 ac 0
vm2  pb fb dc 0
iinj 0 pb dc 0 ac 0

.control
let point = 1
foreach inp 0.15 0.225 0.3
  alter vinp dc = $inp
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 40 10k 2g
  write loop_v_{$&point}.raw v(pa) v(pb) i(vm1) i(vm2) v(xdut.x)
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 40 10k 2g
  write loop_i_{$&point}.raw v(pa) v(pb) i(vm1) i(vm2)
  alter iinj ac = 0
  let point = point + 1
end
.endc
.end
