Model block deck, detection law from a DC sweep of the squarer gates
.include $ROOT/cells/uwb_rx.spice

* supply and bias reference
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

* gates driven apart about their own bias
* The gates are coupled through 1 pF, so a DC sweep must force them. The two gate
* resistor currents are equal and opposite, so the bias node VG does not move.
VD vd 0 0
BGP x1.xsquarer.gp 0 v = v(x1.xsquarer.vg) + v(vd) / 2
BGN x1.xsquarer.gn 0 v = v(x1.xsquarer.vg) - v(vd) / 2

.control
set wr_singlescale
set wr_vecnames
option itl2=400

* sweep the gate difference to 0.3 V, past the pulse peak at every corner
dc VD -0.3 0.3 0.005
let good = 0
if length(v(outp)) = 121
  let good = 1
end
if good = 0
  echo "law: DC sweep of the gates failed"
  quit 1
end
let load_v = v(x1.ref) - v(x1.sq)
let out_v = v(outp) - v(outn)
wrdata law_dc.txt load_v out_v
.endc
.end
