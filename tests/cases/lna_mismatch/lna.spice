* Three-device LNA for the mismatch summary tests

.subckt lna VDD VSS INP INN OUTP OUTN
xmna OUTN INP VSS VSS sg13_lv_nmos w=30u l=0.13u ng=30 ; input device
xrload VDD OUTN VSS rppd w=1u l=7.6u ; load
xmpa OUTN INN TOP TOP sg13_lv_pmos w=32u l=0.13u ng=32
XMTA TOP CMG VDD VDD sg13_lv_pmos w=48u l=0.3u ng=16 ; upper case name
xcc CMG VSS cap_cmim w=26u l=26u
.ends lna

.subckt other VDD VSS A
xmother A A VSS VSS sg13_lv_nmos w=1u l=1u
.ends other
