UWB receiver baseband offset, DC sweep of every trim code
.include $ROOT/cells/uwb_rx.spice

* supply and bias reference
VDD vdd 0 {vdd}
.param ibias=50u
IBIAS vdd ibias {ibias}

* idle port
RSP inp 0 50
RSN inn 0 50

* decode the swept code onto the trim pins
* VCODE carries the code plus a quarter, so that floor() never sits on an edge.
VCODE code 0 16.25
BTRIM0 trim0_drive 0 v = {vdd} * (floor(v(code)) - 2 * floor(v(code) / 2))
BTRIM1 trim1_drive 0 v = {vdd} * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
BTRIM2 trim2_drive 0 v = {vdd} * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
BTRIM3 trim3_drive 0 v = {vdd} * (floor(v(code) / 8) - 2 * floor(v(code) / 16))
BTRIM4 trim4_drive 0 v = {vdd} * floor(v(code) / 16)
VTRIM_HALF trim_half_drive 0 0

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

X1 vdd 0 inp inn outp outn trim0 trim1 trim2 trim3 trim4 trim_half ibias en uwb_rx
COUTP outp 0 50f
COUTN outn 0 50f
.csparam trim_high = {vdd}

.control
* take the trim high level from the supply
set high = "$&trim_high"

* sweep every code at DC with TRIM_HALF low
* One DC sweep starts each point from the last, where a fresh op of the chain needs gmin stepping.
* Each code step jumps the trim pins, and with the default 50 iterations a point
* fell back to gmin and source stepping, five times slower for the same figures.
* Gmin stepping never finds this chain's operating point, so it is skipped and
* source stepping starts at once, which takes a third of the time.
* With the default gmin of 1e-12 S one mismatch sample missed its first point
* that way; at 1e-11 S it converges and moves the offset by about 1 uV.
option itl2=400 gminsteps=0 gmin=1e-11
dc VCODE 0.25 31.25 1
let good = 0
if length(v(outp)) = 32
  let good = 1
end
if good = 0
  echo "offset: DC sweep of the codes failed"
  quit 1
end
let vout = v(outp) - v(outn)

* pick the code with the smallest magnitude
let best = 0
let index = 1
while index < 32
  if abs(vout[index]) < abs(vout[best])
    let best = index
  end
  let index = index + 1
end

* raise TRIM_HALF at the best code
set sweep = $curplot
let best_level = best + 0.25
alter VCODE dc = $&best_level
alter VTRIM_HALF dc = $high
op
let good = 0
if length(v(outp)) > 0
  let good = 1
end
if good = 0
  echo "offset: operating point failed with TRIM_HALF high"
  quit 1
end
let diff = v(outp) - v(outn)
set half_text = "$&diff"
destroy $curplot
setplot $sweep

* report in mV, with signs kept
let untrimmed_mv = vout[16] * 1000
let trimmed_mv = vout[best] * 1000
let best_code = best
let lsb_mv = (vout[31] - vout[0]) / 31 * 1000
let half_step_mv = ($half_text - vout[best]) * 1000
echo "untrimmed_mv = $&untrimmed_mv"
echo "trimmed_mv = $&trimmed_mv"
echo "best_code = $&best_code"
echo "lsb_mv = $&lsb_mv"
echo "half_step_mv = $&half_step_mv"
let half_step_ratio = half_step_mv / lsb_mv
echo "half_step_ratio = $&half_step_ratio"
.endc
.end
