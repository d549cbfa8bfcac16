* isle-drive startup bench: power-on from a 100 ns supply ramp
* Run by python3 -m measure.command startup

* VDD and EN ramp from 0 V together, so the run starts with no current
vdd  vdd 0 pwl(0 0 100n {vdd})
ven  enx 0 pwl(0 0 100n {vdd})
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

* xms's and MB1's currents: saved by the command, named as in its netlist
.save v(vdd) v(inpx) v(out) v(xdut.pb)
.tran 0.1n 2.2u
.control
run
write startup.raw
.endc
.end
