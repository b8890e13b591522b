* UWB baseband amplifier

.subckt baseband_amp VDD VSS INP INN OUTP OUTN IBB

* tail mirror
xmn_dio IBB IBB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ; PTAT unit from the bias block
xmn_tailp SP IBB VSS VSS sg13_lv_nmos w=20u l=2u ng=5 ; five units, about 65 uA a side at typical
xmn_tailn SN IBB VSS VSS sg13_lv_nmos w=20u l=2u ng=5

* input pair
xmn_inp OUTN INP SP VSS sg13_lv_nmos w=24u l=1u ng=4 ; 24 um2 for 0.8 mV sigma, still light on SQ and REF
xmn_inn OUTP INN SN VSS sg13_lv_nmos w=24u l=1u ng=4

* degeneration
* With a PTAT-over-rppd tail, gm times this resistor stays near one at every corner, so the gain does not follow the sheet resistance.
xr_deg SP SN VSS rppd w=2u l=19u b=0 ; about 2.5 kOhm, gain near 2

* loads and low-pass
xr_loadp VDD OUTP VSS rppd w=2u l=40u b=0 ; about 5.2 kOhm, 0.34 V drop at typical
xr_loadn VDD OUTN VSS rppd w=2u l=40u b=0
xc_outp OUTP VSS cap_cmim w=4u l=4u ; output pole near 390 MHz, so the pole at SQ and REF sets most of the 200 MHz
xc_outn OUTN VSS cap_cmim w=4u l=4u

.ends baseband_amp
