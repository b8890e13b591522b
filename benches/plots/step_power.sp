UWB receiver detector step against input power, first pulse of the burst
.include $ROOT/cells/uwb_rx.spice
.include $ROOT/benches/burst_1011.inc

* supply and bias reference
VDD vdd 0 {vdd}
.param ibias=50u
IBIAS vdd ibias {ibias}

* port, EMF per leg in antiphase behind 50 ohm
* VLEVEL holds the EMF per leg, 10 mV for -30 dBm of available peak power.
VLEVEL level 0 10m
BPOS emfp 0 v = v(burst) * v(level)
BNEG emfn 0 v = -v(burst) * v(level)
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

* step of the first pulse at each available peak power
* The window stops at 160 ns, before the second pulse, with the detector bench's 20 ps step.
setplot new
set results = $curplot
let level_dbm = vector(7) * 5 - 50
let step_mv = vector(7)
let port_peak_mv = vector(7)
let index = 0
while index < 7
  let emf = 0.01 * 10^(level_dbm[index] / 20 + 1.5)
  alter VLEVEL dc = $&emf
  tran 0.5n 160n 0 20p
  let vout = v(outp) - v(outn)
  let vport = v(inp) - v(inn)
  meas tran baseline avg vout from=40n to=95n
  meas tran high max vout from=100n to=160n
  meas tran port_high max vport from=95n to=105n
  set pulse = $curplot
  setplot $results
  let step_mv[index] = ({$pulse}.high - {$pulse}.baseline) * 1000
  let port_peak_mv[index] = {$pulse}.port_high * 1000
  destroy $pulse
  let index = index + 1
end

* curve and the -30 dBm point
set wr_singlescale
set wr_vecnames
wrdata step_power.data step_mv port_peak_mv
let step_30dbm_mv = step_mv[4]
let port_peak_30dbm_mv = port_peak_mv[4]
echo "step_30dbm_mv = $&step_30dbm_mv"
echo "port_peak_30dbm_mv = $&port_peak_30dbm_mv"
.endc
.end
