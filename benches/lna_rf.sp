* LNA input match and noise figure
* The bias block and the gain stage and squarer loads come from their schematics where a configuration does not list them.
.include $ROOT/cells/gain_stage.spice
.include $ROOT/cells/squarer.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/lna_wells.spice

* supplies
vvdd vdd 0 {vdd}
vlna vddlna 0 {vdd}

* bias block from the 50 uA reference, as in the chain
.param ibias=50u
ibias vdd ibias {ibias}
xbias vdd 0 ibias ibl ibg ibr ibs ibb ibd bias

* port from ground-referenced 50 ohm legs held at 290 K
* This ngspice takes a resistor's noise temperature as its temp plus 27 C at
* every corner, so temp=-10.15 gives 290 K and temp=16.85 would give 317 K.
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp inp 50 temp=-10.15
rsn sn inn 50 temp=-10.15

* power-down controls held in the running state
vrun run 0 {vdd}
vstby stby 0 0
vhold hold 0 0
vholdb holdb 0 {vdd}

* LNA loaded by the gain stage and the squarer
xlna vddlna 0 inp inn outp outn outp outn cmfb cmfb ibl run stby hold holdb lna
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

* KLU gives wrong .noise results, so the sparse solver is named here.
.options sparse

.control
* operating point
op
let lna_idd_ma = -i(vlna)*1e3
let lna_vin_v = (v(xlna.corep)+v(xlna.coren))/2
let lna_vcm_v = (v(outp)+v(outn))/2
echo "lna_idd_ma = $&lna_idd_ma"
echo "lna_vin_v = $&lna_vin_v"
echo "lna_vcm_v = $&lna_vcm_v"

* match and gain over the band, 50 MHz steps
ac lin 39 3.1g 5g
set acplot = $curplot
let vport = v(inp)-v(inn)
let s11_db = db(2*vport-1)
let s11_max_db = vecmax(s11_db)
let gain_db = db((v(outp)-v(outn))/vport)
let lna_gain_4g_db = gain_db[18]
let lna_gain_5g_db = gain_db[38]
let emf_gain_sq = mag(v(outp)-v(outn))^2
echo "s11_max_db = $&s11_max_db"
echo "lna_gain_4g_db = $&lna_gain_4g_db"
echo "lna_gain_5g_db = $&lna_gain_5g_db"

* keep the curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata lna_rf_ac.data s11_db gain_db

* noise over the same points, referred to the 100 ohm source at 290 K
noise v(outp,outn) vsp lin 39 3.1g 5g
setplot noise1
let source_sq = 4*1.380649e-23*290*100*{$acplot}.emf_gain_sq
let nf_db = db(onoise_spectrum/sqrt(source_sq))
let nf_max_db = vecmax(nf_db)
let nf_4g_db = nf_db[18]
echo "nf_max_db = $&nf_max_db"
echo "nf_4g_db = $&nf_4g_db"
wrdata lna_rf_noise.data nf_db
.endc

.end
