Design review
=============

The plan was reviewed before design work, and a second review added four
cases. Each row gives the failing case, its severity, the fix as built, and
the bench or later part that covers it. Figures come from the schematic.

============================================  ========  ===============================================  ===================================
Failing case                                  Severity  Fix as built                                     Covered by
============================================  ========  ===============================================  ===================================
Ground-referenced port leg pulls the inputs   serious   9.7 pF MIM coupling per leg inside the LNA       every RF bench drives 50-ohm legs to
to 18 mV and saturates the CM loop                                                                       ground; lna_rf prints the operating point
Rin formula counts only the common-gate path  serious   G and Rf sized from the whole expression          row s11 at every corner
Gain stage gain and squarer pole miss the     serious   neutralized 40 um pair, lighter LNA load          rows gain_5g, detector_step_typical,
step budget                                                                                              detector_step
Untrimmed offset exceeds the trim range       serious   8 um2 squarer devices, LSB about 5 mV             row offset_trimmed, 30 samples a corner
LSB grows 21% at wcs                          serious   DAC unit current from a delta-Vgs over rppd       row trim_lsb (at most 6 mV)
Sign search truncates the residual            serious   TRIM_HALF cell lowers the output by LSB/2        row trim_half_step; calibration bench
                                                                                                         (not built yet)
Benches that pass a broken circuit            serious   loop gain floors, absolute start-up bands, late  benches cmfb_loop, lna_loop, startup;
                                                        IBIAS case, CM reference check                   planted fault not built yet
EMF per leg read as 20 mV                     serious   +/-10 mV per leg in antiphase                    row port_peak (7 to 13 mV)
Pulse gives a dip at the output               moderate  REF on the baseband INP, sign kept in the step   rows detector_step_typical, detector_step
One-sided loop break never reaches unity      moderate  balanced probe at both inverter outputs          row lna_phase_margin
Differential output offset of the LNA         moderate  2 kOhm sense resistors per side                  30-sample LNA mismatch run outside CI
                                                                                                         (4.5 sigma about 42 mV)
Burst transient too slow for CI               serious   PWL breakpoints, coarse print step               spec check takes about 90 s on 8 cores
Noise budget at low frequency                 moderate  budget at 5 GHz, ss, 70 C                        row noise_figure at every corner
TRIM_HALF sign and trim direction untested    serious   higher code raises OUTP-OUTN, TRIM_HALF lowers   rows trim_lsb and trim_half_step
CM margin with a floating antenna             moderate  cmfb_loop worst over terminated, floating        row cmfb_phase_margin
                                                        100 ohm and floating short
Extracted-LNA rows judged on the schematic    serious   not built yet: an analog configuration for the   pending lna_analog_configuration
                                                        drawn LNA
Folded magnitudes understate trimmed offset   serious   trimmed_mv is the signed offset at the best      row offset_trimmed
                                                        code
============================================  ========  ===============================================  ===================================
