* isle-drive record: output noise integrated over 1 kHz to 100 MHz
* Run by tools/records.py, which includes the header and the macro after this title

vdd  vdd 0 {vdd}
* EN high, through 1 kOhm
ven  enx 0 {vdd}
xren enx en 0 rppd w=1u l=3.62u b=0
* CHOP at the phase chop (0 straight, 1 crossed), through 1 kOhm
.param chop = 0
vchop chopx 0 {chop*vdd}
xrch chopx chop 0 rppd w=1u l=3.62u b=0
* INP 0.225 V, the middle of the input range
vinp inpx 0 dc 0.225 ac 1
xrin inpx inp 0 rppd w=1u l=3.62u b=0
* unity gain: FB tied to OUT at the load
xdut vdd 0 en chop inp out out isle_drive
xcl  out 0 cap_cmim w=36.5u l=36.5u

* one sweep, a point per summary; it reaches past the loop's bandwidth, but
* what lies above 100 MHz, which a sampling capacitor also takes, is left out
.control
noise v(out) vinp dec 20 1k 100meg 1
* the spectra, and ngspice's own integral over the sweep
setplot noise1
write noise_spectra.raw onoise_spectrum inoise_spectrum onoise_n.xrin.nr1
setplot noise2
write noise_total.raw onoise_total inoise_total
.endc
.end
