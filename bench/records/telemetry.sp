* isle-drive record: a telemetry schedule of 100 wake and sleep cycles
* The use this macro is for: a housekeeping ADC that scans ten channels in
* turn, each with the reference level its range needs (0.15 to 0.3 V, a
* tap chosen by a multiplexer ahead of the 1 kOhm source). On one clock
* edge the sequencer moves the tap and raises EN; the buffer has 2 us to
* wake and settle (twice the 1 us wake limit, the rest the ADC's
* acquisition), the ADC samples at the end of it, 10 ns before EN falls,
* and converts for 8 us with the buffer asleep. That is 100 kS/s in all,
* 10 kS/s a channel, 20 % of the time awake; ten scans make 100 cycles.
* The levels alternate large and small moves and take both ends of the
* range. Sleep pulls OUT to VSS, so every wake starts from there
* whatever the previous level was.
* Cycle k starts at k x period: EN's and INP's source edges run from there
* for 1 ns (EN through 1 kOhm as in the wake bench); EN's falling edge
* starts at ton. tools/records.py reads period, ton, tadc (the sample
* instant within a cycle) and ncycle from the .param line below, and
* measures each cycle from v(enx), v(inpx), v(out) and i(vdd). Its
* cross-check on the extracted transistors runs this deck with ncycle=10,
* one scan, since the transistors take about 3 minutes a scan.
* The header and the macro are included by tools/records.py after this title.

.param period=10u ton=2u tadc=1.99u ncycle=100

vdd  vdd 0 {vdd}
ven  enx 0 pulse(0 {vdd} 0 1n 1n {ton-1n} {period})
xren enx en 0 rppd w=1u l=3.62u b=0
* CHOP held at the phase chop (0 straight, 1 crossed), through 1 kOhm.
.param chop = 0
vchop chopx 0 {chop*vdd}
xrch chopx chop 0 rppd w=1u l=3.62u b=0
* One scan of the ten levels, repeated (r=0): the level of cycle k is set
* over 1 ns from k x period; the point at 0 is the last channel's level.
vinp inpx 0 pwl(0 0.21 1n 0.15 10u 0.15 10.001u 0.3 20u 0.3 20.001u 0.18
+ 30u 0.18 30.001u 0.27 40u 0.27 40.001u 0.225 50u 0.225 50.001u 0.165
+ 60u 0.165 60.001u 0.285 70u 0.285 70.001u 0.195 80u 0.195 80.001u 0.255
+ 90u 0.255 90.001u 0.21 100u 0.21) r=0
xrin inpx inp 0 rppd w=1u l=3.62u b=0
* Unity gain: FB is tied to OUT at the load.
xdut vdd 0 en chop inp out out isle_drive
xcl  out 0 cap_cmim w=36.5u l=36.5u

* Steps of at most 1 ns (the wake lasts about 300 ns at tt), ncycle periods.
.save v(enx) v(inpx) v(out) v(vdd) i(vdd)
.tran 1n {ncycle*period}
.control
run
write telemetry.raw
.endc
.end
