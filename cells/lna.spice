* UWB LNA

.subckt lna VDD VSS INP INN OUTP OUTN DRVP DRVN CMO CMG IBL RUN STBY HOLD HOLDB

* input coupling
xcinp INP COREP cap_cmim w=73u l=73u ; 8.0 pF, one cell at the kit's limit, keeps the port off the 0.2 V input nodes
xcinn INN COREN cap_cmim w=73u l=73u ; 8.0 pF

* source returns
xrsp COREP RSB VSS rppd w=2u l=4.7u ; 646 ohm, 0.22 V at 0.34 mA with the return switch, degenerates the core nMOS against mismatch
xrsn COREN RSB VSS rppd w=2u l=4.7u ; 646 ohm

* inverter A, gates from INP, drives OUTN, common gate for INN
xcgna COREP GNA cap_cmim w=26u l=26u ; 1 pF, large against the gate
xcgpa COREP GPA cap_cmim w=26u l=26u ; 1 pF
xrgna VGNS GNA VSS rhigh w=0.5u l=18u ; 50 kOhm, corner near 3 MHz
xrgpa VGPS GPA VSS rhigh w=0.5u l=18u ; 50 kOhm
xmna DRVN GNA COREN VSS sg13_lv_nmos w=30u l=0.13u ng=30 ; 0.34 mA, gm 4.1 mS, wide so that gm leans to the nMOS
* The core pMOS bodies sit on the pMOS replica's source, 20 to 40 mV below
* TOPA and TOPB, so that their well junction loads a quiet node rather than
* the input nodes.
xmpa DRVN GPA TOPA TOPREP sg13_lv_pmos w=24u l=0.13u ng=24 ; its gate sits across the port, so 24 um gains 0.2 dB of S11 on 32 um for 0.03 dB of NF
xcsa COREN TOPA cap_cmim w=37u l=37u ; 2 pF, pMOS source to INN at RF
xmta TOPA CMG VDDT VDD sg13_lv_pmos w=48u l=0.3u ng=16 ; saturated at a 0.3 V drop, low gm for noise

* inverter B, mirror image of A
xcgnb COREN GNB cap_cmim w=26u l=26u ; 1 pF
xcgpb COREN GPB cap_cmim w=26u l=26u ; 1 pF
xrgnb VGNS GNB VSS rhigh w=0.5u l=18u ; 50 kOhm
xrgpb VGPS GPB VSS rhigh w=0.5u l=18u ; 50 kOhm
xmnb DRVP GNB COREP VSS sg13_lv_nmos w=30u l=0.13u ng=30 ; matches xmna
xmpb DRVP GPB TOPB TOPREP sg13_lv_pmos w=24u l=0.13u ng=24 ; matches xmpa
xcsb COREP TOPB cap_cmim w=37u l=37u ; 2 pF
xmtb TOPB CMG VDDT VDD sg13_lv_pmos w=48u l=0.3u ng=16 ; matches xmta

* feedback resistors with DC blocking
* The hold switch sits between the capacitor and the core node, so both of its
* ends are at the core node's 0.22 V and it has its full gate drive even at 1.08 V.
xrfa OUTN FBA VSS rppd w=1u l=15.2u ; 4 kOhm, high for noise since the common-gate path carries most of the match
xcfa FXA FBA cap_cmim w=26u l=26u ; 1 pF, 50 ohm at 3.1 GHz against Rf, half the plate of 2 pF
xswfa FXA HOLDB COREP VSS sg13_lv_nmos w=4u l=0.13u ng=4 ; 100 ohm against 4 kOhm, little charge into the held plate
xrfb OUTP FBB VSS rppd w=1u l=15.2u ; 4 kOhm
xcfb FXB FBB cap_cmim w=26u l=26u ; 1 pF
xswfb FXB HOLDB COREN VSS sg13_lv_nmos w=4u l=0.13u ng=4 ; matches xswfa

* common-mode sensing
xrsensep OUTP CMS VSS rppd w=1u l=7.6u ; 2 kOhm, also the only differential DC path
xrsensen OUTN CMS VSS rppd w=1u l=7.6u ; 2 kOhm

* bias input and mirrors
xmbin IBL IBL VSS VSS sg13_lv_nmos w=32u l=2u ng=8 ; diode for the constant-gm feed, 23 uA at typical, wide for a low saturation voltage
xmbmir PBIAS IBL VSS VSS sg13_lv_nmos w=16u l=2u ng=4 ; half the reference, 12 uA at its higher drain
xmbp PBIAS PBIAS VDD VDD sg13_lv_pmos w=20u l=2u ng=4 ; pMOS mirror diode
xmbgn VGN PBIAS VDD VDD sg13_lv_pmos w=30u l=2u ng=6 ; 18 uA into the nMOS replica
xmbgp VGP IBL VSS VSS sg13_lv_nmos w=32u l=2u ng=8 ; 20 uA, still saturated with VGP at 0.16 V at ss and 0 C

* nMOS gate replica
xmrn VGN VGN RSREP VSS sg13_lv_nmos w=1.11u l=0.13u ; 1/27 of xmna at 1/18 of its current, sets 0.32 mA in the core
xrsrep RSREP VSS VSS rppd w=0.5u l=19.8u ; 10.3 kOhm, stands in for Rs

* pMOS gate replica, top drop stands in as a resistor
xrtrep VDD TOPREP VSS rppd w=0.5u l=29u ; 16 kOhm, 0.34 V, leaves the top source near 0.3 V
xmrp VGP VGP TOPREP TOPREP sg13_lv_pmos w=1.8u l=0.13u ; scaled with xmpa, keeps VGP clear of the sink at ss

* common-mode reference
xrrefa VDD VREF VSS rhigh w=0.5u l=44u ; 0.45 VDD splits the headroom between the core nMOS and pMOS at every corner
xrrefb VREF VSS VSS rhigh w=0.5u l=36u ; 220 kOhm in all, 5 uA
xcrefa VDD VREF cap_cmim w=24.7u l=24.7u ; 0.9 pF, with xcrefb holds VREF against the amplifier's gate charge on wake
xcrefb VREF VSS cap_cmim w=27.3u l=27.3u ; 1.1 pF, split as the divider so VREF still tracks VDD

* error amplifier
xmtail TAIL IBL VSS VSS sg13_lv_nmos w=16u l=2u ng=4 ; 10 uA tail, which stays on in standby and counts against its budget
xmeas EAM CMSG TAIL VSS sg13_lv_nmos w=80u l=0.5u ng=16 ; weak inversion, keeps the tail saturated at ss and 0 C
xmear EAO VREF TAIL VSS sg13_lv_nmos w=80u l=0.5u ng=16 ; matches xmeas
xmeml EAM EAM VDD VDD sg13_lv_pmos w=4u l=0.5u ; mirror load
xmemr EAO EAM VDD VDD sg13_lv_pmos w=4u l=0.5u ; matches xmeml

* loop compensation
xcc CCZ VDD cap_cmim w=52u l=52u ; 4 pF, dominant pole of the common-mode loop, its zero low enough for the held VREF
xrz CMO CCZ VSS rppd w=1u l=3.8u ; 1 kOhm, zero below the crossover for phase lead

* power-down
* Standby cuts the core at both ends, so its nodes float on their capacitors
* and come back with the core current. The gate resistors, the feedback
* capacitors and the error amplifier's output are let go while HOLD is high,
* because the core nodes move in standby and would otherwise bleed the
* coupling and compensation charge.
xmswt VDDT STBY VDD VDD sg13_lv_pmos w=160u l=0.13u ng=32 ; top sources, under 10 mV
xmswb RSB RUN VSS VSS sg13_lv_nmos w=80u l=0.13u ng=16 ; source returns, shared so the differential current cancels in it
xmswgn VGNS HOLD VGN VDD sg13_lv_pmos w=1u l=0.13u ; no DC current, only kept small for its charge
xmswgnn VGNS HOLDB VGN VSS sg13_lv_nmos w=1u l=0.13u ; VGN sits mid-rail, so a pair
xmswgp VGPS HOLDB VGP VSS sg13_lv_nmos w=1u l=0.13u
xmswon CMO HOLDB EAO VSS sg13_lv_nmos w=1u l=0.13u ; the compensation capacitor holds the top gates
xmswop CMO HOLD EAO VDD sg13_lv_pmos w=1u l=0.13u
* The amplifier output waits on its mirror node, so it comes back near its
* running level rather than from a rail.
xmswen EAM HOLD EAO VSS sg13_lv_nmos w=1u l=0.13u
xmswep EAM HOLDB EAO VDD sg13_lv_pmos w=1u l=0.13u

* sensing gate held on VREF
* The error amplifier keeps its tail in standby and sees VREF on both gates,
* so its common source stays put and draws no charge from VREF on wake.
xmsgn CMSG HOLDB CMS VSS sg13_lv_nmos w=8u l=0.13u ng=8 ; in the loop, so its pole with the amplifier's gate stays near 1 GHz
xmsgp CMSG HOLD CMS VDD sg13_lv_pmos w=8u l=0.13u ng=8 ; CMS sits near mid-rail, so a pair
xmsrn CMSG HOLD VREF VSS sg13_lv_nmos w=8u l=0.13u ng=8 ; as xmsgn, so both sides inject alike
xmsrp CMSG HOLDB VREF VDD sg13_lv_pmos w=8u l=0.13u ng=8 ; as xmsgp

.ends lna
