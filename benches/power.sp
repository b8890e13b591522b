UWB receiver idle supply power
.include $ROOT/cells/uwb_rx.spice

* supply and bias reference; the reference draws from the same rail
VDD vdd 0 {vdd}
.param ibias=50u
IBIAS vdd ibias {ibias}

* idle port
RSP inp 0 50
RSN inn 0 50

* trim at code 16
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
save i(VDD) v(vdd)
tran 1n 200n
let supply_power = -v(vdd) * i(VDD)
meas tran power_avg avg supply_power from=100n to=200n
meas tran supply_current avg i(VDD) from=100n to=200n
let power_mw = power_avg * 1000
let current_ma = -supply_current * 1000
echo "power_mw = $&power_mw"
echo "supply_ma = $&current_ma"
.endc
.end
