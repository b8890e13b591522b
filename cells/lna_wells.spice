* LNA well junctions

* The extraction draws no well-to-substrate junction, so the wells on nets
* other than VDD are added here. Sizes are the drawn wells of layout/lna.py,
* which checks them when it draws. Each well is its junction capacitance at
* the operating bias, from an AC run of the kit's ddnwpsub diode of the same
* size (within 2.5% from 0.75 to 0.95 V). The diode itself stalled the offset
* bench's DC sweep at ss_1p08v_0c, and its leakage of a few pA is left out.
.subckt lna_wells TOPREP VSS
xwcore TOPREP VSS cparasitic c=42.3f ; n-well 31.82u by 6.9u, under the core pMOS row, both inverters and the dummies
xwreplica TOPREP VSS cparasitic c=12.3f ; n-well 4.43u by 5.2u, pMOS gate replica and its dummies
.ends lna_wells
