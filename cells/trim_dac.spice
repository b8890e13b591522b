* UWB offset trim DAC

.subckt trim_dac VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_HALF SQ REF IBD

* unit current from a delta-Vgs over rppd
* The unit current falls as rppd rises while the squarer load rises, so the LSB stays between 5 and 6 mV at every corner.
xmn_ref IBD IBD VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ; 10 uA from the bias block
xmn_deg PMIR IBD DEG VSS sg13_lv_nmos w=16u l=2u ng=4 ; four times wider at about 5 uA, near weak inversion
xr_deg DEG VSS VSS rppd w=0.5u l=52u b=0 ; LSB near 5.5 mV with the squarer load and baseband gain
xmp_dio PMIR PMIR VDD VDD sg13_lv_pmos w=4u l=4u ng=1
xmp_mir NBIAS PMIR VDD VDD sg13_lv_pmos w=4u l=4u ng=1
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
