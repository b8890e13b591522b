* UWB power-down control

.subckt enable VDD VSS EN RUN STBY HOLD HOLDB

* input buffer
xmp_in ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmn_in ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp_run RUN ENB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ; drives the stage switches
xmn_run RUN ENB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
xmp_stby STBY RUN VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
xmn_stby STBY RUN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1

* release delay
* Long-channel inverters hold the clamps for a few ns after the stages turn on, and
* their rising edge is slow on purpose. The falling edge of EN reaches HOLD through
* the NAND alone, so the clamps close at once.
xmp_d1 D1 RUN VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
xmn_d1 D1 RUN VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
xmp_d2 D2 D1 VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
xmn_d2 D2 D1 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
xmc_d1 VSS D1 VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ; gate load for the delay
xmc_d2 VSS D2 VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* hold while EN is low or not yet through the delay
xmp_ha HOLD RUN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmp_hb HOLD D2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmn_ha HOLD RUN HX VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmn_hb HX D2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmp_hn HOLDB HOLD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
xmn_hn HOLDB HOLD VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1

.ends enable
