* records test case: three wake and sleep cycles of a first-order follower
* A gated source gives INP plus a 1 mV offset while EN (before any
* resistor) is above half the supply, 0 V otherwise, into R and C: each
* wake settles to 0.1 % in tau ln(1000) from EN's edge midpoint, and the
* sample error is the offset. The supply's current is ioff plus
* (ion - ioff) v(enx)/vdd, so its average over the run is exact. INP moves
* half-way through each sleep. Parameters as in bench/records/telemetry.sp.

.param period=2u ton=0.5u tadc=0.49u ncycle=3
.param tau=10n offset=1m ion=100u ioff=1u vdd=1.2
* CHOP's phase as the records' decks write it; the follower has no chopper.
.param chop = 0

vdd  vdd 0 {vdd}
ven  enx 0 pulse(0 {vdd} 0 1n 1n {ton-1n} {period})
vinp inpx 0 pwl(0 0.15 1u 0.15 1.001u 0.3 3u 0.3 3.001u 0.2)
bdrv drv 0 v = (v(inpx) + {offset}) * (0.5 + 0.5*tanh((v(enx) - {vdd/2})/1m))
rout drv out 1k
cout out 0 {tau/1k}
bdd  vdd 0 i = {ioff} + ({ion} - {ioff}) * v(enx)/{vdd}

.save v(enx) v(inpx) v(out) v(vdd) i(vdd)
.tran 0.1n {ncycle*period}
.control
run
write telemetry.raw
.endc
.end
