White resistor noise through the noise integral

* 1 MOhm and 4 MOhm at 27 C in series with their sources into open outputs
.temp 27
vone in1 0 dc 0 ac 1
rone in1 out1 1meg
vfour in4 0 dc 0 ac 1
rfour in4 out4 4meg

.control
set num_threads=1
noise v(out1) vone dec 200 10 2k
setplot noise1
let freq_one = real(frequency)
let density_one = inoise_spectrum*inoise_spectrum
noise v(out4) vfour dec 50 10 2k
setplot noise3
let freq_four = real(frequency)
let density_four = inoise_spectrum*inoise_spectrum
let freq_one = noise1.freq_one
let density_one = noise1.density_one
set noise_figures = ( one four )
.endc
.include ../../benches/measure_noise.inc
.end
