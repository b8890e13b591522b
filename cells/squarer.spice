* UWB squarer

.subckt squarer VDD VSS INP INN SQ REF IBS HOLDB

* gate and cascode bias
XMCB IBS IBS VG VSS sg13_lv_nmos w=5u l=0.3u ng=1 ; quarter of a cascode
XMD VG VG VSS VSS sg13_lv_nmos w=17.6u l=0.3u ng=2 ; 0.59 of a squaring device, about 22 uA per squaring device at typical
XCVG VG VSS cap_cmim w=37u l=37u ; 2 pF, holds VG while the gates' switch closes

* input coupling, bottom plates on the driven side
XCP GP INP cap_cmim w=25u l=25u ; 1 pF against about 40 fF at the gate, light enough for VG to settle at start-up
XCN GN INN cap_cmim w=25u l=25u
XRP GP VGS VSS rhigh w=0.5u l=11.1u ; 30 kOhm, so with XRCP each gate still sees 10 kOhm at RF
XRN GN VGS VSS rhigh w=0.5u l=11.1u

* replica gate drive
* The replica gates sit on the midpoint of the squarer gates, so a common-mode step from the gain stage
* or the supply reaches SQ and REF alike. No DC current flows in these resistors, so VCM rests at VG.
XRCP GP VCM VSS rhigh w=0.5u l=5.5u ; 15 kOhm, VCM lags the gates by about 1.1 ns
XRCN GN VCM VSS rhigh w=0.5u l=5.5u
XPVCM VCM VSS cparasitic c=5f ; route from the midpoint to the replica gates

* plate parasitics
* The kit's MIM model leaves out the bottom plate's capacitance to the substrate.
* Each is the Metal5 plate's area at 7.136 aF/um2 and its perimeter at 27.5 aF/um.
XPCP INP VSS cparasitic c=7.21f
XPCN INN VSS cparasitic c=7.21f

* squaring pair
XM1 SQC GP VSS VSS sg13_lv_nmos w=30u l=0.3u ng=4 ; 9 um2, weak inversion at 20 uA
XM2 SQC GN VSS VSS sg13_lv_nmos w=30u l=0.3u ng=4
XMCS SQ IBS SQC VSS sg13_lv_nmos w=20u l=0.3u ng=2 ; holds the pair drains at the bias device drain, narrow for a light SQ node

* replica pair
XM3 REFC VCM VSS VSS sg13_lv_nmos w=30u l=0.3u ng=4
XM4 REFC VCM VSS VSS sg13_lv_nmos w=30u l=0.3u ng=4
XMCR REF IBS REFC VSS sg13_lv_nmos w=20u l=0.3u ng=2

* loads
XRS VDD SQ VSS rppd w=1u l=17.2u ; 4.5 kOhm, so SQ stays above 0.8 V at 51 uA at ff_1p08v_70c_rhigh
XRR VDD REF VSS rppd w=1u l=17.2u

* gate bias switch
* The squarer gates float while HOLD is high, so they keep their charge through
* standby and come back with the gain stage's outputs.
XSG VGS HOLDB VG VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; in series with 15 kOhm, so its size only sets its injection

.ends squarer
