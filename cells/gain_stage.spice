* UWB gain stage

.subckt gain_stage VDD VSS INP INN OUTP OUTN IBG

* tail mirrors
XMB IBG IBG VSS VSS sg13_lv_nmos w=4u l=0.26u ng=2 ; 25 uA reference at typical
XMT TAIL IBG VSS VSS sg13_lv_nmos w=640u l=0.26u ng=320 ; 3.4 mA, wide for a low saturation voltage
XMT2 TAIL2 IBG VSS VSS sg13_lv_nmos w=188u l=0.26u ng=94 ; 1 mA, same density as XMT

* pMOS copy of the reference
XMN1 PREF IBG VSS VSS sg13_lv_nmos w=4u l=0.26u ng=2
XMP1 PREF PREF VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2 ; weak inversion, low drop
XMP2 VB PREF VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2 ; wide, so VB can sit within 0.2 V of VDD

* gate bias replica, shared by both pairs
XMR VB VB VREP VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; pair current density
XRT VREP VSS VSS rppd w=1u l=38u ; holds the tail drains near 0.25 V

* first pair input coupling, bottom plates on the driven side
XCP GP INP cap_cmim w=50u l=50u ; 3.75 pF against about 0.23 pF of gate and Miller load
XCN GN INN cap_cmim w=50u l=50u
XRP GP VB VSS rhigh w=0.5u l=3.7u ; 10 kOhm, 38 ns with the coupling cap so start-up settles early
XRN GN VB VSS rhigh w=0.5u l=3.7u

* first pair
XM1 MIDN GP TAIL VSS sg13_lv_nmos w=40u l=0.13u ng=5 ; narrow, since its gate loads the LNA more than its gm helps
XM2 MIDP GN TAIL VSS sg13_lv_nmos w=40u l=0.13u ng=5

* first pair neutralization
* Cross-coupled caps near the pair's Cgd cancel its Miller load on the LNA. Larger ones over-neutralize.
XCNP GP MIDP cap_cmim w=3.4u l=3.4u ; 18 fF, about the pair's Cgd
XCNN GN MIDN cap_cmim w=3.4u l=3.4u

* first pair loads
XRLN VDD MIDN VSS rppd w=4u l=5.4u ; 0.62 V drop at typical, below 0.6 V at 1.08 V when hot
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
XRL2N VDD OUTN VSS rppd w=4u l=18.3u ; same drop as the first pair
XRL2P VDD OUTP VSS rppd w=4u l=18.3u

.ends gain_stage
