Model block deck, transfer from SQ and REF to the output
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

* squarer current step, drawn from SQ and pushed into REF
* A pulse pulls current from SQ, so this drive raises OUTP-OUTN as a pulse does.
IREF 0 x1.ref dc 0 ac 0.5
ISQ 0 x1.sq dc 0 ac 0.5 180

.control
set wr_singlescale
set wr_vecnames

* both poles and the DC gain
ac dec 40 1meg 20g
let load = v(x1.ref) - v(x1.sq)
let out = v(outp) - v(outn)
let load_re = real(load)
let load_im = imag(load)
let out_re = real(out)
let out_im = imag(out)
wrdata baseband_ac.txt load_re load_im out_re out_im
.endc
.end
