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
.include $ROOT/spice/loop_filter.spice
xlf vdd 0 inp inn vg1p vg1n yp yn vcm pb rst loop_filter
vrst rst 0 0

* feedback DAC at c = -1
.include $ROOT/spice/dac.spice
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

* OTA1 on its own with the loop filter's loads made noiseless, driven in series with its inputs
vfix fix 0 dc 0 ac 1
efp fgp fvp fix 0 0.5
efn fgn fvn fix 0 -0.5
xfix vdd 0 fgp fgn fxp fxn vcm pb ota1
cf1p fvp fxn 14.65p
cf1n fvn fxp 14.65p
rfp fvp fxn 100meg noisy=0
rfn fvn fxp 100meg noisy=0
rgp fvp vcm 100k noisy=0
rgn fvn vcm 100k noisy=0
cgp fvp 0 1.6p
cgn fvn 0 1.6p
r2p fxp vcm 6meg noisy=0
r2n fxn vcm 6meg noisy=0
cxp fxp 0 0.15p
cxn fxn 0 0.15p

* one Ru against an ideal resistor, each driven by a test current
iru 0 ru dc 0 ac 1
XRU ru 0 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
iref 0 rr dc 0 ac 1
rref rr 0 3meg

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
let freq_input = real(frequency)
let density_input = inoise_spectrum*inoise_spectrum

* OTA1 alone, referred to its own inputs
noise v(fxp,fxn) vfix dec 200 10 2k
setplot noise3
let freq_ota1_input = real(frequency)
let density_ota1_input = inoise_spectrum*inoise_spectrum
let freq_input = noise1.freq_input
let density_input = noise1.density_input

* integrate both, the loop filter only from a linear operating point
if $op_ok = 1
  set noise_figures = ( input ota1_input )
else
  echo "input_uvrms withheld: an OTA output is more than 50 mV from VCM, so .noise would linearise a saturated loop"
  set noise_figures = ( ota1_input )
end
.endc
.include $ROOT/benches/measure_noise.inc
.control

* Compare one Ru with an ideal resistor. For a flat resistor the product of
* integrated output and input noise is 4kT times the bandwidth.
noise v(ru) iru dec 5 100 10k
let ru_product = onoise_total*inoise_total
set ru_product = "$&ru_product"
noise v(rr) iref dec 5 100 10k
let ru_noise_ratio = $ru_product/(onoise_total*inoise_total)
print ru_noise_ratio
.endc
.end
