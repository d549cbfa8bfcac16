* isle-drive startup_slow bench: power-on from a slow supply ramp
* VDD ramps 0 to vdd in tramp from t = 0 with EN following it (through
* 1 kOhm), as the startup bench does in 100 ns; INP = 0.3 V (through 1 kOhm)
* is present from the start. tramp is 20 us here; the ramps make target
* sweeps 20 us and 1 ms (signoff sim ... --at tramp=20u,1m), whose value
* takes the place of this default. The run begins from the operating point
* with the supply at 0 V, so no current flows, and ends 3 us after the ramp.
* The largest time step is 10 ns, so that the self-biased loop's start-up,
* somewhere on the ramp, is resolved and no long solver step stands in for
* the kick that a fast ramp would give.
* The startup_slow post (run by python3 -m measure.command startup_slow, with
* the currents below) takes the ramp's end from v(vdd) (where it reaches its
* final value) and prints ramp_us; start_ns, from the ramp's end to the last
* exit of +-0.1% of the output's final value (0 when the output is inside
* that band from the ramp's end on; the whole window when it never gets
* there); kick_pct, the start-up branch's current 2 us after the ramp's end
* as a share of the beta multiplier's MB1 branch; and settled_vdd_v, the
* supply at which the output entered that band for good.

.param tramp = 20u

vdd  vdd 0 pwl(0 0 {tramp} {vdd})
ven  enx 0 pwl(0 0 {tramp} {vdd})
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
* runs this deck (python3 -m measure.command startup_slow), which finds their
* names in the netlist it is given: schematic or extracted.
.save v(vdd) v(inpx) v(out) v(xdut.pb)
.tran 1n {tramp + 3u} 0 10n
.control
run
write startup_slow.raw
.endc
.end
