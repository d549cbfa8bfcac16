* isle-drive chop_noise bench: output noise device by device, from .noise
* Run by python3 -m measure.command chop_noise, which adds the devices' vectors

vdd  vdd 0 {vdd}
* EN high, through 1 kOhm
ven  enx 0 {vdd}
xren enx en 0 rppd w=1u l=3.62u b=0
* CHOP at the phase chop (0 straight, 1 crossed), through 1 kOhm
.param chop = 0
vchop chopx 0 {chop*vdd}
xrch chopx chop 0 rppd w=1u l=3.62u b=0
vinp inpx 0 dc 0.225 ac 1
xrin inpx inp 0 rppd w=1u l=3.62u b=0
* unity gain: FB tied to OUT at the load
xdut vdd 0 en chop inp out out isle_drive
xcl  out 0 cap_cmim w=36.5u l=36.5u

.control
let point = 1
foreach inp 0.15 0.225 0.3
  alter vinp dc = $inp
* 1/f from 1 Hz; 10 GHz, where the loop has rolled off; a point per summary
* keeps each device's output noise
  noise v(out) vinp dec 20 1 10g 1
* the spectra plot of the n-th .noise is noise(2n-1)
  let spectra = 2*point - 1
  setplot noise{$&spectra}
* each device's output noise and its 1/f part are added here
  write chop_noise_{$&point}.raw onoise_spectrum
  setplot const
  let point = point + 1
end
.endc
.end
