UWB receiver supply rejection, VDD step and VDD ripple with no input
.include $ROOT/cells/uwb_rx.spice

* supply with its disturbances in series, each set per run
.param ibias=50u
.param step_amp=30m
.param ripple_amp=0
VDD vdd_dc 0 {vdd}
VSTEP vdd_step vdd_dc pwl(0 0 20n 0 21n {step_amp})
VRIPPLE vdd vdd_step sin(0 {ripple_amp} 10meg 20n)
IBIAS vdd ibias {ibias}

* idle port
RSP inp 0 50
RSN inn 0 50

* trim at code 16, search cell off
* TRIM4 and EN are tied to the disturbed rail, because the logic that drives
* them runs from the same supply and its high level moves with it.
VT3 trim3 0 0
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0
VTH trim_half 0 0

X1 vdd 0 inp inn outp outn trim0 trim1 trim2 trim3 vdd trim_half ibias vdd uwb_rx
COUTP outp 0 50f
COUTN outn 0 50f

.control
save v(outp) v(outn) v(vdd)

* step of 30 mV with a 1 ns edge at 20 ns
* The output peak is about 2 ns wide, so the step is held to 0.1 ns (2 ns alone read it 2% high).
tran 2n 220n 0 0.1n
let vout = v(outp) - v(outn)
meas tran step_baseline avg vout from=10n to=20n
meas tran step_start_high max vout from=0 to=20n
meas tran step_start_low min vout from=0 to=20n
meas tran step_high max vout from=20n to=220n
meas tran step_low min vout from=20n to=220n
meas tran step_vdd_before find v(vdd) at=19n
meas tran step_vdd_after find v(vdd) at=220n

* refuse a run that is not at rest before the step or that did not step by 30 mV
if (step_start_high - step_start_low) > 0.2m
  echo "supply: output not settled before the step"
  quit 1
end
if abs(step_vdd_after - step_vdd_before - 30m) > 0.3m
  echo "supply: VDD stepped by the wrong amount"
  quit 1
end
let step_move = step_high - step_baseline
if (step_baseline - step_low) > step_move
  let step_move = step_baseline - step_low
end
set step_text = "$&step_move"
set step_baseline_text = "$&step_baseline"
set rail_text = "$&step_vdd_before"

* 20 mV sine at 10 MHz from 20 ns, three periods
alterparam step_amp = 0
alterparam ripple_amp = 20m
reset
tran 2n 320n
let vout = v(outp) - v(outn)
meas tran ripple_baseline avg vout from=10n to=20n
meas tran ripple_high max vout from=20n to=320n
meas tran ripple_low min vout from=20n to=320n
meas tran ripple_vdd_high max v(vdd) from=20n to=320n
meas tran ripple_vdd_low min v(vdd) from=20n to=320n

* refuse a ripple run that carries the step or the wrong amplitude
if abs(ripple_vdd_high - ripple_vdd_low - 40m) > 0.8m
  echo "supply: VDD ripple has the wrong amplitude"
  quit 1
end
if abs(ripple_vdd_high + ripple_vdd_low - 2 * $rail_text) > 0.8m
  echo "supply: VDD ripple is not centred on the rail"
  quit 1
end
let ripple_move = ripple_high - ripple_baseline
if (ripple_baseline - ripple_low) > ripple_move
  let ripple_move = ripple_baseline - ripple_low
end

* output move per mV of supply disturbance
let step_ratio = $step_text / 30m
let ripple_ratio = ripple_move / 20m
let sensitivity = step_ratio
if ripple_ratio > sensitivity
  let sensitivity = ripple_ratio
end
let baseline_mv = $step_baseline_text * 1000
echo "step_ratio = $&step_ratio"
echo "ripple_ratio = $&ripple_ratio"
echo "sensitivity = $&sensitivity"
echo "baseline_mv = $&baseline_mv"
.endc
.end
