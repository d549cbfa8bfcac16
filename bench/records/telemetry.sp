* isle-drive record: a telemetry schedule of 100 wake and sleep cycles
* Run by tools/records.py, which includes the header and the macro after this title

* ten channels in turn at 100 kS/s: a cycle raises EN as the tap moves, gives
* 2 us (twice the wake limit) to wake and settle, samples 10 ns before EN
* falls and converts for 8 us asleep; tools/records.py reads these values
.param period=10u ton=2u tadc=1.99u ncycle=100

vdd  vdd 0 {vdd}
* EN through 1 kOhm, edges from k x period
ven  enx 0 pulse(0 {vdd} 0 1n 1n {ton-1n} {period})
xren enx en 0 rppd w=1u l=3.62u b=0
* CHOP at the phase chop (0 straight, 1 crossed), through 1 kOhm
.param chop = 0
vchop chopx 0 {chop*vdd}
xrch chopx chop 0 rppd w=1u l=3.62u b=0
* one scan of ten levels, large and small moves to both ends of the range,
* repeated (r=0); cycle k's level from k x period, the last one's at 0;
* sleep pulls OUT to VSS, so every wake starts there whatever the last level
vinp inpx 0 pwl(0 0.21 1n 0.15 10u 0.15 10.001u 0.3 20u 0.3 20.001u 0.18
+ 30u 0.18 30.001u 0.27 40u 0.27 40.001u 0.225 50u 0.225 50.001u 0.165
+ 60u 0.165 60.001u 0.285 70u 0.285 70.001u 0.195 80u 0.195 80.001u 0.255
+ 90u 0.255 90.001u 0.21 100u 0.21) r=0
xrin inpx inp 0 rppd w=1u l=3.62u b=0
* unity gain: FB tied to OUT at the load
xdut vdd 0 en chop inp out out isle_drive
xcl  out 0 cap_cmim w=36.5u l=36.5u

* 1 ns steps at most through each wake, ncycle periods
.save v(enx) v(inpx) v(out) v(vdd) i(vdd)
.tran 1n {ncycle*period}
.control
run
write telemetry.raw
.endc
.end
