* UWB gain stage

.subckt gain_stage VDD VSS INP INN OUTP OUTN IBG

* tail mirror
XMB IBG IBG VSS VSS sg13_lv_nmos w=2u l=0.26u ng=1 ; 20 uA reference, 2 um finger
XMT TAIL IBG VSS VSS sg13_lv_nmos w=380u l=0.26u ng=190 ; 3.4 mA, extra fingers make up for the low drain voltage

* pMOS copy of the reference
XMN1 PREF IBG VSS VSS sg13_lv_nmos w=2u l=0.26u ng=1
XMP1 PREF PREF VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2 ; weak inversion, low drop
XMP2 VB PREF VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2 ; wide, so VB can sit within 0.2 V of VDD

* gate bias replica
XMR VB VB VREP VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; pair current density at 20 uA
XRT VREP VSS VSS rppd w=1u l=38u ; holds the tail drain near 0.22 V

* input coupling, bottom plates on the driven side
XCP GP INP cap_cmim w=50u l=50u ; 3.75 pF against about 0.23 pF of gate and Miller load
XCN GN INN cap_cmim w=50u l=50u
XRP GP VB VSS rhigh w=0.5u l=3.7u ; 10 kOhm, 38 ns with the coupling cap so start-up settles early
XRN GN VB VSS rhigh w=0.5u l=3.7u

* differential pair
XM1 OUTN GP TAIL VSS sg13_lv_nmos w=40u l=0.13u ng=5 ; narrow, since its gate loads the LNA more than its gm helps
XM2 OUTP GN TAIL VSS sg13_lv_nmos w=40u l=0.13u ng=5

* neutralization
* Cross-coupled caps near the pair's Cgd cancel its Miller load on the LNA. Larger ones over-neutralize.
XCNP GP OUTP cap_cmim w=3.4u l=3.4u ; 18 fF, about the pair's Cgd
XCNN GN OUTN cap_cmim w=3.4u l=3.4u

* poly loads
XRLN VDD OUTN VSS rppd w=4u l=4.6u ; 0.54 V drop at 1.7 mA
XRLP VDD OUTP VSS rppd w=4u l=4.6u

.ends gain_stage
