* UWB receiver top level
.include lna_wells.spice

.subckt uwb_rx VDD VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_HALF IBIAS EN

* power-down control
xenable VDD VSS EN RUN STBY HOLD HOLDB enable

* bias distribution
xbias VDD VSS IBIAS IBL IBG IBR IBS IBB IBD bias

* RF path
xlna VDD VSS INP INN LNAP LNAN LNAP LNAN CMFB CMFB IBL RUN STBY HOLD HOLDB lna
xgain VDD VSS LNAP LNAN GAINP GAINN IBG IBR RUN STBY HOLD HOLDB gain_stage
xsquarer VDD VSS GAINP GAINN SQ REF IBS HOLDB squarer

* baseband and trim
xbaseband VDD VSS REF SQ OUTP OUTN IBB baseband_amp
xtrim VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_HALF SQ REF IBD trim_dac

* LNA well junctions, which the extraction leaves out
xwells xlna.TOPREP VSS lna_wells

* supply decoupling
xdecap VDD VSS decap

* estimated wire loads
xwire_lnap LNAP VSS cparasitic c=5f
xwire_lnan LNAN VSS cparasitic c=5f
xwire_gainp GAINP VSS cparasitic c=5f
xwire_gainn GAINN VSS cparasitic c=5f
xwire_sq SQ VSS cparasitic c=10f
xwire_ref REF VSS cparasitic c=10f
xwire_cmfb CMFB VSS cparasitic c=3f
xwire_ibl IBL VSS cparasitic c=20f
xwire_ibg IBG VSS cparasitic c=20f
xwire_ibr IBR VSS cparasitic c=20f
xwire_ibs IBS VSS cparasitic c=20f
xwire_ibb IBB VSS cparasitic c=20f
xwire_ibd IBD VSS cparasitic c=20f

.ends uwb_rx
