* isle-drive record: output noise integrated over 1 kHz to 100 MHz
* The closed unity-gain buffer into 2 pF at INP = 0.225 V (the middle of the
* input range) through the 1 kOhm source, EN high: one .noise sweep, 20
* points a decade, with one point per summary so that each device's share
* is listed. The band reaches past the closed loop's bandwidth (the loop
* crosses near 54 MHz at tt); what lies above 100 MHz, which a sampling
* capacitor would also take, is not in the figure.
* noise_spectra.raw: the output noise density onoise_spectrum (V/rtHz), its
* input-referred inoise_spectrum and the source resistor's share at OUT,
* onoise_n.xrin.nr1; noise_total.raw: ngspice's own integral of the output
* noise over the sweep, onoise_total (V rms). tools/records.py integrates
* the spectra again and holds the two integrals to each other. The header
* and the macro (the Verilog-A model's card or the extracted transistors)
* are included by tools/records.py after this title.

vdd  vdd 0 {vdd}
ven  enx 0 {vdd}
xren enx en 0 rppd w=1u l=3.62u b=0
* CHOP held at the phase chop (0 straight, 1 crossed), through 1 kOhm.
.param chop = 0
vchop chopx 0 {chop*vdd}
xrch chopx chop 0 rppd w=1u l=3.62u b=0
vinp inpx 0 dc 0.225 ac 1
xrin inpx inp 0 rppd w=1u l=3.62u b=0
* Unity gain: FB is tied to OUT at the load.
xdut vdd 0 en chop inp out out isle_drive
xcl  out 0 cap_cmim w=36.5u l=36.5u

.control
noise v(out) vinp dec 20 1k 100meg 1
setplot noise1
write noise_spectra.raw onoise_spectrum inoise_spectrum onoise_n.xrin.nr1
setplot noise2
write noise_total.raw onoise_total inoise_total
.endc
.end
