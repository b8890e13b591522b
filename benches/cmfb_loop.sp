* LNA common-mode loop stability
.include $ROOT/cells/lna_wells.spice

* supplies
vvdd vdd 0 {vdd}

* bias block from the 50 uA reference, as in the chain
.param ibias=50u
ibias vdd ibias {ibias}
xbias vdd 0 ibias ibl ibg ibr ibs ibb ibd bias

* port states, terminated to ground first
rtermp inp 0 50
rtermn inn 0 50
racross inp inn 1e12

* probe between the error amplifier output and the top gates
vprobe cmg cmo dc 0 ac 1
iprobe 0 cmo dc 0 ac 0

* power-down controls held in the running state
vrun run 0 {vdd}
vstby stby 0 0
vhold hold 0 0
vholdb holdb 0 {vdd}

* LNA loaded by the gain stage and the squarer
xlna vdd 0 inp inn outp outn outp outn cmo cmg ibl run stby hold holdb lna
xgain vdd 0 outp outn gainp gainn ibg ibr run stby hold holdb gain_stage
xsquarer vdd 0 gainp gainn sq ref ibs holdb squarer

* LNA well junctions, which the extraction leaves out
xwells xlna.toprep 0 lna_wells

* estimated wire loads
xwire_outp outp 0 cparasitic c=5f
xwire_outn outn 0 cparasitic c=5f
xwire_gainp gainp 0 cparasitic c=5f
xwire_gainn gainn 0 cparasitic c=5f
xwire_cmo cmo 0 cparasitic c=3f
xwire_ibl ibl 0 cparasitic c=20f

.control
let pm_worst = 180
let dc_worst = 1e3
let state = 0
while state < 3
  * set the port state
  if state = 0
    echo "port terminated to ground"
  end
  if state = 1
    echo "port floating, 100 ohm across"
    alter rtermp = 1e12
    alter rtermn = 1e12
    alter racross = 100
  end
  if state = 2
    echo "port floating, shorted"
    alter racross = 1m
  end

  * inject a voltage
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 20 1 100g
  set vplot = $curplot
  let tv = -v(cmo)/v(cmg)

  * inject a current
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 1 100g
  let iy = -i(vprobe)
  let ti = (1-iy)/iy

  * combine both injections into the loop gain
  * The result is exact whatever the impedances on either side of the break.
  let t = ({$vplot}.tv*ti-1)/({$vplot}.tv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let freq = real(frequency)

  * keep the lowest DC loop gain
  let tdc = tdb[0]
  echo "state $&state DC loop gain $&tdc dB"
  if tdc < dc_worst
    let dc_worst = tdc
  end

  * take the phase margin at every unity crossing
  let n = length(tdb)
  let k = 1
  while k < n
    if tdb[k-1]*tdb[k] <= 0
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
  let state = state + 1
end

* print nothing when the loop has too little gain, so the run is void
echo "dc_gain_db = $&dc_worst"
if dc_worst < 20
  echo "DC loop gain below 20 dB: the loop does not regulate"
else
  echo "pm_deg = $&pm_worst"
end
.endc

.end
