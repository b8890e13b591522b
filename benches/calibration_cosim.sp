UWB receiver offset calibration search on transistors, logic co-simulated in Icarus
.include $ROOT/cells/uwb_rx.spice

* supply and bias reference
VDD vdd 0 {vdd}
.param ibias=50u
IBIAS vdd ibias {ibias}

* idle port
RSP inp 0 50
RSN inn 0 50

* bench clock at 10 MHz and reset, with 100 ps edges
VCLK clk 0 pulse(0 {vdd} 0 100p 100p 49.9n 100n)
VRST rst_n 0 pwl(0 0 875n 0 875.1n {vdd})

* The bench's own slicer, not the IP's: an ideal sign decision on OUTP-OUTN,
* with no offset.
aslicer [%vd(outp outn)] [slicer_d] slicer
.model slicer adc_bridge in_low=0 in_high=0

* calibration logic
aclock [clk rst_n] [clk_d rst_d] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2}
alogic [clk_d rst_d slicer_d] [trim4_d trim3_d trim2_d trim1_d trim0_d trim_half_d done_d] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/offset_cal_cosim.vvp"]
apins [trim4_d trim3_d trim2_d trim1_d trim0_d trim_half_d done_d]
+ [trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic trim_half_logic done] pins
.model pins dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* bench codes ahead of the search, to read this sample's LSB and half step
* Codes 0, 31 and 16 are held for 200 ns each, then code 16 with TRIM_HALF high.
VTRIM0 trim0_bench 0 pwl(0 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0)
VTRIM1 trim1_bench 0 pwl(0 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0)
VTRIM2 trim2_bench 0 pwl(0 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0)
VTRIM3 trim3_bench 0 pwl(0 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0)
VTRIM4 trim4_bench 0 pwl(0 0 200n 0 200.1n {vdd})
VTRIM_HALF trim_half_bench 0 pwl(0 0 600n 0 600.1n {vdd})

* hand the pins to the logic at 800 ns
VSELECT select 0 pwl(0 0 800n 0 800.1n 1)
BTRIM0 trim0_drive 0 v = v(select) * v(trim0_logic) + (1 - v(select)) * v(trim0_bench)
BTRIM1 trim1_drive 0 v = v(select) * v(trim1_logic) + (1 - v(select)) * v(trim1_bench)
BTRIM2 trim2_drive 0 v = v(select) * v(trim2_logic) + (1 - v(select)) * v(trim2_bench)
BTRIM3 trim3_drive 0 v = v(select) * v(trim3_logic) + (1 - v(select)) * v(trim3_bench)
BTRIM4 trim4_drive 0 v = v(select) * v(trim4_logic) + (1 - v(select)) * v(trim4_bench)
BTRIM_HALF trim_half_drive 0 v = v(select) * v(trim_half_logic) + (1 - v(select)) * v(trim_half_bench)

* drive each pin through 1 kOhm
RTRIM0 trim0_drive trim0 1k
RTRIM1 trim1_drive trim1 1k
RTRIM2 trim2_drive trim2 1k
RTRIM3 trim3_drive trim3 1k
RTRIM4 trim4_drive trim4 1k
RTRIM_HALF trim_half_drive trim_half 1k

* receive continuously
VEN en_drive 0 {vdd}
REN en_drive en 1k
RDONE done 0 1meg

X1 vdd 0 inp inn outp outn trim0 trim1 trim2 trim3 trim4 trim_half ibias en uwb_rx
COUTP outp 0 50f
COUTN outn 0 50f
.csparam logic_high = {vdd}

.control
* read the codes, then run the search
save v(outp) v(outn) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim_half) v(done)
tran 1n 3300n 0 1n
let good = 0
if length(v(outp)) > 100
  let good = 1
end
if good = 0
  echo "calibration_cosim: transient failed"
  quit 1
end
let vout = v(outp) - v(outn)

* LSB and half step of this sample
meas tran code0 find vout at=190n
meas tran code31 find vout at=390n
meas tran code16 find vout at=590n
meas tran code16_half find vout at=790n
let lsb = (code31 - code0) / 31
let half_step_ratio = (code16_half - code16) / lsb
let half_size = abs(half_step_ratio)
let bound = half_size
if 1 - half_size > bound
  let bound = 1 - half_size
end
let bound = bound * lsb

* result of the search
let high = logic_high / 2
meas tran done_level find v(done) at=3290n
meas tran half_level find v(trim_half) at=3290n
meas tran residual find vout at=3290n
meas tran bit0 find v(trim0) at=3290n
meas tran bit1 find v(trim1) at=3290n
meas tran bit2 find v(trim2) at=3290n
meas tran bit3 find v(trim3) at=3290n
meas tran bit4 find v(trim4) at=3290n
let code = (bit0 gt high) + 2 * (bit1 gt high) + 4 * (bit2 gt high) + 8 * (bit3 gt high) + 16 * (bit4 gt high)
meas tran done_at when v(done)=$&high rise=1
let search_ns = (done_at - 875n) * 1e9

* judge the residual; an end code passes only where the offset lies beyond the range
let miss = 0
if done_level < high
  echo "calibration_cosim: done not asserted"
  let miss = 1
end
if half_level > high
  echo "calibration_cosim: TRIM_HALF still asserted"
  let miss = 1
end
if abs(residual) > bound
  let beyond = 0
  if (code = 0) & (residual > 0)
    let beyond = 1
  end
  if (code = 31) & (residual < 0)
    let beyond = 1
  end
  if beyond = 0
    echo "calibration_cosim: residual beyond the bound"
    let miss = 1
  end
end

* report in mV
let lsb_mv = lsb * 1000
let residual_mv = residual * 1000
let bound_mv = bound * 1000
let untrimmed_mv = code16 * 1000
let margin_mv = bound_mv - abs(residual_mv)
echo "lsb_mv = $&lsb_mv"
echo "half_step_ratio = $&half_step_ratio"
echo "untrimmed_mv = $&untrimmed_mv"
echo "code = $&code"
echo "residual_mv = $&residual_mv"
echo "bound_mv = $&bound_mv"
echo "margin_mv = $&margin_mv"
echo "search_ns = $&search_ns"
echo "miss = $&miss"
.endc
.end
