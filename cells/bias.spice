* UWB bias distribution

.subckt bias VDD VSS IBIAS IBL IBG IBS IBB IBD

* reference diode
xmn_ref1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=8u l=4u ng=1 ; five 10 uA units, long for matching
xmn_ref2 IBIAS IBIAS VSS VSS sg13_lv_nmos w=8u l=4u ng=1
xmn_ref3 IBIAS IBIAS VSS VSS sg13_lv_nmos w=8u l=4u ng=1
xmn_ref4 IBIAS IBIAS VSS VSS sg13_lv_nmos w=8u l=4u ng=1
xmn_ref5 IBIAS IBIAS VSS VSS sg13_lv_nmos w=8u l=4u ng=1

* pMOS gate
xmn_mir PGATE IBIAS VSS VSS sg13_lv_nmos w=8u l=4u ng=1 ; one unit, 10 uA
xmp_dio PGATE PGATE VDD VDD sg13_lv_pmos w=20u l=4u ng=1 ; wide, so the outputs stay saturated with 0.3 V across them at ss, 1.08 V

* fixed currents
xmp_ibl1 IBL PGATE VDD VDD sg13_lv_pmos w=20u l=4u ng=1 ; 10 uA per device, two for 20 uA
xmp_ibl2 IBL PGATE VDD VDD sg13_lv_pmos w=20u l=4u ng=1
xmp_ibd IBD PGATE VDD VDD sg13_lv_pmos w=20u l=4u ng=1

* PTAT core
* The loop sets nUt ln(4) across xr_pt, so its unit current is PTAT over rppd (12 uA at typical).
* xmp_kick adds about 2 uA from the reference, which removes the zero-current state and
* charges the core gates within the supply ramp. It lowers the temperature slope a little.
xmp_kick PTA PGATE VDD VDD sg13_lv_pmos w=4u l=4u ng=1 ; start-up current, a fifth of a unit
xmp_pta PTA PPT VDD VDD sg13_lv_pmos w=20u l=4u ng=1
xmn_pta PTA PTA VSS VSS sg13_lv_nmos w=20u l=1u ng=2 ; weak inversion at 12 uA
xmn_ptb PPT PTA PTS VSS sg13_lv_nmos w=80u l=1u ng=8 ; four times xmn_pta
xr_pt PTS VSS VSS rppd w=1u l=22u b=0 ; about 5.8 kOhm, 70 mV at typical
xmp_ptd PPT PPT VDD VDD sg13_lv_pmos w=20u l=4u ng=1

* PTAT outputs
xmp_ibg1 IBG PPT VDD VDD sg13_lv_pmos w=20u l=4u ng=1 ; the gain stage current follows its load resistors
xmp_ibg2 IBG PPT VDD VDD sg13_lv_pmos w=20u l=4u ng=1
xmp_ibb IBB PPT VDD VDD sg13_lv_pmos w=20u l=4u ng=1 ; the baseband gm follows its degeneration

* squarer current near T squared
* Two PTAT units less one fixed unit rise about as T squared between 0 C and 70 C, so the
* weak-inversion squarer keeps its k2 while its thermal voltage rises.
xmp_ibs1 IBS PPT VDD VDD sg13_lv_pmos w=20u l=4u ng=1
xmp_ibs2 IBS PPT VDD VDD sg13_lv_pmos w=20u l=4u ng=1
xmn_ibs IBS IBIAS VSS VSS sg13_lv_nmos w=8u l=4u ng=1 ; one fixed unit taken back

.ends bias
