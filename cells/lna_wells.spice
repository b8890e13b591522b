* LNA core pMOS well junctions

* The extraction draws no well-to-substrate junction, so the wells of the core
* pMOS, which sit on TOPA and TOPB and reach the input nodes through the 2 pF
* source couplings, are added here from the kit's n-well to substrate diode.
* Sizes are the drawn wells of layout/lna.py, which checks them when it draws.
.subckt lna_wells TOPA TOPB VSS
xwa1 TOPA VSS ddnwpsub w=8.86u l=2.55u ; outer well, dummy and first unit of A
xwa2 TOPA VSS ddnwpsub w=7.04u l=2.55u ; inner well, second unit of A
xwb1 TOPB VSS ddnwpsub w=8.86u l=2.55u ; outer well, dummy and second unit of B
xwb2 TOPB VSS ddnwpsub w=7.04u l=2.55u ; inner well, first unit of B
.ends lna_wells
