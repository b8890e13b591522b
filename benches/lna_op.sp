* LNA operating point and drain-source margins

* supplies
vvdd vdd 0 {vdd}
vlna vddlna 0 {vdd}

* bias block from the 50 uA reference, as in the chain
.param ibias=50u
ibias vdd ibias {ibias}
xbias vdd 0 ibias ibl ibg ibr ibs ibb ibd bias

* idle port, ground-referenced 50 ohm legs
rsp inp 0 50
rsn inn 0 50

* power-down controls held in the running state
vrun run 0 {vdd}
vstby stby 0 0
vhold hold 0 0
vholdb holdb 0 {vdd}

* LNA loaded by the gain stage and the squarer
xlna vddlna 0 inp inn outp outn outp outn cmfb cmfb ibl run stby hold holdb lna
xgain vdd 0 outp outn gainp gainn ibg ibr run stby hold holdb gain_stage
xsquarer vdd 0 gainp gainn sq ref ibs holdb squarer

* estimated wire loads
xwire_outp outp 0 cparasitic c=5f
xwire_outn outn 0 cparasitic c=5f
xwire_gainp gainp 0 cparasitic c=5f
xwire_gainn gainn 0 cparasitic c=5f
xwire_cmfb cmfb 0 cparasitic c=3f
xwire_ibl ibl 0 cparasitic c=20f

.control
op

* drain-source margin of every LNA device, |Vds| - |Vdsat| in mV
* The kit's PSP model names its saturation voltage vdss. The device names
* must follow cells/lna.spice, and scripts/lna_mismatch.py checks that they do.
let min_margin_mv = 1e6
foreach device xmna xmnb xmbin xmbmir xmbgp xmrn xmtail xmeas xmear
  let margin = (abs(@n.xlna.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xlna.{$device}.nsg13_lv_nmos[vdss])) * 1000
  echo "margin_{$device}_mv = $&margin"
  if margin < min_margin_mv
    let min_margin_mv = margin
  end
end
foreach device xmpa xmpb xmta xmtb xmbp xmbgn xmrp xmeml xmemr
  let margin = (abs(@n.xlna.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xlna.{$device}.nsg13_lv_pmos[vdss])) * 1000
  echo "margin_{$device}_mv = $&margin"
  if margin < min_margin_mv
    let min_margin_mv = margin
  end
end

* The power-down switches run in triode by design, so they print under their
* own name and stay out of the least margin.
foreach device xmswb xmswgnn xmswgp xmswon xmswen xswfa xswfb xmsgn xmsrn
  let margin = (abs(@n.xlna.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xlna.{$device}.nsg13_lv_nmos[vdss])) * 1000
  echo "triode_{$device}_mv = $&margin"
end
foreach device xmswt xmswgn xmswop xmswep xmsgp xmsrp
  let margin = (abs(@n.xlna.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xlna.{$device}.nsg13_lv_pmos[vdss])) * 1000
  echo "triode_{$device}_mv = $&margin"
end
echo "min_margin_mv = $&min_margin_mv"

* differential output offset and common mode
let offset_mv = (v(outp) - v(outn)) * 1000
let output_cm_v = (v(outp) + v(outn)) / 2
echo "offset_mv = $&offset_mv"
echo "output_cm_v = $&output_cm_v"
.endc

.end
