* isle-drive psrr bench: supply rejection of the closed buffer at 1 MHz
* 1 V ac on VDD, INP 0.15 and 0.3 V ac-quiet; python3 -m measure psrr

vdd  vdd 0 dc {vdd} ac 1
* EN high, through 1 kOhm
ven  enx 0 {vdd}
xren enx en 0 rppd w=1u l=3.62u b=0
* CHOP at the phase chop (0 straight, 1 crossed), through 1 kOhm
.param chop = 0
vchop chopx 0 {chop*vdd}
xrch chopx chop 0 rppd w=1u l=3.62u b=0
vinp inpx 0 0.15
xrin inpx inp 0 rppd w=1u l=3.62u b=0
* unity gain: FB tied to OUT at the load
xdut vdd 0 en chop inp out out isle_drive
xcl  out 0 cap_cmim w=36.5u l=36.5u

.control
let point = 1
foreach inp 0.15 0.3
  alter vinp dc = $inp
  ac dec 20 10k 100meg
  write psrr_{$&point}.raw v(out) v(vdd)
  let point = point + 1
end
.endc
.end
