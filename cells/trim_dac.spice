* UWB offset trim DAC

.subckt trim_dac VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_HALF SQ REF IBD

* unit current core
* The loop holds the delta-Vgs of xmn_ca and xmn_cb across rppd and rsil in series. The 10 uA from IBD
* also runs in xmn_ca, which starts the core and flattens its law, and the rsil share takes the
* remaining temperature slope out of the unit current times the squarer load.
xmp_ca CK PB VDD VDD sg13_lv_pmos w=16u l=8u ng=1
xmp_cb PB PB VDD VDD sg13_lv_pmos w=16u l=8u ng=1
xmn_kca CK CK IBD VSS sg13_lv_nmos w=40u l=0.5u ng=1 ; cascode diode, sets the xmn_cb drain near the xmn_ca drain
xmn_ca IBD IBD VSS VSS sg13_lv_nmos w=40u l=1u ng=2 ; weak inversion with IBD and the loop current
xmn_kcb PB CK CB VSS sg13_lv_nmos w=160u l=0.5u ng=4 ; keeps the supply off the xmn_cb drain
xmn_cb CB IBD CS VSS sg13_lv_nmos w=160u l=1u ng=8 ; four times xmn_ca
xr_cp CS CM VSS rppd w=1u l=26u b=0 ; 6.7 kOhm
xr_cs CM VSS VSS rsil w=0.5u l=46u b=6 ; 4.5 kOhm, its 3100 ppm/K sets the temperature slope

* supply slope
* xmn_z copies xmn_ca with its drain a pMOS gate below VDD, so its current rises with the supply as the
* baseband tail does. Fed back into CB, it takes current from xmp_cb and lowers the unit current at a high supply.
xmn_z PZ IBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 ; 0.15 of xmn_ca, more moves the fast corners low
xmp_z PZ PZ VDD VDD sg13_lv_pmos w=8u l=4u ng=1
xmp_zi CB PZ VDD VDD sg13_lv_pmos w=8u l=4u ng=1

* unit bias
xmp_out NBIAS PB VDD VDD sg13_lv_pmos w=16u l=8u ng=1 ; same as xmp_cb, about 5 uA
xmn_dio NBIAS NBIAS VSS VSS sg13_lv_nmos w=8u l=16u ng=16 ; sixteen unit fingers

* complementary drive
xmp_trim0 TRIM0_B TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmn_trim0 TRIM0_B TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp_trim1 TRIM1_B TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmn_trim1 TRIM1_B TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp_trim2 TRIM2_B TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmn_trim2 TRIM2_B TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp_trim3 TRIM3_B TRIM3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmn_trim3 TRIM3_B TRIM3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp_trim4 TRIM4_B TRIM4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmn_trim4 TRIM4_B TRIM4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp_trim_half TRIM_HALF_B TRIM_HALF VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmn_trim_half TRIM_HALF_B TRIM_HALF VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* bit 0, 1 unit
xmn_b0_1 B0 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1 ; 0.32 uA, long for matching
xmn_sq0 SQ TRIM0 B0 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ; switch width follows the bit weight, so every bit node sits at the same voltage
xmn_ref0 REF TRIM0_B B0 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* bit 1, 2 units
xmn_b1_1 B1 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_b1_2 B1 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_sq1 SQ TRIM1 B1 VSS sg13_lv_nmos w=1u l=0.5u ng=1
xmn_ref1 REF TRIM1_B B1 VSS sg13_lv_nmos w=1u l=0.5u ng=1

* bit 2, 4 units
xmn_b2_1 B2 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_b2_2 B2 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_b2_3 B2 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_b2_4 B2 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_sq2 SQ TRIM2 B2 VSS sg13_lv_nmos w=2u l=0.5u ng=1
xmn_ref2 REF TRIM2_B B2 VSS sg13_lv_nmos w=2u l=0.5u ng=1

* bit 3, 8 units
xmn_b3_1 B3 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_b3_2 B3 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_b3_3 B3 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_b3_4 B3 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_b3_5 B3 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_b3_6 B3 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_b3_7 B3 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_b3_8 B3 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_sq3 SQ TRIM3 B3 VSS sg13_lv_nmos w=4u l=0.5u ng=1
xmn_ref3 REF TRIM3_B B3 VSS sg13_lv_nmos w=4u l=0.5u ng=1

* bit 4, 16 units
xmn_b4_1 B4 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_b4_2 B4 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_b4_3 B4 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_b4_4 B4 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_b4_5 B4 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_b4_6 B4 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_b4_7 B4 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_b4_8 B4 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_b4_9 B4 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_b4_10 B4 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_b4_11 B4 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_b4_12 B4 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_b4_13 B4 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_b4_14 B4 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_b4_15 B4 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_b4_16 B4 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_sq4 SQ TRIM4 B4 VSS sg13_lv_nmos w=8u l=0.5u ng=1
xmn_ref4 REF TRIM4_B B4 VSS sg13_lv_nmos w=8u l=0.5u ng=1

* half-unit search cell, high steers it to REF
xmn_half BH NBIAS VSS VSS sg13_lv_nmos w=0.5u l=35u ng=1 ; 35 um rather than 32 um gives half a unit at typical
xmn_sqh SQ TRIM_HALF_B BH VSS sg13_lv_nmos w=0.25u l=0.5u ng=1
xmn_refh REF TRIM_HALF BH VSS sg13_lv_nmos w=0.25u l=0.5u ng=1

* fixed one and a half units into REF, so that code 16 is exactly balanced
xmn_fix BF NBIAS VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1
xmn_fixh BF NBIAS VSS VSS sg13_lv_nmos w=0.5u l=35u ng=1 ; matches the search cell
xmn_reff REF VDD BF VSS sg13_lv_nmos w=0.75u l=0.5u ng=1 ; always on, scaled as the bit switches

.ends trim_dac
