* LNA differential loop stability
.include $ROOT/cells/lna_wells.spice

* supplies
vvdd vdd 0 {vdd}

* bias block from the 50 uA reference, as in the chain
.param ibias=50u
ibias vdd ibias {ibias}
xbias vdd 0 ibias ibl ibg ibr ibs ibb ibd bias

* port states, terminated first
rtermp inp 0 50
rtermn inn 0 50
rshort inp inn 1e12

* balanced probe between the inverter drains and the output nodes
vprobep outp drvp dc 0 ac 1
vproben outn drvn dc 0 ac 1 180
iprobep 0 drvp dc 0 ac 0
iproben 0 drvn dc 0 ac 0 180

* power-down controls held in the running state
vrun run 0 {vdd}
vstby stby 0 0
vhold hold 0 0
vholdb holdb 0 {vdd}

* LNA loaded by the gain stage and the squarer
xlna vdd 0 inp inn outp outn drvp drvn cmfb cmfb ibl run stby hold holdb lna
xgain vdd 0 outp outn gainp gainn ibg ibr run stby hold holdb gain_stage
xsquarer vdd 0 gainp gainn sq ref ibs holdb squarer

* LNA well junctions, which the extraction leaves out
xwells xlna.toprep 0 lna_wells

* estimated wire loads
xwire_outp outp 0 cparasitic c=5f
xwire_outn outn 0 cparasitic c=5f
xwire_gainp gainp 0 cparasitic c=5f
xwire_gainn gainn 0 cparasitic c=5f
xwire_cmfb cmfb 0 cparasitic c=3f
xwire_ibl ibl 0 cparasitic c=20f

.control
let pm_worst = 180
let floor_worst = 1e3
let crossings = 0
let peak_worst_db = -1e3
let peak_worst_hz = 0
let state = 0
while state < 3
  * set the port state
  if state = 0
    echo "port terminated"
    set state_name = terminated
  end
  if state = 1
    echo "port open"
    set state_name = open
    alter rtermp = 1e12
    alter rtermn = 1e12
  end
  if state = 2
    echo "port shorted"
    set state_name = shorted
    alter rshort = 1m
  end

  * inject a voltage
  alter vprobep acmag=1
  alter vproben acmag=1
  alter iprobep acmag=0
  alter iproben acmag=0
  ac dec 40 1meg 100g
  set vplot = $curplot
  let tv = -(v(drvp)-v(drvn))/(v(outp)-v(outn))

  * inject a current
  alter vprobep acmag=0
  alter vproben acmag=0
  alter iprobep acmag=1
  alter iproben acmag=1
  ac dec 40 1meg 100g
  let iy = -(i(vprobep)-i(vproben))/2
  let ti = (1-iy)/iy

  * combine both injections into the loop gain
  * The result is exact whatever the impedances on either side of the break.
  let t = ({$vplot}.tv*ti-1)/({$vplot}.tv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)

  * check the loop gain at 100 MHz
  * The coupling capacitors open the loop at DC, so the floor is taken at
  * 100 MHz, above their corners and below the band.
  let freq = real(frequency)
  let k = 0
  while freq[k] < 1e8
    let k = k + 1
  end
  let t100m = tdb[k]
  echo "state $&state loop gain at 100 MHz $&t100m dB"
  if t100m < floor_worst
    let floor_worst = t100m
  end

  * find the peak loop gain
  let n = length(tdb)
  let peak = 0
  let k = 1
  while k < n
    if tdb[k] > tdb[peak]
      let peak = k
    end
    let k = k + 1
  end
  let peak_db = tdb[peak]
  let peak_hz = freq[peak]
  echo "peak_loop_gain_db_$state_name = $&peak_db"
  echo "peak_loop_gain_hz_$state_name = $&peak_hz"
  if peak_db > peak_worst_db
    let peak_worst_db = peak_db
    let peak_worst_hz = peak_hz
  end

  * take the phase margin at every unity crossing
  let state_crossings = 0
  let k = 1
  while k < n
    if tdb[k-1]*tdb[k] <= 0
      let crossings = crossings + 1
      let state_crossings = state_crossings + 1
      let fraction = tdb[k-1]/(tdb[k-1]-tdb[k])
      let phase = tph[k-1]+fraction*(tph[k]-tph[k-1])
      let phase = phase-360*floor((phase+180)/360)
      let margin = 180-abs(phase)
      let fcross = freq[k]
      echo "state $&state unity gain near $&fcross Hz, margin $&margin deg"
      if margin < pm_worst
        let pm_worst = margin
      end
    end
    let k = k + 1
  end
  if state_crossings = 0
    echo "port $state_name: the loop gain never reaches unity"
  end
  let state = state + 1
end

* highest peak over the port states
echo "peak_loop_gain_db = $&peak_worst_db"
echo "peak_loop_gain_hz = $&peak_worst_hz"
echo "unity_crossings = $&crossings"

* print nothing when the probe sees no loop, so the run is void
echo "loop_gain_100m_db = $&floor_worst"
if floor_worst < -20
  echo "loop gain below -20 dB at 100 MHz: the probe is not in the loop"
else
  * A loop that never reaches unity has no margin to measure, and 180 stands for that.
  if crossings = 0
    echo "no unity crossing in any port state: the loop gain peaks at $&peak_worst_db dB near $&peak_worst_hz Hz, so pm_deg = 180 means no crossing, not a measured margin"
  end
  echo "pm_deg = $&pm_worst"
end
.endc

.end
