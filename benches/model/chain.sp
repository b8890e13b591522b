Model bench chain run, one -30 dBm monocycle
.include $ROOT/cells/uwb_rx.spice
.include pulse.inc

* supply and bias reference
VDD vdd 0 {vdd}
.param ibias=50u
IBIAS vdd ibias {ibias}

* port, +/-10 mV of EMF per leg behind 50 ohm, as in the detector bench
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
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp) v(inn)

* run the pulse with the step held to 20 ps, as the detector bench does
tran 0.5n 130n 0 20p
let vout = v(outp) - v(outn)
let vport = v(inp) - v(inn)

* baseline before the pulse and both extremes after it
meas tran baseline avg vout from=40n to=95n
meas tran high max vout from=100n to=130n
meas tran low min vout from=100n to=130n
meas tran port_high max vport from=95n to=105n
echo "chain_baseline = $&baseline"
echo "chain_high = $&high"
echo "chain_low = $&low"
echo "chain_port_peak = $&port_high"
wrdata chain_tran.txt vout
.endc
.end
