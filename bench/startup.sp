* isle-drive startup bench: power-on from a 100 ns supply ramp
* VDD ramps 0 to vdd in 100 ns from t = 0 with EN following it (through
* 1 kOhm); INP = 0.3 V (through 1 kOhm) is present from the start. The run
* begins from the operating point with the supply at 0 V: no current flows.
* The startup post (run by python3 -m measure.command startup, with the
* currents below) prints start_ns, from the ramp's start to
* the last exit of +-0.1% of the output's final value (not started within
* the run: the run's length), and kick_pct, the start-up branch's current
* at 2 us as a share of the beta multiplier's MB1 branch.

vdd  vdd 0 pwl(0 0 100n {vdd})
ven  enx 0 pwl(0 0 100n {vdd})
xren enx en 0 rppd w=1u l=3.62u b=0
* CHOP held at the phase chop (0 straight, 1 crossed), through 1 kOhm.
.param chop = 0
vchop chopx 0 {chop*vdd}
xrch chopx chop 0 rppd w=1u l=3.62u b=0
vinp inpx 0 0.3
xrin inpx inp 0 rppd w=1u l=3.62u b=0
* Unity gain: FB is tied to OUT at the load.
xdut vdd 0 en chop inp out out isle_drive
xcl  out 0 cap_cmim w=36.5u l=36.5u

* The start-up pull-down's and MB1's currents are saved by the command that
* runs this deck (python3 -m measure.command startup), which finds their
* names in the netlist it is given: schematic or extracted.
.save v(vdd) v(inpx) v(out) v(xdut.pb)
.tran 0.1n 2.2u
.control
run
write startup.raw
.endc
.end
