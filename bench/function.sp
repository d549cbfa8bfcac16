* isle-drive function bench: the buffer's job through enable, steps and sleep
* Edges 1 ns, INP and EN through 1 kOhm, OUT into 2 pF; python3 -m measure function

vdd  vdd 0 {vdd}
* EN: up 0.2 us, down 2.4, up 4.4, down 5.4, a 150 ns pulse at 6.0 (shorter
* than a wake), up 7.0
ven  enx 0 pwl(0 0 0.2u 0 0.201u {vdd} 2.4u {vdd} 2.401u 0 4.4u 0 4.401u {vdd}
+ 5.4u {vdd} 5.401u 0 6.0u 0 6.001u {vdd} 6.15u {vdd} 6.151u 0 7.0u 0 7.001u {vdd})
xren enx en 0 rppd w=1u l=3.62u b=0
* CHOP at the phase chop (0 straight, 1 crossed), through 1 kOhm
.param chop = 0
vchop chopx 0 {chop*vdd}
xrch chopx chop 0 rppd w=1u l=3.62u b=0
* INP: 0.15, 0.3, 0.2, 0.25 V awake; it moves asleep (0.15, 0.3 V) and in
* the pulse (0.2 V); 0 and 0.5 V, outside the range, then 0.225 V from 8.8 us
vinp inpx 0 pwl(0 0.15 1.2u 0.15 1.201u 0.3 1.6u 0.3 1.601u 0.2 2.0u 0.2 2.001u 0.25
+ 3.0u 0.25 3.001u 0.15 3.6u 0.15 3.601u 0.3 6.05u 0.3 6.051u 0.2 8.0u 0.2 8.001u 0
+ 8.4u 0 8.401u 0.5 8.8u 0.5 8.801u 0.225)
xrin inpx inp 0 rppd w=1u l=3.62u b=0
* unity gain: FB tied to OUT at the load
xdut vdd 0 en chop inp out out isle_drive
xcl  out 0 cap_cmim w=36.5u l=36.5u

.save v(enx) v(inpx) v(out)
.tran 0.2n 9.4u
.control
run
write function.raw
.endc
.end
