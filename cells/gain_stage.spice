* UWB gain stage

.subckt gain_stage VDD VSS INP INN OUTP OUTN IBG VB RUN STBY HOLD HOLDB

* tail mirrors
XMB BD IBG VSS VSS sg13_lv_nmos w=9.2u l=0.26u ng=4 ; 25 uA reference at typical, ratio 104 to XMT
XMBC IBG VB BD VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; holds XMB's drain near the tails' drain, so the ratio does not follow the process
XMT TD TG VSS VSS sg13_lv_nmos w=960u l=0.26u ng=480 ; 2.6 mA, wide for a low saturation voltage
XMT2 TD2 TG VSS VSS sg13_lv_nmos w=282u l=0.26u ng=141 ; 0.77 mA, same density as XMT

* tail gate hold
* The tails' gate is cut from the reference while HOLD is high and floats on its own
* 3.8 pF. The charge that the tails' channels take when their drains collapse comes
* back when they return, so the gate ends where it started and the 8 ns reference
* diode only trims what leaked.
XSTG TG HOLDB IBG VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; small, for about 1 fC of injection on 3.8 pF

* tail switches
XST1 TAIL RUN TD VSS sg13_lv_nmos w=320u l=0.13u ng=32 ; about 3 ohm, 8 mV at 2.6 mA
XST2 TAIL2 RUN TD2 VSS sg13_lv_nmos w=96u l=0.13u ng=10 ; same density as XST1

* gate bias replica, shared by both pairs
* The replica current comes straight from the PTAT core. A copy of IBG here moved VB by
* 16 mV sigma with its own mismatch, and with XMB's in the direction that took headroom.
XMR VB VB VREP VSS sg13_lv_nmos w=1.6u l=0.13u ng=2 ; pair current density at four units, twice the area for VB matching
XSR VREP VDD VREPS VSS sg13_lv_nmos w=6u l=0.13u ng=1 ; copy of the tail switches at the replica's current, so the tails keep their drain voltage
XRT VREPS VSS VSS rppd w=2u l=27u ; tail drains near 0.19 V when hot
XCVB VB VSS cap_cmim w=37u l=37u ; 2 pF, takes the gates' last millivolts when their switches close

* load switches
* In standby both pairs' loads hang from VK, a replica of their drop, in place of
* VDD. No current flows in them then, so every output stays within tens of mV of
* its operating point, and the second pair's gates and the squarer gates coupled to
* them stay inside the rails.
XSL1 PT1 STBY VDD VDD sg13_lv_pmos w=600u l=0.13u ng=60 ; about 4 ohm, 11 mV at 2.6 mA when hot
XSK1 PT1 RUN VK VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; small, only PT1's own charge flows in it
XSL2 PT2 STBY VDD VDD sg13_lv_pmos w=200u l=0.13u ng=20 ; about 13 ohm, 10 mV at 0.77 mA when hot
XSK2 PT2 RUN VK VDD sg13_lv_pmos w=2u l=0.13u ng=1

* standby level of the outputs
* XRK at XMB's current drops about 80 mV more than the loads. PT1 and PT2 bring the
* charge of their swing to VK at every standby, which lifts VK by about 45 to 60 mV
* when EN toggles at 10 Mb/s, so the outputs rest slightly below their operating
* point. Resting above it costs more wake time than resting below.
XMK KD IBG VSS VSS sg13_lv_nmos w=9.2u l=0.26u ng=4 ; as XMB
XMKC VK VB KD VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; as XMBC, so the copy sees the tails' drain voltage
XRK VDD VK VSS rppd w=1u l=87.5u ; about 22 kOhm, set from the wake time at three corners
XCK VK VDD cap_cmim w=58u l=58u ; 5 pF, takes the charge of PT1 and PT2 with a 25 mV step

* plate parasitics
* The kit's MIM model leaves out the bottom plate's capacitance to the substrate.
* Each is the Metal5 plate's area at 7.136 aF/um2 and its perimeter at 27.5 aF/um.
XPCP INP VSS cparasitic c=7.68f
XPCN INN VSS cparasitic c=7.68f
XPNP MIDP VSS cparasitic c=0.46f
XPNN MIDN VSS cparasitic c=0.46f
XPC2P MIDP VSS cparasitic c=7.68f
XPC2N MIDN VSS cparasitic c=7.68f
XPN2P OUTP VSS cparasitic c=0.23f
XPN2N OUTN VSS cparasitic c=0.23f

* first pair input coupling, bottom plates on the driven side
XCP GP INP cap_cmim w=26u l=26u ; 1 pF against about 40 fF of neutralized gate load
XCN GN INN cap_cmim w=26u l=26u
XRP GP VB1 VSS rhigh w=0.5u l=3.7u ; 10 kOhm
XRN GN VB1 VSS rhigh w=0.5u l=3.7u

* first pair
XM1 MIDN GP TAIL VSS sg13_lv_nmos w=40u l=0.13u ng=5 ; narrow, since its gate loads the LNA more than its gm helps
XM2 MIDP GN TAIL VSS sg13_lv_nmos w=40u l=0.13u ng=5

* first pair neutralization
* Cross-coupled caps near the pair's Cgd cancel its Miller load on the LNA. Larger ones over-neutralize.
XCNP GP MIDP cap_cmim w=3.4u l=3.4u ; 18 fF, about the pair's Cgd
XCNN GN MIDN cap_cmim w=3.4u l=3.4u

* first pair loads
XRLN PT1 MIDN VSS rppd w=4u l=5.4u ; 0.45 to 0.54 V drop at 1.08 V when hot
XRLP PT1 MIDP VSS rppd w=4u l=5.4u

* second pair input coupling
XC2P G2P MIDP cap_cmim w=26u l=26u ; 1 pF against about 40 fF
XC2N G2N MIDN cap_cmim w=26u l=26u
XR2P G2P VB2 VSS rhigh w=0.5u l=3.7u ; 10 kOhm
XR2N G2N VB2 VSS rhigh w=0.5u l=3.7u

* second pair
XM3 OUTN G2P TAIL2 VSS sg13_lv_nmos w=12u l=0.13u ng=2 ; same current density as the first pair, so VB serves both
XM4 OUTP G2N TAIL2 VSS sg13_lv_nmos w=12u l=0.13u ng=2

* second pair neutralization
XCN2P G2P OUTP cap_cmim w=1.86u l=1.86u ; about 5 fF, scaled with the width
XCN2N G2N OUTN cap_cmim w=1.86u l=1.86u

* second pair loads
XRL2N PT2 OUTN VSS rppd w=4u l=19.3u ; 6% more drop than the first pair, since the second pair has more margin
XRL2P PT2 OUTP VSS rppd w=4u l=19.3u

* gate bias switches
* The coupled gates float while HOLD is high, so they keep their charge through
* standby and return with their couplers' driven side, so VB sets only the last
* millivolts.
XSB1 VB1 HOLD VB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; in series with 5 kOhm, so its size only sets its injection
XSB2 VB2 HOLD VB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; as XSB1

.ends gain_stage
