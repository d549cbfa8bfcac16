* records test case: two resistors' thermal noise through one RC pole
.param rs=1k r2=9k c=1p
vin in 0 dc 0 ac 1
rs in a {rs}
r2 a out {r2}
c1 out 0 {c}
.control
noise v(out) vin dec 20 1k 100meg 1
setplot noise1
write noise_spectra.raw onoise_spectrum inoise_spectrum onoise_rs
setplot noise2
write noise_total.raw onoise_total inoise_total onoise_total_rs
.endc
.end
