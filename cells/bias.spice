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

* block currents
xmp_ibl1 IBL PGATE VDD VDD sg13_lv_pmos w=20u l=4u ng=1 ; 10 uA per device, two for 20 uA
xmp_ibl2 IBL PGATE VDD VDD sg13_lv_pmos w=20u l=4u ng=1
xmp_ibg1 IBG PGATE VDD VDD sg13_lv_pmos w=20u l=4u ng=1
xmp_ibg2 IBG PGATE VDD VDD sg13_lv_pmos w=20u l=4u ng=1
xmp_ibs IBS PGATE VDD VDD sg13_lv_pmos w=20u l=4u ng=1
xmp_ibb IBB PGATE VDD VDD sg13_lv_pmos w=20u l=4u ng=1
xmp_ibd IBD PGATE VDD VDD sg13_lv_pmos w=20u l=4u ng=1

.ends bias
