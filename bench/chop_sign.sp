* isle-drive chop_sign bench: OUT moved by a threshold shift of each MOS
* Run by python3 -m measure.command chop_noise, once a phase and input

vdd  vdd 0 {vdd}
* EN high, through 1 kOhm
ven  enx 0 {vdd}
xren enx en 0 rppd w=1u l=3.62u b=0
* CHOP at the phase chop (0 straight, 1 crossed), through 1 kOhm
.param chop = 0
vchop chopx 0 {chop*vdd}
xrch chopx chop 0 rppd w=1u l=3.62u b=0
.param level = 0.225
vinp inpx 0 {level}
xrin inpx inp 0 rppd w=1u l=3.62u b=0
* unity gain: FB tied to OUT at the load
xdut vdd 0 en chop inp out out isle_drive
xcl  out 0 cap_cmim w=36.5u l=36.5u

.control
* OUT to tens of nV: a shift of M6 moves it by tens of uV
option reltol=1e-7 vntol=1e-12 abstol=1e-15
set numdgt=12
* the shifts and their operating points are added here
.endc
.end
