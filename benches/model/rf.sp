Model block deck, RF transfer and noise from the port to the squarer gates
.include $ROOT/cells/uwb_rx.spice

* supply and bias reference
VDD vdd 0 {vdd}
.param ibias=50u
IBIAS vdd ibias {ibias}

* port from ground-referenced 50 ohm legs held at 290 K, as in the lna_rf bench
VSP emfp 0 dc 0 ac 0.5
VSN emfn 0 dc 0 ac 0.5 180
RSP emfp inp 50 temp=-10.15
RSN emfn inn 50 temp=-10.15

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

* KLU gives wrong .noise results, so the sparse solver is named here.
.options sparse

.control
set wr_singlescale
set wr_vecnames

* transfer from 0.25 to 12 GHz in 50 MHz steps, beyond the monocycle's 1 to 8 GHz
ac lin 236 0.25g 12g
let vport = v(inp) - v(inn)
let vgate = v(x1.xsquarer.gp) - v(x1.xsquarer.gn)
let port_re = real(vport)
let port_im = imag(vport)
let gate_re = real(vgate)
let gate_im = imag(vgate)
wrdata rf_ac.txt port_re port_im gate_re gate_im

* gate noise over the same points
noise v(x1.xsquarer.gp, x1.xsquarer.gn) vsp lin 236 0.25g 12g
setplot noise1
let gate_noise = onoise_spectrum
wrdata rf_noise.txt gate_noise

* baseband output noise with no signal
* The squarer pair has no linear path at zero input, so this is the baseband's own noise.
noise v(outp, outn) vsp dec 20 1meg 5g
setplot noise4
let bb_noise_v_rms = onoise_total
echo "bb_noise_v_rms = $&bb_noise_v_rms"
.endc
.end
