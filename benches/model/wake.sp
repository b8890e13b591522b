Model bench wake run, one continuous pulse and two EN windows
.include $ROOT/cells/uwb_rx.spice
.include wake.inc

* supply through the package, 1 nH and 0.5 ohm to the pin, as in the wake bench
.param ibias=50u
VDD vdd_source 0 {vdd}
RPKG vdd_source vdd_package 0.5
LPKG vdd_package vdd 1n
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

* EN through 1 kOhm from the source in wake.inc, which also sets wake_stop
REN en_drive en 1k

X1 vdd 0 inp inn outp outn trim0 trim1 trim2 trim3 trim4 trim_half ibias en uwb_rx
COUTP outp 0 50f
COUTN outn 0 50f

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(en)

* run both windows with the step held to 50 ps
* A 50 ps step reads both steps about 1.4% higher than 20 ps does, but their
* ratio, which is all that the model takes from them, within 0.02%, at half the cost.
tran 0.5n $&wake_stop 0 50p
let vout = v(outp) - v(outn)
let en = v(en)
wrdata wake_tran.txt en vout
.endc
.end
