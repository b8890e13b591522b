* UWB baseband amplifier

.subckt baseband_amp VDD VSS INP INN OUTP OUTN IBB

* tail mirror
xmn_dio IBB IBB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ; 10 uA from the bias block
xmn_tailp SP IBB VSS VSS sg13_lv_nmos w=20u l=2u ng=5 ; five units, about 50 uA a side
xmn_tailn SN IBB VSS VSS sg13_lv_nmos w=20u l=2u ng=5

* input pair
* The pair is kept to 12 um2 because 40 um2 against the 4.5 kOhm squarer load puts a pole near 100 MHz at SQ and REF.
xmn_inp OUTN INP SP VSS sg13_lv_nmos w=12u l=1u ng=2 ; near weak inversion, 1.1 mV sigma
xmn_inn OUTP INN SN VSS sg13_lv_nmos w=12u l=1u ng=2

* degeneration
xr_deg SP SN VSS rppd w=2u l=5u b=0 ; gain near 2.3, set mostly by the resistor ratio

* loads and low-pass
xr_loadp VDD OUTP VSS rppd w=2u l=40u b=0 ; about 4.9 kOhm, 0.27 V drop at typical
xr_loadn VDD OUTN VSS rppd w=2u l=40u b=0
xc_outp OUTP VSS cap_cmim w=4u l=4u ; output pole near 390 MHz, so the pole at SQ and REF sets most of the 200 MHz
xc_outn OUTN VSS cap_cmim w=4u l=4u

.ends baseband_amp
