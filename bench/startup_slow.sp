* isle-drive startup_slow bench: power-on from a slow supply ramp
* Run by python3 -m measure.command startup_slow

* the ramp's default; the ramps target sweeps 20 us and 1 ms (--at tramp=20u,1m)
.param tramp = 20u

* VDD and EN ramp from 0 V together, so the run starts with no current
vdd  vdd 0 pwl(0 0 {tramp} {vdd})
ven  enx 0 pwl(0 0 {tramp} {vdd})
xren enx en 0 rppd w=1u l=3.62u b=0
* CHOP at the phase chop (0 straight, 1 crossed), through 1 kOhm
.param chop = 0
vchop chopx 0 {chop*vdd}
xrch chopx chop 0 rppd w=1u l=3.62u b=0
* INP present from the start
vinp inpx 0 0.3
xrin inpx inp 0 rppd w=1u l=3.62u b=0
* unity gain: FB tied to OUT at the load
xdut vdd 0 en chop inp out out isle_drive
xcl  out 0 cap_cmim w=36.5u l=36.5u

* xms's and MB1's currents: saved by the command, named as in its netlist;
* 3 us past the ramp, 10 ns steps at most, so the self-biased loop's start
* on the ramp is resolved and no long step stands in for a kick
.save v(vdd) v(inpx) v(out) v(xdut.pb)
.tran 1n {tramp + 3u} 0 10n
.control
run
write startup_slow.raw
.endc
.end
