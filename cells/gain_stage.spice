* UWB gain stage

.subckt gain_stage VDD VSS INP INN OUTP OUTN IBG VB

* tail mirrors
XMB BD IBG VSS VSS sg13_lv_nmos w=9.2u l=0.26u ng=4 ; 25 uA reference at typical, ratio 104 to XMT
XMBC IBG VB BD VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; holds XMB's drain near the tails' drain, so the ratio does not follow the process
XMT TAIL IBG VSS VSS sg13_lv_nmos w=960u l=0.26u ng=480 ; 2.6 mA, wide for a low saturation voltage
XMT2 TAIL2 IBG VSS VSS sg13_lv_nmos w=282u l=0.26u ng=141 ; 0.77 mA, same density as XMT

* gate bias replica, shared by both pairs
* The replica current comes straight from the PTAT core. A copy of IBG here moved VB by
* 16 mV sigma with its own mismatch, and with XMB's in the direction that took headroom.
XMR VB VB VREP VSS sg13_lv_nmos w=1.6u l=0.13u ng=2 ; pair current density at four units, twice the area for VB matching
XRT VREP VSS VSS rppd w=2u l=27u ; tail drains near 0.19 V when hot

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
XRP GP VB VSS rhigh w=0.5u l=3.7u ; 10 kOhm
XRN GN VB VSS rhigh w=0.5u l=3.7u

* first pair
XM1 MIDN GP TAIL VSS sg13_lv_nmos w=40u l=0.13u ng=5 ; narrow, since its gate loads the LNA more than its gm helps
XM2 MIDP GN TAIL VSS sg13_lv_nmos w=40u l=0.13u ng=5

* first pair neutralization
* Cross-coupled caps near the pair's Cgd cancel its Miller load on the LNA. Larger ones over-neutralize.
XCNP GP MIDP cap_cmim w=3.4u l=3.4u ; 18 fF, about the pair's Cgd
XCNN GN MIDN cap_cmim w=3.4u l=3.4u

* first pair loads
XRLN VDD MIDN VSS rppd w=4u l=5.4u ; 0.45 to 0.54 V drop at 1.08 V when hot
XRLP VDD MIDP VSS rppd w=4u l=5.4u

* second pair input coupling
XC2P G2P MIDP cap_cmim w=26u l=26u ; 1 pF against about 40 fF
XC2N G2N MIDN cap_cmim w=26u l=26u
XR2P G2P VB VSS rhigh w=0.5u l=3.7u ; 10 kOhm
XR2N G2N VB VSS rhigh w=0.5u l=3.7u

* second pair
XM3 OUTN G2P TAIL2 VSS sg13_lv_nmos w=12u l=0.13u ng=2 ; same current density as the first pair, so VB serves both
XM4 OUTP G2N TAIL2 VSS sg13_lv_nmos w=12u l=0.13u ng=2

* second pair neutralization
XCN2P G2P OUTP cap_cmim w=1.86u l=1.86u ; about 5 fF, scaled with the width
XCN2N G2N OUTN cap_cmim w=1.86u l=1.86u

* second pair loads
XRL2N VDD OUTN VSS rppd w=4u l=19.3u ; 6% more drop than the first pair, since the second pair has more margin
XRL2P VDD OUTP VSS rppd w=4u l=19.3u

.ends gain_stage
