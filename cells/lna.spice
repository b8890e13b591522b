* UWB LNA

.subckt lna VDD VSS INP INN OUTP OUTN DRVP DRVN CMO CMG IBL

* input coupling, two cells a side because one MIM cell stops at 8 pF
xcinp1 INP COREP cap_cmim w=57u l=57u ; 4.9 pF, keeps the port off the 0.21 V input nodes
xcinp2 INP COREP cap_cmim w=57u l=57u ; 4.9 pF, 9.7 pF a side in all
xcinn1 INN COREN cap_cmim w=57u l=57u ; 4.9 pF
xcinn2 INN COREN cap_cmim w=57u l=57u ; 4.9 pF

* source returns
xrsp COREP VSS VSS rppd w=2u l=4.8u ; 660 ohm, 0.21 V at 0.32 mA, degenerates the core nMOS against mismatch
xrsn COREN VSS VSS rppd w=2u l=4.8u ; 660 ohm

* inverter A, gates from INP, drives OUTN, common gate for INN
xcgna COREP GNA cap_cmim w=26u l=26u ; 1 pF, large against the gate
xcgpa COREP GPA cap_cmim w=26u l=26u ; 1 pF
xrgna VGN GNA VSS rhigh w=0.5u l=18u ; 50 kOhm, corner near 3 MHz
xrgpa VGP GPA VSS rhigh w=0.5u l=18u ; 50 kOhm
xmna DRVN GNA COREN VSS sg13_lv_nmos w=30u l=0.13u ng=30 ; 0.32 mA, gm 3.9 mS, wide so that gm leans to the nMOS
xmpa DRVN GPA TOPA TOPA sg13_lv_pmos w=32u l=0.13u ng=32 ; narrower than its noise optimum to lighten the output
xcsa COREN TOPA cap_cmim w=37u l=37u ; 2 pF, pMOS source to INN at RF
xmta TOPA CMG VDD VDD sg13_lv_pmos w=48u l=0.3u ng=16 ; saturated at a 0.3 V drop, low gm for noise

* inverter B, mirror image of A
xcgnb COREN GNB cap_cmim w=26u l=26u ; 1 pF
xcgpb COREN GPB cap_cmim w=26u l=26u ; 1 pF
xrgnb VGN GNB VSS rhigh w=0.5u l=18u ; 50 kOhm
xrgpb VGP GPB VSS rhigh w=0.5u l=18u ; 50 kOhm
xmnb DRVP GNB COREP VSS sg13_lv_nmos w=30u l=0.13u ng=30 ; matches xmna
xmpb DRVP GPB TOPB TOPB sg13_lv_pmos w=32u l=0.13u ng=32 ; matches xmpa
xcsb COREP TOPB cap_cmim w=37u l=37u ; 2 pF
xmtb TOPB CMG VDD VDD sg13_lv_pmos w=48u l=0.3u ng=16 ; matches xmta

* feedback resistors with DC blocking
xrfa OUTN FBA VSS rppd w=1u l=15.2u ; 4 kOhm, high for noise since the common-gate path carries most of the match
xcfa COREP FBA cap_cmim w=37u l=37u ; 2 pF
xrfb OUTP FBB VSS rppd w=1u l=15.2u ; 4 kOhm
xcfb COREN FBB cap_cmim w=37u l=37u ; 2 pF

* common-mode sensing
xrsensep OUTP CMS VSS rppd w=1u l=7.6u ; 2 kOhm, also the only differential DC path
xrsensen OUTN CMS VSS rppd w=1u l=7.6u ; 2 kOhm

* bias input and mirrors
xmbin IBL IBL VSS VSS sg13_lv_nmos w=32u l=2u ng=8 ; 20 uA reference diode, wide for a low saturation voltage
xmbmir PBIAS IBL VSS VSS sg13_lv_nmos w=16u l=2u ng=4 ; half the reference, 12 uA at its higher drain
xmbp PBIAS PBIAS VDD VDD sg13_lv_pmos w=20u l=2u ng=4 ; pMOS mirror diode
xmbgn VGN PBIAS VDD VDD sg13_lv_pmos w=30u l=2u ng=6 ; 18 uA into the nMOS replica
xmbref VREF PBIAS VDD VDD sg13_lv_pmos w=20u l=2u ng=4 ; 12 uA into the reference resistor
xmbgp VGP IBL VSS VSS sg13_lv_nmos w=32u l=2u ng=8 ; 20 uA, still saturated with VGP at 0.16 V at ss and 0 C

* nMOS gate replica
xmrn VGN VGN RSREP VSS sg13_lv_nmos w=1.11u l=0.13u ; 1/27 of xmna at 1/18 of its current, sets 0.32 mA in the core
xrsrep RSREP VSS VSS rppd w=0.5u l=19.8u ; 10.3 kOhm, stands in for Rs

* pMOS gate replica, top drop stands in as a resistor
xrtrep VDD TOPREP VSS rppd w=0.5u l=29u ; 16 kOhm, 0.32 V, leaves the top source near 0.3 V
xmrp VGP VGP TOPREP TOPREP sg13_lv_pmos w=2.4u l=0.13u ; denser than xmpa, keeps VGP clear of the sink at ss

* common-mode reference
xrref VREF VSS VSS rppd w=0.5u l=82u ; 42 kOhm, 0.5 V

* error amplifier
xmtail TAIL IBL VSS VSS sg13_lv_nmos w=32u l=2u ng=8 ; 20 uA tail
xmeas EAM CMS TAIL VSS sg13_lv_nmos w=80u l=0.5u ng=16 ; weak inversion, keeps the tail saturated at ss and 0 C
xmear CMO VREF TAIL VSS sg13_lv_nmos w=80u l=0.5u ng=16 ; matches xmeas
xmeml EAM EAM VDD VDD sg13_lv_pmos w=4u l=0.5u ; mirror load
xmemr CMO EAM VDD VDD sg13_lv_pmos w=4u l=0.5u ; matches xmeml

* loop compensation
xcc CCZ VDD cap_cmim w=41u l=41u ; 2.5 pF, dominant pole of the common-mode loop
xrz CMO CCZ VSS rppd w=1u l=3.8u ; 1 kOhm, zero below the crossover for phase lead

.ends lna
