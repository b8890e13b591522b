* UWB squarer

.subckt squarer VDD VSS INP INN SQ REF IBS

* gate and cascode bias
XMCB IBS IBS VG VSS sg13_lv_nmos w=5u l=0.3u ng=1 ; quarter of a cascode, 10 uA
XMD VG VG VSS VSS sg13_lv_nmos w=8.7u l=0.3u ng=1 ; two thirds of a finger, 30 uA per squaring device

* input coupling, bottom plates on the driven side
XCP GP INP cap_cmim w=36u l=36u ; 2 pF against about 45 fF at the gate
XCN GN INN cap_cmim w=36u l=36u
XRP GP VG VSS rhigh w=0.5u l=3.7u ; 10 kOhm, 20 ns, so the gate bias tracks the replica during start-up
XRN GN VG VSS rhigh w=0.5u l=3.7u

* squaring pair
XM1 SQC GP VSS VSS sg13_lv_nmos w=26u l=0.3u ng=2 ; 7.8 um2, 30 uA in moderate inversion
XM2 SQC GN VSS VSS sg13_lv_nmos w=26u l=0.3u ng=2
XMCS SQ IBS SQC VSS sg13_lv_nmos w=20u l=0.3u ng=2 ; holds the pair drains at the bias device drain, narrow for a light SQ node

* replica pair
XM3 REFC VG VSS VSS sg13_lv_nmos w=26u l=0.3u ng=2
XM4 REFC VG VSS VSS sg13_lv_nmos w=26u l=0.3u ng=2
XMCR REF IBS REFC VSS sg13_lv_nmos w=20u l=0.3u ng=2

* loads
XRS VDD SQ VSS rppd w=1u l=11.3u ; 3 kOhm, 0.18 V at 60 uA
XRR VDD REF VSS rppd w=1u l=11.3u

.ends squarer
