UWB receiver start-up with the supply ramp, a late bias reference and a late EN
.include $ROOT/cells/uwb_rx.spice
.param ibias=50u

* case early: VDD and IBIAS ramp together over 1 us
VDDA vdda 0 dc {vdd} pwl(0 0 1u {vdd})
IBIASA vdda ibiasa dc {ibias} pwl(0 0 1u {ibias})
RSPA inpa 0 50
RSNA inna 0 50
XA vdda 0 inpa inna outpa outna 0 0 0 0 vdda 0 ibiasa vdda uwb_rx
COUTPA outpa 0 50f
COUTNA outna 0 50f

* case late: IBIAS steps on 1 us after the supply ramp, with a 1 ns edge
VDDB vddb 0 dc {vdd} pwl(0 0 1u {vdd})
IBIASB vddb ibiasb dc {ibias} pwl(0 0 2u 0 2.001u {ibias})
RSPB inpb 0 50
RSNB innb 0 50
XB vddb 0 inpb innb outpb outnb 0 0 0 0 vddb 0 ibiasb vddb uwb_rx
COUTPB outpb 0 50f
COUTNB outnb 0 50f

* case standby: EN held low through the ramp, raised at 2 us with a 100 ps edge
VDDC vddc 0 dc {vdd} pwl(0 0 1u {vdd})
IBIASC vddc ibiasc dc {ibias} pwl(0 0 1u {ibias})
VENC enc_drive 0 dc {vdd} pwl(0 0 2u 0 2.0001u {vdd})
RENC enc_drive enc 1k
RSPC inpc 0 50
RSNC innc 0 50
XC vddc 0 inpc innc outpc outnc 0 0 0 0 vddc 0 ibiasc enc uwb_rx
COUTPC outpc 0 50f
COUTNC outnc 0 50f

.control
* operating point at full supply, the reference for both cases
op
let cm_dc = (v(xa.lnap) + v(xa.lnan)) / 2
let out_dc = v(outpa) - v(outna)
let cm_ref_error_mv = (cm_dc - v(xa.xlna.vref)) * 1000
echo "cm_dc_v = $&cm_dc"
echo "cm_ref_error_mv = $&cm_ref_error_mv"
set cm_dc_value = "$&cm_dc"

* refuse an operating point that the common-mode loop does not hold, such as a latched state
if abs(cm_ref_error_mv) > 50
  echo "startup: LNA common mode $&cm_dc V is not at its reference"
  quit 1
end
set out_dc_value = "$&out_dc"

* ramp and settle
save v(xa.lnap) v(xa.lnan) v(outpa) v(outna) v(xb.lnap) v(xb.lnan) v(outpb) v(outnb)
+ v(xc.lnap) v(xc.lnan) v(outpc) v(outnc)
tran 5n 4u
let cm_error_a = abs((v(xa.lnap) + v(xa.lnan)) / 2 - $cm_dc_value)
let out_error_a = abs(v(outpa) - v(outna) - $out_dc_value)
let cm_error_b = abs((v(xb.lnap) + v(xb.lnan)) / 2 - $cm_dc_value)
let out_error_b = abs(v(outpb) - v(outnb) - $out_dc_value)
let cm_error_c = abs((v(xc.lnap) + v(xc.lnan)) / 2 - $cm_dc_value)
let out_error_c = abs(v(outpc) - v(outnc) - $out_dc_value)

* every case must end inside the bands
meas tran final_cm_a find cm_error_a at=4u
meas tran final_out_a find out_error_a at=4u
meas tran final_cm_b find cm_error_b at=4u
meas tran final_out_b find out_error_b at=4u
meas tran final_cm_c find cm_error_c at=4u
meas tran final_out_c find out_error_c at=4u
if (final_cm_a > 10m) | (final_cm_b > 10m) | (final_cm_c > 10m)
  echo "startup: LNA common mode not settled: $&final_cm_a V, $&final_cm_b V, $&final_cm_c V"
  quit 1
end
if (final_out_a > 2m) | (final_out_b > 2m) | (final_out_c > 2m)
  echo "startup: baseband output not settled: $&final_out_a V, $&final_out_b V, $&final_out_c V"
  quit 1
end

* last exit from each band after the later ramp or EN
* A case that never leaves a band has no crossing to measure, so its exit is taken as zero.
let cm_last_a = 0
let out_last_a = 0
let cm_last_b = 0
let out_last_b = 0
let cm_last_c = 0
let out_last_c = 0
let cm_out_a = (cm_error_a gt 10m) * time
let out_out_a = (out_error_a gt 2m) * time
let cm_out_b = (cm_error_b gt 10m) * time
let out_out_b = (out_error_b gt 2m) * time
let cm_out_c = (cm_error_c gt 10m) * time
let out_out_c = (out_error_c gt 2m) * time
meas tran cm_outside_a max cm_out_a
meas tran out_outside_a max out_out_a
meas tran cm_outside_b max cm_out_b
meas tran out_outside_b max out_out_b
meas tran cm_outside_c max cm_out_c
meas tran out_outside_c max out_out_c
if cm_outside_a > 0
  meas tran cm_last_a when cm_error_a=10m fall=last
end
if out_outside_a > 0
  meas tran out_last_a when out_error_a=2m fall=last
end
if cm_outside_b > 0
  meas tran cm_last_b when cm_error_b=10m fall=last
end
if out_outside_b > 0
  meas tran out_last_b when out_error_b=2m fall=last
end
if cm_outside_c > 0
  meas tran cm_last_c when cm_error_c=10m fall=last
end
if out_outside_c > 0
  meas tran out_last_c when out_error_c=2m fall=last
end
let settle_a = cm_last_a - 1u
if out_last_a - 1u > settle_a
  let settle_a = out_last_a - 1u
end
let settle_b = cm_last_b - 2u
if out_last_b - 2u > settle_b
  let settle_b = out_last_b - 2u
end
let settle_c = cm_last_c - 2u
if out_last_c - 2u > settle_c
  let settle_c = out_last_c - 2u
end

* a case already inside its bands when its ramp ends settles in zero time
if settle_a < 0
  let settle_a = 0
end
if settle_b < 0
  let settle_b = 0
end
if settle_c < 0
  let settle_c = 0
end
let settle_ns = settle_a * 1e9
if settle_b * 1e9 > settle_ns
  let settle_ns = settle_b * 1e9
end
if settle_c * 1e9 > settle_ns
  let settle_ns = settle_c * 1e9
end
let settle_early_ns = settle_a * 1e9
let settle_late_ns = settle_b * 1e9
let settle_enable_ns = settle_c * 1e9
echo "settle_ns = $&settle_ns"
echo "settle_early_ns = $&settle_early_ns"
echo "settle_late_ns = $&settle_late_ns"
echo "settle_enable_ns = $&settle_enable_ns"
.endc
.end
