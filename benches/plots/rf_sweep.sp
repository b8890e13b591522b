UWB receiver RF gain swept from 0.1 to 10 GHz
.include $ROOT/cells/uwb_rx.spice

* supply and bias reference
VDD vdd 0 {vdd}
.param ibias=50u
IBIAS vdd ibias {ibias}

* port, antiphase legs of 50 ohm
VSP emfp 0 dc 0 ac 0.5
VSN emfn 0 dc 0 ac 0.5 180
RSP emfp inp 50
RSN emfn inn 50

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
* port to squarer gates, 40 points a decade
ac dec 40 0.1e9 10e9
let gain_db = db((v(x1.xsquarer.gp) - v(x1.xsquarer.gn)) / (v(inp) - v(inn)))
set wr_singlescale
set wr_vecnames
wrdata rf_sweep.data gain_db

* peak and its frequency
let peak_gain_db = vecmax(gain_db)
let index = 0
let peak_index = 0
while index < length(gain_db)
  if gain_db[index] = peak_gain_db
    let peak_index = index
  end
  let index = index + 1
end
let peak_gain_ghz = real(frequency[peak_index]) / 1e9
echo "peak_gain_db = $&peak_gain_db"
echo "peak_gain_ghz = $&peak_gain_ghz"
.endc
.end
