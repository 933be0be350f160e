Input-referred noise of the loop filter by contributor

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

* sweep with the output density of every noise generator kept
echo "noise_split: sweeping 10 Hz to 2 kHz"
noise v(yp,yn) vdiff dec 200 10 2k 1
setplot noise1
let freq_total = real(frequency)
let density_total = inoise_spectrum*inoise_spectrum
let to_input = density_total/(onoise_spectrum*onoise_spectrum)

* devices of each cell, by kind
set ota1_pfets = ( xmt0 xmt1 xmt2 xmt3 xmt4 xmt5 xmt6 xmt7 xminp xminn xmsp0 xmsp1 xmsp2 xmsn0 xmsn1 xmsn2 xmtc0 xmtc1 xmcs xmcr )
set ota1_nfets = ( xmlp0 xmlp1 xmlp2 xmlp3 xmln0 xmln1 xmln2 xmln3 xm2p xm2n xmds xmdr )
set ota1_resistors = ( xrlp0 xrlp1 xrlp2 xrlp3 xrln0 xrln1 xrln2 xrln3 xrcp xrcn xrsp xrsn xrds xrdr )
set ota2_pfets = ( xmt0 xmt1 xmt2 xmt3 xminp xminn xmsp0 xmsp1 xmsp2 xmsp3 xmsp4 xmsn0 xmsn1 xmsn2 xmsn3 xmsn4 xmtc0 xmtc1 xmcs xmcr )
set ota2_nfets = ( xmlp0 xmlp1 xmln0 xmln1 xm2p xm2n xmds xmdr )
set ota2_resistors = ( xrlp0 xrlp1 xrln0 xrln1 xrcp xrcn xrsp xrsn xrds xrdr )
set bias_pfets = ( xmpd0 xmpd1 xmpm0 xmpm1 )
set bias_nfets = ( xmnd0 xmnd1 xmnk0 xmnk1 xmnk2 xmnk3 xmnk4 xmnk5 xmnk6 xmnk7 xmsu xmsd )
set dac_units = ( xhi0 xhi1 xhi2 xhi3 xlo0 xlo1 xlo2 xlo3 xt0 xt1 xt2 xt3 xt4 xt5 xt6 )
set dac_nfets = ( xmsetp xmsetn xmclrp xmclrn )
set rin_units = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 )

* sum the output power of each group
let out_rin = 0*freq_total
foreach unit $rin_units
  let out_rin = out_rin + onoise_r.xlf.xrinp_{$unit}.rbody^2 + onoise_r.xlf.xrinp_{$unit}.rhead^2
  let out_rin = out_rin + onoise_r.xlf.xrinn_{$unit}.rbody^2 + onoise_r.xlf.xrinn_{$unit}.rhead^2
end

let out_dac = 0*freq_total
foreach unit $dac_units
  let out_dac = out_dac + onoise_r.xdac.{$unit}.xrref.rbody^2 + onoise_r.xdac.{$unit}.xrref.rhead^2
  let out_dac = out_dac + onoise_r.xdac.{$unit}.xrgnd.rbody^2 + onoise_r.xdac.{$unit}.xrgnd.rhead^2
  foreach device $dac_nfets
    let out_dac = out_dac + onoise.m.xdac.{$unit}.{$device}.msky130_fd_pr__nfet_01v8^2
  end
end

let out_ota1 = 0*freq_total
let out_ota1_flicker = 0*freq_total
foreach device $ota1_pfets
  let out_ota1 = out_ota1 + onoise.m.xlf.xota1.{$device}.msky130_fd_pr__pfet_01v8^2
  let out_ota1_flicker = out_ota1_flicker + onoise.m.xlf.xota1.{$device}.msky130_fd_pr__pfet_01v8.1overf^2
end
foreach device $ota1_nfets
  let out_ota1 = out_ota1 + onoise.m.xlf.xota1.{$device}.msky130_fd_pr__nfet_01v8^2
  let out_ota1_flicker = out_ota1_flicker + onoise.m.xlf.xota1.{$device}.msky130_fd_pr__nfet_01v8.1overf^2
end
foreach device $ota1_resistors
  let out_ota1 = out_ota1 + onoise_r.xlf.xota1.{$device}.rbody^2 + onoise_r.xlf.xota1.{$device}.rhead^2
  let out_ota1_flicker = out_ota1_flicker + onoise_r.xlf.xota1.{$device}.rbody_1overf^2 + onoise_r.xlf.xota1.{$device}.rhead_1overf^2
end
let out_ota1_thermal = out_ota1 - out_ota1_flicker

* OTA2 with R2 and Rz, which follow OTA1
let out_ota2 = 0*freq_total
foreach device $ota2_pfets
  let out_ota2 = out_ota2 + onoise.m.xlf.xota2.{$device}.msky130_fd_pr__pfet_01v8^2
end
foreach device $ota2_nfets
  let out_ota2 = out_ota2 + onoise.m.xlf.xota2.{$device}.msky130_fd_pr__nfet_01v8^2
end
foreach device $ota2_resistors
  let out_ota2 = out_ota2 + onoise_r.xlf.xota2.{$device}.rbody^2 + onoise_r.xlf.xota2.{$device}.rhead^2
end
foreach device xr2p_0 xr2p_1 xr2n_0 xr2n_1 xrzp xrzn
  let out_ota2 = out_ota2 + onoise_r.xlf.{$device}.rbody^2 + onoise_r.xlf.{$device}.rhead^2
end

let out_bias = onoise_r.xbias.xrs.rbody^2 + onoise_r.xbias.xrs.rhead^2
foreach device $bias_pfets
  let out_bias = out_bias + onoise.m.xbias.{$device}.msky130_fd_pr__pfet_01v8^2
end
foreach device $bias_nfets
  let out_bias = out_bias + onoise.m.xbias.{$device}.msky130_fd_pr__nfet_01v8^2
end

* the rest: the reset switches of C1 and C2, which are off
let out_rest = 0*freq_total
foreach device xsw1p xsw1n xsw2p xsw2n
  let out_rest = out_rest + onoise.m.xlf.{$device}.msky130_fd_pr__nfet_01v8^2
end

* refer each group to the input
set groups = ( rin dac ota1 ota1_thermal ota1_flicker ota2 bias rest )
foreach group $groups
  let freq_{$group} = freq_total
  let density_{$group} = out_{$group}*to_input
end

* Check that the groups hold every generator. A device missing from the lists above
* would leave the split short of the total at some frequency.
let out_groups = out_rin + out_dac + out_ota1 + out_ota2 + out_bias + out_rest
let closure = out_groups/(onoise_spectrum*onoise_spectrum)
let closure_low = 100*(1 - vecmin(closure))
let closure_high = 100*(vecmax(closure) - 1)
echo "group sum against the output noise: $&closure_low % short, $&closure_high % over at worst"
let split_ok = (closure_low lt 1) * (closure_high lt 1)
set split_ok = "$&split_ok"

* integrate only from a linear operating point and a complete split
if $op_ok = 1
  if $split_ok = 1
    set noise_figures = ( total $groups )
  else
    echo "split figures withheld: the groups miss more than 1% of the output noise"
    set noise_figures = ( total )
  end
else
  echo "noise figures withheld: an OTA output is more than 50 mV from VCM, so .noise would linearise a saturated loop"
  set noise_figures = ( )
end
.endc
.include $ROOT/benches/measure_noise.inc
.control

* compare the root-sum-square of the groups with the total
if $op_ok = 1
  if $split_ok = 1
    let rss_uvrms = sqrt(rin_uvrms^2 + dac_uvrms^2 + ota1_uvrms^2 + ota2_uvrms^2 + bias_uvrms^2 + rest_uvrms^2)
    let rss_ratio = rss_uvrms/total_uvrms
    print rss_uvrms
    print rss_ratio
  end
end
.endc
.end
