* LNA well junctions

* The extraction draws no well-to-substrate junction, so the wells on nets
* other than VDD are added here from the kit's n-well to substrate diode.
* Sizes are the drawn wells of layout/lna.py, which checks them when it draws.
.subckt lna_wells TOPREP VSS
xwcore TOPREP VSS ddnwpsub w=31.82u l=6.9u ; one well under the core pMOS row, both inverters and the dummies
xwreplica TOPREP VSS ddnwpsub w=4.43u l=5.2u ; pMOS gate replica and its dummies
.ends lna_wells
