UWB receiver wake-up from standby, EN toggled at 10 Mb/s
.include $ROOT/cells/uwb_rx.spice
.include $ROOT/benches/pulse_400n.inc

* supply through the package, 1 nH and 0.5 ohm to the pin
.param ibias=50u
VDD vdd_source 0 {vdd}
RPKG vdd_source vdd_package 0.5
LPKG vdd_package vdd 1n
IBIAS vdd ibias {ibias}

* port, one -30 dBm monocycle at 400 ns
EPOS emfp 0 burst 0 10m
ENEG emfn 0 burst 0 -10m
RSP emfp inp 50
RSN emfn inn 50

* trim at code 16, search cell off
VT4 trim4 0 {vdd}
VT3 trim3 0 0
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0
VTH trim_half 0 0

* EN with 100 ps edges
* Continuous until 110 ns, then high for 20 ns of each 100 ns bit from 190 ns.
* The window at 290 ns has no pulse, and the monocycle arrives 10 ns into the
* window at 390 ns. The held-high run sets the duty level to the rail.
.param duty=1
.param en_low={vdd * (1 - duty)}
VEN en_drive 0 pwl(0 {vdd} 110n {vdd} 110.1n {en_low}
+ 190n {en_low} 190.1n {vdd} 210n {vdd} 210.1n {en_low}
+ 290n {en_low} 290.1n {vdd} 310n {vdd} 310.1n {en_low}
+ 390n {en_low} 390.1n {vdd} 410n {vdd} 410.1n {en_low})
REN en_drive en 1k

X1 vdd 0 inp inn outp outn trim0 trim1 trim2 trim3 trim4 trim_half ibias en uwb_rx
COUTP outp 0 50f
COUTN outn 0 50f

* logic high level and run choice for the control block
.param reference_run=1
.csparam rail = {vdd}
.csparam reference_run = {reference_run}

.control
save v(outp) v(outn) v(en) v(vdd) i(VDD) v(x1.ibr) v(x1.xsquarer.vg)
set rail = "$&rail"

* duty-cycled run, step held to 20 ps as in the detector bench
* Where only the wake time is wanted, 0.1 ns resolves the 1 mV band and
* takes a third of the time.
if reference_run > 0
  tran 0.5n 420n 0 20p
else
  tran 0.5n 420n 0 0.1n
end
let vout = v(outp) - v(outn)
let supply_power = -$rail * i(VDD)
set wr_singlescale
set wr_vecnames
let en = v(en)
let vb = v(x1.ibr)
let vg = v(x1.xsquarer.vg)
let vdd_pin = v(vdd)
wrdata wake_tran.data en vout vb vg vdd_pin

* continuous baseline and bias levels before EN first falls
meas tran baseline avg vout from=70n to=110n
meas tran vb_rest avg v(x1.ibr) from=70n to=110n
meas tran vg_rest avg v(x1.xsquarer.vg) from=70n to=110n
meas tran settle_high max vout from=70n to=110n
meas tran settle_low min vout from=70n to=110n
if (settle_high - settle_low) > 0.2m
  echo "wake: output not settled before EN first falls"
  quit 1
end

* wake in the window without a pulse
meas tran en_rise when v(en)={$rail / 2} rise=2
if abs(en_rise - 290.05n) > 0.1n
  echo "wake: EN did not rise at 290 ns"
  quit 1
end
let band_error = abs(vout - baseline)
let in_window = (time ge en_rise) * (time lt 310n)
let outside = (band_error gt 1m) * in_window
let last_outside = vecmax(outside * time)
let wake_ns = 0
if last_outside > 0
  let wake_ns = (last_outside - en_rise) * 1e9
end
meas tran window_end find vout at=309.9n
if abs(window_end - baseline) > 1m
  echo "wake: output still outside its 1 mV band when EN falls, wake_ns is a lower bound"
end

* bias excursions through the wake
let vb_error = abs(v(x1.ibr) - vb_rest) * in_window
let vg_error = abs(v(x1.xsquarer.vg) - vg_rest) * in_window
let vb_excursion_mv = vecmax(vb_error) * 1000
let vg_excursion_mv = vecmax(vg_error) * 1000

* step of the pulse 10 ns into its window, signed against the continuous baseline
meas tran wake_high max vout from=399n to=410n
meas tran wake_low min vout from=399n to=410n
let wake_step = wake_high - baseline
if (baseline - wake_low) > wake_step
  let wake_step = wake_low - baseline
end

* standby settled, and power over two whole bits
meas tran standby_power avg supply_power from=260n to=289n
meas tran duty_power avg supply_power from=190.05n to=390.05n

* figures of the duty-cycled run
let wake_step_mv = wake_step * 1000
let standby_mw = standby_power * 1000
let duty_power_mw = duty_power * 1000
let baseline_mv = baseline * 1000
echo "wake_ns = $&wake_ns"
echo "wake_step_mv = $&wake_step_mv"
echo "standby_mw = $&standby_mw"
echo "duty_power_mw = $&duty_power_mw"
echo "baseline_mv = $&baseline_mv"
echo "vb_excursion_mv = $&vb_excursion_mv"
echo "vg_excursion_mv = $&vg_excursion_mv"

* same pulse with EN held high, skipped where only the wake time is wanted
if reference_run > 0
  set wake_text = "$&wake_step"
  set baseline_text = "$&baseline"
  alterparam duty = 0
  reset
  tran 0.5n 420n 0 20p
  let vout_cont = v(outp) - v(outn)
  wrdata wake_cont.data vout_cont
  meas tran cont_baseline avg vout_cont from=70n to=110n
  meas tran cont_high max vout_cont from=399n to=410n
  meas tran cont_low min vout_cont from=399n to=410n
  meas tran en_low_level min v(en) from=100n to=420n
  if en_low_level < ($rail - 10m)
    echo "wake: EN fell in the held-high run"
    quit 1
  end
  let cont_step = cont_high - cont_baseline
  if (cont_baseline - cont_low) > cont_step
    let cont_step = cont_low - cont_baseline
  end
  if abs(cont_baseline - $baseline_text) > 0.1m
    echo "wake: continuous baselines of the two runs differ"
    quit 1
  end
  let cont_step_mv = cont_step * 1000
  let wake_step_ratio = $wake_text / cont_step
  echo "cont_step_mv = $&cont_step_mv"
  echo "wake_step_ratio = $&wake_step_ratio"
end
.endc
.end
