UWB receiver baseband settling after a trim code step
.include $ROOT/cells/uwb_rx.spice

* supply and bias reference
VDD vdd 0 {vdd}
.param ibias=50u
IBIAS vdd ibias {ibias}

* idle port
RSP inp 0 50
RSN inn 0 50

* trim sequence with 100 ps edges, TRIM_HALF high as in the search
* Codes: 15 until 100 ns, 16 (every bit toggles) until 600 ns, 0 until 1100 ns,
* 31 until 1600 ns, then TRIM_HALF falls at code 31.
.param edge = 100p
VTRIM0 trim0_drive 0 pwl(0 {vdd} 100n {vdd} {100n + edge} 0 1100n 0 {1100n + edge} {vdd})
VTRIM1 trim1_drive 0 pwl(0 {vdd} 100n {vdd} {100n + edge} 0 1100n 0 {1100n + edge} {vdd})
VTRIM2 trim2_drive 0 pwl(0 {vdd} 100n {vdd} {100n + edge} 0 1100n 0 {1100n + edge} {vdd})
VTRIM3 trim3_drive 0 pwl(0 {vdd} 100n {vdd} {100n + edge} 0 1100n 0 {1100n + edge} {vdd})
VTRIM4 trim4_drive 0 pwl(0 0 100n 0 {100n + edge} {vdd} 600n {vdd} {600n + edge} 0 1100n 0 {1100n + edge} {vdd})
VTRIM_HALF trim_half_drive 0 pwl(0 {vdd} 1600n {vdd} {1600n + edge} 0)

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

.control
* run the sequence
save v(outp) v(outn)
tran 0.5n 2100n 0 0.5n
let good = 0
if length(v(outp)) > 100
  let good = 1
end
if good = 0
  echo "trim_settle: transient failed"
  quit 1
end
let vout = v(outp) - v(outn)

* settle time of each step, into 0.1 mV of the value 490 ns later
* The band is 2% of an LSB, so a settling error moves no decision of the search by more than that.
let band = 0.1m
let worst = 0
let start_list = vector(4) * 500n + 100n
let index = 0
while index < 4
  let start = start_list[index]
  let stop = start + 490n
  meas tran final find vout at=$&stop
  let outside = (abs(vout - final) gt band) * (time gt start) * (time lt stop)
  let settle = vecmax(time * outside) - start
  if settle < 0
    let settle = 0
  end
  let settle_ns = settle * 1e9
  let final_mv = final * 1000
  echo "step $&index: final $&final_mv mV, settled after $&settle_ns ns"
  if settle > worst
    let worst = settle
  end
  let index = index + 1
end

* full-scale step and release of the half step, for a check of the deck
meas tran code0 find vout at=1090n
meas tran code31 find vout at=1590n
meas tran released find vout at=2090n
let lsb_mv = (code31 - code0) / 31 * 1000
let half_step_ratio = (code31 - released) / (code31 - code0) * 31
echo "lsb_mv = $&lsb_mv"
echo "half_step_ratio = $&half_step_ratio"
let settle_ns = worst * 1e9
echo "settle_ns = $&settle_ns"
.endc
.end
