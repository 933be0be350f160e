Power of each block of the modulator, DC input 0 from reset

* levels of the modulator
.include $ROOT/spice/loop_filter.spice
.include $ROOT/spice/dac.spice
.include $ROOT/spice/flash.spice

.param ts=3.90625u

* production solver setting: fine steps over the comparator decisions and the phase edges
.include $ROOT/benches/step_guard.inc
xguard vdd_timing clk xtiming.dbeld eld xtiming.dbck1
+ xhigh.outx xhigh.outy xlow.outx xlow.outy
+ xtiming.dbv1en xtiming.v1en v1enb xtiming.dbck2
+ xflash.x0.outx xflash.x0.outy xflash.x1.outx xflash.x1.outy xflash.x2.outx xflash.x2.outy xflash.x3.outx xflash.x3.outy
+ xflash.x4.outx xflash.x4.outy xflash.x5.outx xflash.x5.outy xflash.x6.outx xflash.x6.outy step_guard

* Give each block a supply source of its own. The supply is ideal, so this equals a
* 0 V ammeter after one source, but it adds no source in series. Under KLU, 0 V ammeters
* in series with VDD or VREF held the step near 2 ns through the reset, or stopped the
* run on a timestep too small at an ELD edge (once with trouble at the ladder's ammeter).
vddbias vdd_bias 0 {vdd}
vddfilter vdd_filter 0 {vdd}
vdddac vdd_dac 0 {vdd}
vddpre vdd_pre 0 {vdd}
vddtiming vdd_timing 0 {vdd}
vddflash vdd_flash 0 {vdd}

* reference through 10 Ohm
vref vrefsrc 0 {vref}
rref vrefsrc vref 10

* clock and reset through 100 Ohm, reset released just after the third fall
vclk clksrc 0 pulse(0 {vdd} {0.5*ts} 2n 2n {0.5*ts-2n} {ts})
rclk clksrc clk 100
vrst rstsrc 0 pwl(0 0 {3*ts+10n} 0 {3*ts+12n} {vdd})
rrst rstsrc rst_n 100

* DC input 0 around 0.45 V, 100 Ohm a side
vinp inpsrc 0 0.45
vinn innsrc 0 0.45
rinp inpsrc inp 100
rinn innsrc inn 100

* bias, loop filter and feedback, wired as in the modulator level
xbias vdd_bias 0 pb nb bias
xfilter vdd_filter 0 inp inn vg1p vg1n yp yn vcm pb rst loop_filter
xdac vdd_dac 0 vref vg1p vg1n hi hib lo lob t0 t1 t2 t3 t4 t5 t6 t0b t1b t2b t3b t4b t5b t6b dac

* The quantizer level is placed by its contents, so that both comp_pre and the timing
* have supplies of their own. The nets keep the quantizer's port and net names.
xarray vref 0 vcm yp yn topp topn track eld eldb gh ghb gl glb v1enb hi hib lo lob
+ t0 t1 t2 t3 t4 t5 t6 t0b t1b t2b t3b t4b t5b t6b residue_array
xhigh vdd_pre 0 ck1 topp topn tp2 tn2 pb hq hqb comp_pre
xlow vdd_pre 0 ck1 topn topp tp2 tn2 pb lq lqb comp_pre
xtiming vdd_timing 0 clk rst_n hq lq f0 f1 f2 f3 f4 f5 f6 track eld eldb ck1 ck2 gh ghb gl glb v1enb rst
+ hi hib lo lob t0 t1 t2 t3 t4 t5 t6 t0b t1b t2b t3b t4b t5b t6b quant_timing

* flash, whose supply feeds only the comparators and whose reference feeds only the ladder
xflash vdd_flash 0 vref ck2 topp topn vcm tp2 tn2 f0 f1 f2 f3 f4 f5 f6 f0b f1b f2b f3b f4b f5b f6b flash

.control
set num_threads=1
option klu

* Keep the drain current of every OTA device on VDD, so that the loop filter's supply
* can be split between OTA1 and OTA2, and the current of every resistor on VREF, so that
* the reference can be split between the DAC, the ladder and the array.
set dac_units = ( xhi0 xhi1 xhi2 xhi3 xlo0 xlo1 xlo2 xlo3 xt0 xt1 xt2 xt3 xt4 xt5 xt6 )
set ota1_supply = ( xmt0 xmt1 xmt2 xmt3 xmt4 xmt5 xmt6 xmt7 xmsp0 xmsp1 xmsp2 xmsn0 xmsn1 xmsn2 xmtc0 xmtc1 )
set ota2_supply = ( xmt0 xmt1 xmt2 xmt3 xmsp0 xmsp1 xmsp2 xmsp3 xmsp4 xmsn0 xmsn1 xmsn2 xmsn3 xmsn4 xmtc0 xmtc1 )
save v(clk) v(vdd_timing) i(vref) i(vddbias) i(vddfilter) i(vdddac) i(vddpre) i(vddtiming) i(vddflash)
save @r.xflash.xladder.xr90.rbody[i]
foreach unit $dac_units
  save @r.xdac.{$unit}.xrref.rbody[i]
end
foreach device $ota1_supply
  save @m.xfilter.xota1.{$device}.msky130_fd_pr__pfet_01v8[id]
end
foreach device $ota2_supply
  save @m.xfilter.xota2.{$device}.msky130_fd_pr__pfet_01v8[id]
end

echo "power: 20 clocks from reset at DC input 0"
tran 5n 80u 0 40n

* currents drawn by each block
let vsup = v(vdd_timing)[0]
let clk = v(clk)
let supply_bias = -i(vddbias)
let supply_filter = -i(vddfilter)
let supply_dac = -i(vdddac)
let supply_pre = -i(vddpre)
let supply_timing = -i(vddtiming)
let supply_flash = -i(vddflash)
let supply_total = supply_bias + supply_filter + supply_dac + supply_pre + supply_timing + supply_flash
let reference_total = -i(vref)

* Each resistor on VREF ends in its body, whose current runs towards VREF. The array's
* switches are not probed, so the array takes what the DAC and the ladder leave.
let reference_ladder = -@r.xflash.xladder.xr90.rbody[i]
let reference_dac = 0*clk
foreach unit $dac_units
  let reference_dac = reference_dac - @r.xdac.{$unit}.xrref.rbody[i]
end
let reference_array = reference_total - reference_dac - reference_ladder
let supply_ota1 = 0*clk
foreach device $ota1_supply
  let supply_ota1 = supply_ota1 + @m.xfilter.xota1.{$device}.msky130_fd_pr__pfet_01v8[id]
end
let supply_ota2 = 0*clk
foreach device $ota2_supply
  let supply_ota2 = supply_ota2 + @m.xfilter.xota2.{$device}.msky130_fd_pr__pfet_01v8[id]
end

* find the last ten whole clocks, CLK fall 10 to CLK fall 20
let ok = 1
let half = 0.5*vsup
let t_from = -1
let t_to = -1
meas tran t_from when v(clk)=$&half fall=10
meas tran t_to when v(clk)=$&half fall=20
if t_from lt 0
  echo "power figures withheld: no CLK fall 10"
  let ok = 0
end
if t_to le t_from
  echo "power figures withheld: no CLK fall 20"
  let ok = 0
end

* average each current over the window
set currents = ( supply_total reference_total supply_bias supply_filter supply_dac supply_pre supply_timing supply_flash )
set currents = ( $currents reference_dac reference_array reference_ladder supply_ota1 supply_ota2 )
if ok = 1
  foreach current $currents
    let mean_{$current} = 1e99
    meas tran mean_{$current} avg {$current} from=$&t_from to=$&t_to
    let mean_found = mean_{$current}
    if mean_found gt 1e98
      echo "power figures withheld: no mean of $current"
      let ok = 0
    end
  end
end

* Check that the OTA devices carry the loop filter's supply. A device on VDD missing
* from the lists above would leave the two OTAs short of it.
if ok = 1
  let ota_sum = mean_supply_ota1 + mean_supply_ota2
  let ota_closure_pct = 100*(ota_sum - mean_supply_filter)/mean_supply_filter
  echo "OTA devices against the loop filter's supply: $&ota_closure_pct %"
  if abs(ota_closure_pct) gt 0.5
    echo "power figures withheld: the OTA devices miss more than 0.5% of the loop filter's supply"
    let ok = 0
  end
  if mean_supply_total le 0
    echo "power figures withheld: the supply delivers no current"
    let ok = 0
  end
  if mean_reference_dac le 0
    echo "power figures withheld: the DAC draws no current from VREF"
    let ok = 0
  end
  if mean_reference_ladder le 0
    echo "power figures withheld: the ladder draws no current from VREF"
    let ok = 0
  end
end

* Print the power at the run's supply. The reference current is counted at VDD, the
* way the analog power is defined.
if ok = 1
  let uw = 1e6*vsup
  let bias_uw = uw*mean_supply_bias
  let ota1_uw = uw*mean_supply_ota1
  let ota2_uw = uw*mean_supply_ota2
  let dac_uw = uw*(mean_supply_dac + mean_reference_dac)
  let array_uw = uw*mean_reference_array
  let comp_pre_uw = uw*mean_supply_pre
  let timing_uw = uw*mean_supply_timing
  let comp_sa_uw = uw*mean_supply_flash
  let ladder_uw = uw*mean_reference_ladder
  let total_uw = uw*(mean_supply_total + abs(mean_reference_total))
  let parts_uw = bias_uw + ota1_uw + ota2_uw + dac_uw + array_uw + comp_pre_uw + timing_uw + comp_sa_uw + ladder_uw
  echo "window $&t_from s to $&t_to s, parts sum to $&parts_uw uW"
  print bias_uw
  print ota1_uw
  print ota2_uw
  print dac_uw
  print array_uw
  print comp_pre_uw
  print timing_uw
  print comp_sa_uw
  print ladder_uw
  print total_uw
end
.endc
.end
