Input-referred noise of the loop filter, DACs quiescent

* supplies, reference and bias
vdd vdd 0 {vdd}
vref vref 0 {vref}
vcm vcm 0 0.45
xbias vdd 0 pb nb bias

* differential input at -60 mV, which balances the quiescent code c = -1
vcmi cmi 0 0.45
vdiff diff 0 dc -0.06 ac 1
einp sinp cmi diff 0 0.5
einn sinn cmi diff 0 -0.5

* Trim the input until y is centred. The servo pole is far below 1e-9 Hz,
* so it only sets the operating point and is absent from the noise.
esx srvx 0 yp yn 1
rsrv srvx srv 1g noisy=0
csrv srv 0 1
esp tinp sinp srv 0 -0.5
esn tinn sinn srv 0 0.5
rsp tinp inp 1k noisy=0
rsn tinn inn 1k noisy=0

* loop filter out of reset
.include spice/loop_filter.spice
xlf vdd 0 inp inn vg1p vg1n yp yn vcm pb rst loop_filter
vrst rst 0 0

* feedback DAC at c = -1
.include spice/dac.spice
xdac vdd 0 vref vg1p vg1n hi hib lo lob t0 t1 t2 t3 t4 t5 t6 t0b t1b t2b t3b t4b t5b t6b dac
vhi hi 0 0
vhib hib 0 {vdd}
vlo lo 0 0
vlob lob 0 {vdd}
vt0 t0 0 {vdd}
vt0b t0b 0 0
vt1 t1 0 {vdd}
vt1b t1b 0 0
vt2 t2 0 {vdd}
vt2b t2b 0 0
vt3 t3 0 0
vt3b t3b 0 {vdd}
vt4 t4 0 0
vt4b t4b 0 {vdd}
vt5 t5 0 0
vt5b t5b 0 {vdd}
vt6 t6 0 0
vt6b t6b 0 {vdd}

* Hold the operating point with noiseless bleeds across C1 and Rz+C2, poles near 0.1 Hz.
rb1p vg1p xlf.x1n 100g noisy=0
rb1n vg1n xlf.x1p 100g noisy=0
rb2p xlf.vg2p yn 100g noisy=0
rb2n xlf.vg2n yp 100g noisy=0

.control
set num_threads=1

* check the operating point of both OTAs
op
let x1p_dc = v(xlf.x1p)
let x1n_dc = v(xlf.x1n)
let yp_dc = v(yp)
let yn_dc = v(yn)
let op_ok = (abs(x1p_dc-v(vcm)) lt 0.05) * (abs(x1n_dc-v(vcm)) lt 0.05) * (abs(yp_dc-v(vcm)) lt 0.05) * (abs(yn_dc-v(vcm)) lt 0.05)
set op_ok = "$&op_ok"
echo "OTA1 outputs $&x1p_dc $&x1n_dc V, OTA2 outputs $&yp_dc $&yn_dc V"

* sweep the loop filter's noise from 10 Hz to 2 kHz
noise v(yp,yn) vdiff dec 200 10 2k
setplot noise1
let freq_noise_input = real(frequency)
let density_noise_input = inoise_spectrum*inoise_spectrum

* integrate only from a linear operating point
if $op_ok = 1
  set noise_figures = ( noise_input )
else
  echo "noise_input_uvrms withheld: an OTA output is more than 50 mV from VCM"
  set noise_figures = ( )
end
.endc
.include benches/measure_noise.inc
.control

* white density with the same power in the band
if $op_ok = 1
  let noise_density = noise_input_uvrms*1e-6/sqrt(2k - 10)
  print noise_density
end
.endc
.end
