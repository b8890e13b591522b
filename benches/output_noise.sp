UWB receiver output noise with no signal, by device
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
* output noise density of every device over the baseband band
noise v(outp, outn) vsp dec 20 1meg 1g 1
setplot noise1
set filetype=ascii
write output_noise.raw
setplot noise2
let total_uv_rms = onoise_total * 1e6
echo "total_uv_rms = $&total_uv_rms"
.endc
.end
