UWB receiver detector step, 1011 burst of -30 dBm monocycles
.include $ROOT/cells/uwb_rx.spice
.include $ROOT/benches/burst_1011.inc

* supply and bias reference
VDD vdd 0 {vdd}
.param ibias=50u
IBIAS vdd ibias {ibias}

* port, +/-10 mV of EMF per leg behind 50 ohm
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

* receive continuously
VEN en 0 {vdd}

X1 vdd 0 inp inn outp outn trim0 trim1 trim2 trim3 trim4 trim_half ibias en uwb_rx
COUTP outp 0 50f
COUTN outn 0 50f

.control
save v(outp) v(outn) v(inp) v(inn)

* run the burst with the step held to 20 ps
* The output peak is about 1 ns wide, and the print step alone reads it 2% high.
tran 0.5n 480n 0 20p
let vout = v(outp) - v(outn)
let vport = v(inp) - v(inn)

* keep the waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata detector_tran.data vout vport

* baseline before the burst
meas tran baseline avg vout from=40n to=95n

* extreme of each pulse in both directions
meas tran high1 max vout from=100n to=160n
meas tran low1 min vout from=100n to=160n
meas tran high2 max vout from=300n to=360n
meas tran low2 min vout from=300n to=360n
meas tran high3 max vout from=400n to=460n
meas tran low3 min vout from=400n to=460n
meas tran port_high max vport from=95n to=105n

* keep each pulse's larger excursion with its sign, so a wrong sign reads negative
let step1 = high1 - baseline
if (baseline - low1) > step1
  let step1 = low1 - baseline
end
let step2 = high2 - baseline
if (baseline - low2) > step2
  let step2 = low2 - baseline
end
let step3 = high3 - baseline
if (baseline - low3) > step3
  let step3 = low3 - baseline
end

* smallest of the three pulses
let step = step1
if step2 < step
  let step = step2
end
if step3 < step
  let step = step3
end
let step_mv = step * 1000
let port_peak_mv = port_high * 1000
let baseline_mv = baseline * 1000
echo "step_mv = $&step_mv"
echo "port_peak_mv = $&port_peak_mv"
echo "baseline_mv = $&baseline_mv"
.endc
.end
