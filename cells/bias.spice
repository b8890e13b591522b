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
xmp_ibd IBD PGATE VDD VDD sg13_lv_pmos w=20u l=4u ng=1

* LNA feed, constant gm against rppd
* xmn_gmb is four times xmn_gma and runs at the same current, so nUt ln(4) falls across xr_gm and
* the gm of both weak-inversion devices is ln(4)/R whatever the reference. The cascodes hold the
* two drains together, because without them the current rose 10% from 1.08 V to 1.32 V.
xmp_gmd GMP GMP VDD VDD sg13_lv_pmos w=20u l=4u ng=1 ; 5.7 uA a branch at typical
xmp_gmm GMX GMP VDD VDD sg13_lv_pmos w=20u l=4u ng=1
xmn_gmc GMX GMX GMN VSS sg13_lv_nmos w=20u l=0.5u ng=2 ; cascode bias, drops what xmn_gmk drops
xmn_gma GMN GMN VSS VSS sg13_lv_nmos w=20u l=1u ng=2 ; weak inversion at 5.7 uA
xmn_gmk GMP GMX GMD VSS sg13_lv_nmos w=20u l=0.5u ng=2 ; holds the xmn_gmb drain at the xmn_gma drain
xmn_gmb GMD GMN GMS VSS sg13_lv_nmos w=80u l=1u ng=8 ; four times xmn_gma
xr_gm GMS VSS VSS rppd w=1u l=30u b=0 ; about 7.8 kOhm, sets 23 uA of IBL at typical
xmp_ibl1 IBL GMP VDD VDD sg13_lv_pmos w=20u l=4u ng=1 ; four branch copies into IBL
xmp_ibl2 IBL GMP VDD VDD sg13_lv_pmos w=20u l=4u ng=1
xmp_ibl3 IBL GMP VDD VDD sg13_lv_pmos w=20u l=4u ng=1
xmp_ibl4 IBL GMP VDD VDD sg13_lv_pmos w=20u l=4u ng=1

* start-up of the LNA feed
* With the loop at zero current GMX sits at ground, xmp_gsu lifts GSU, and xmn_gsk pulls current
* through xmp_gmd into xmn_gma. Running, GMX is two gate-source drops up, xmn_gsd holds GSU near
* ground and xmn_gsk is off.
xmp_gsu GSU VSS VDD VDD sg13_lv_pmos w=0.3u l=6u ng=1 ; about 1 uA pull-up
xmn_gsd GSU GMX VSS VSS sg13_lv_nmos w=8u l=0.5u ng=1 ; senses GMX, 0.45 V or more when running
xmn_gsk GMP GSU GMN VSS sg13_lv_nmos w=4u l=0.13u ng=1 ; strong kick while the supply ramps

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
