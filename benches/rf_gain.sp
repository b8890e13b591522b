UWB receiver RF gain from the antenna port to the squarer gates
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
* gain at the band edges and the centre, each in its own plot
ac lin 1 5e9 5e9
let gain_5g_db = db((v(x1.xsquarer.gp) - v(x1.xsquarer.gn)) / (v(inp) - v(inn)))
echo "gain_5g_db = $&gain_5g_db"

ac lin 1 4e9 4e9
let gain_4g_db = db((v(x1.xsquarer.gp) - v(x1.xsquarer.gn)) / (v(inp) - v(inn)))
echo "gain_4g_db = $&gain_4g_db"

ac lin 1 3.1e9 3.1e9
let gain_3g1_db = db((v(x1.xsquarer.gp) - v(x1.xsquarer.gn)) / (v(inp) - v(inn)))
echo "gain_3g1_db = $&gain_3g1_db"
.endc
.end
