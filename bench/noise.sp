* isle-drive noise bench: input-referred noise density, from .noise
* Referred to vinp, the 1 kOhm source's noise included; python3 -m measure noise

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
  noise v(out) vinp dec 20 1k 10meg
* ngspice names the spectra plot noise1, noise3, ... (noise2, ... integrated)
  let spectra = 2*point - 1
  setplot noise{$&spectra}
  write noise_{$&point}.raw inoise_spectrum onoise_spectrum
  let point = point + 1
end
.endc
.end
