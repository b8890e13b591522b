* UWB power-down control

.subckt enable VDD VSS EN RUN STBY HOLD HOLDB

* input buffer
xmp_in ENB EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xmn_in ENB EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmp_en ENX ENB VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2
xmn_en ENX ENB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1

* matched run and standby edges
* RUN and STBY each pass two stages from ENX, the second path through an always-on
* transmission gate in place of an inverter. The second pair's tail and load switches
* then move together, so its outputs see no current step from either on its own.
xmp_r1 RUNB ENX VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4
xmn_r1 RUNB ENX VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
xmp_run RUN RUNB VDD VDD sg13_lv_pmos w=72u l=0.13u ng=12 ; 0.7 pF of tail switch gates, sized so RUN crosses STBY near mid-rail
xmn_run RUN RUNB VSS VSS sg13_lv_nmos w=36u l=0.13u ng=6
xmn_tg STBYB VDD ENX VSS sg13_lv_nmos w=12u l=0.13u ng=2
xmp_tg STBYB VSS ENX VDD sg13_lv_pmos w=24u l=0.13u ng=4
xmp_stby STBY STBYB VDD VDD sg13_lv_pmos w=96u l=0.13u ng=16 ; 1.6 pF of load switch gates, ahead of RUN
xmn_stby STBY STBYB VSS VSS sg13_lv_nmos w=96u l=0.13u ng=16

* release delay
* Long-channel inverters hold the clamps for a few ns after the stages turn on, and
* their rising edge is slow on purpose. The falling edge of EN reaches HOLDB through
* the NOR alone, so the clamps close at once.
xmp_d1 D1 RUN VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
xmn_d1 D1 RUN VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
xmp_d2 D2 D1 VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
xmn_d2 D2 D1 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
xmc_d1 VSS D1 VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ; gate load for the delay
xmc_d2 VSS D2 VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* hold while EN is low or not yet through the delay
* HOLDB is taken from ENB, two stages ahead of RUN, so the clamps close before the
* tails' drains collapse. Otherwise the tails' gate and the pairs' coupled gates
* trade the kick of that edge with their bias nodes and return off their levels.
xmp_d3 D3 D2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmn_d3 D3 D2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp_ha HX ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xmp_hb HOLDB D3 HX VDD sg13_lv_pmos w=4u l=0.13u ng=1
xmn_ha HOLDB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmn_hb HOLDB D3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmp_hn HOLD HOLDB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xmn_hn HOLD HOLDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

.ends enable
