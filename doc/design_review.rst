Design review
=============

The plan was reviewed before design work, and a second review added four
cases. A third review read the first transistor-level chain as netlists and
waveforms, and ran it beyond its own rows. The second gain pair and the new
bias laws that answered it changed the architecture, so that change was
reviewed again. The drawn chain was then run beyond its own rows, with a
disturbed supply, the reference at both ends of its tolerance, mismatch in
the detector bench and a reference that steps on late. The duty-cycled
power-down was reviewed by hand calculation before it was built. Each row gives the failing case, its severity, the fix as
built, and the bench, row or run that covers it.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 9 33 28

   * - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - A ground-referenced port leg pulls the inputs to 18 mV and saturates
       the common-mode loop
     - serious
     - 8 pF of MIM coupling per leg inside the LNA
     - every RF bench drives 50-ohm legs to ground, and lna_rf prints the
       operating point
   * - The Rin formula counts only the common-gate path
     - serious
     - G and Rf sized from the whole expression
     - row s11 at every corner, on the extracted LNA
   * - Gain stage gain and squarer pole miss the step budget
     - serious
     - neutralized 40 um first pair, a second pair for RF gain, a lighter
       LNA load
     - rows gain_5g, detector_step_typical and detector_step
   * - The untrimmed offset exceeds the trim range
     - serious
     - 9 um2 weak-inversion squarer devices, 24 um2 baseband pair, LSB of
       5.1 to 5.9 mV
     - row offset_trimmed (30 samples a corner) and the own row best_code
   * - The LSB grows 21% at wcs
     - serious
     - DAC unit current from a delta-Vgs over rppd into an rppd squarer load
     - own row trim_lsb (3 to 6 mV)
   * - A sign search truncates the residual
     - serious
     - a TRIM_HALF cell lowers OUTP-OUTN by LSB/2, and the start-up search
       runs with it asserted and releases it at the end
     - own row trim_half_step; row calibration_bench, whose 112 cases
       around the model are judged on the residual; the co-simulated
       search on transistors (``make cosim``, Calibration page)
   * - Benches that pass a broken circuit
     - serious
     - loop gain floors, absolute start-up bands, a late IBIAS case, a
       common-mode reference check
     - benches cmfb_loop, lna_loop and startup; the planted fault
       cmfb_inputs_swapped
   * - EMF per leg read as 20 mV
     - serious
     - +/-10 mV per leg in antiphase
     - own row port_peak (7 to 13 mV)
   * - A pulse gives a dip at the output
     - moderate
     - REF on the baseband INP, the step keeps its sign
     - rows detector_step_typical and detector_step
   * - A one-sided loop break never reaches unity
     - moderate
     - balanced probe at both inverter outputs
     - row lna_phase_margin
   * - Differential output offset of the LNA
     - moderate
     - 2 kOhm sensing resistors per side, and 660 ohm source resistors that
       divide the core nMOS's mismatch current
     - own row lna_output_offset of the LNA mismatch run outside CI
       (``make lna-mismatch``, at commit 165fc69)
   * - The burst transient is too slow for CI
     - serious
     - PWL breakpoints with a coarse print step
     - the elapsed time that CI prints
   * - The noise budget was taken at low frequency
     - moderate
     - budget at 5 GHz, ss, 70 C
     - row noise_figure at every corner
   * - TRIM_HALF sign and trim direction untested
     - serious
     - a higher code raises OUTP-OUTN, TRIM_HALF lowers it
     - own rows trim_lsb and trim_half_step
   * - Common-mode margin with a floating antenna
     - moderate
     - cmfb_loop takes the worst of terminated, floating 100 ohm and
       floating short
     - row cmfb_phase_margin
   * - Folded magnitudes understate the trimmed offset
     - serious
     - trimmed_mv is the signed offset at the best code
     - row offset_trimmed

Review of the first transistor-level chain
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 9 33 28

   * - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - With fixed bias currents the step scales about as the cube of the
       sheet resistance and falls with temperature (12.9 mV at ss, 1.08 V,
       70 C with low resistors)
     - serious
     - a fifth corner (ss_1p08v_70c_rlow), PTAT-over-rppd currents for the
       gain stage and baseband, a squarer current near T squared, and a
       second gain pair
     - row detector_step at ss_1p08v_70c_rlow on the extracted LNA; the
       Crossings page
   * - The trim range is 2.4 sigma of the untrimmed offset
     - serious
     - LSB of 5.1 to 5.9 mV, untrimmed sigma of 2.7 LSB or less at every
       corner
     - own row best_code (30 samples, 3 sigma inside codes 6 to 26) at
       every corner
   * - A 0.5 ns print step reads the detector peak 1 to 2% high
     - moderate
     - 20 ps maximum step in the burst transient, within 0.2% of a 5 ps
       run
     - bench detector, and its record in the design notes
   * - The LNA loop's 180 degrees reads as a measured margin
     - moderate
     - lna_loop prints the peak loop gain and its frequency, and says when
       there is no unity crossing
     - bench lna_loop
   * - Extracted-LNA rows were judged in a configuration of schematics
     - serious
     - an analog configuration for the drawn LNA, and the lna cell's layout
       key in the chain's configuration
     - DRC, LVS and row s11 of the analog configuration; ``make lvs`` with
       the kit's KLayout deck; every row of the chain on the extracted LNA
   * - Each 50 fF on the LNA outputs costs 2 to 3 dB of LNA gain
     - serious
     - 25 fF of estimated wiring on each LNA output in the schematic, and
       23.3 and 24.1 fF on the drawn output nets
     - row detector_step on the schematic with those loads, then on the
       extracted LNA
   * - Resistor tracking alone leaves about 16.5 mV at both hot corners, and
       a constant-gm gain stage goes into triode
     - serious
     - squarer current of two PTAT units less one fixed unit, gain stage
       current PTAT over rppd with a load drop of 0.6 V or less at 1.08 V,
       and the rest from the second gain pair
     - rows detector_step and startup at every corner; the headroom record
       in the design notes
   * - The LSB does not grow with the resistors, and codes 5 to 27 hold
       only 4.1 sigma
     - serious
     - baseband gain set by a resistor ratio, LSB of 5.1 to 5.9 mV, window
       of codes 6 to 26
     - row offset_trimmed and own rows trim_lsb and best_code
   * - TRIM_HALF lowers OUTP-OUTN while the plan said it raises it
     - serious
     - TRIM_HALF lowers OUTP-OUTN by LSB/2 at every corner
     - own row trim_half_step at every corner; row calibration_bench,
       which judges the residual, not the DC sweep's code; the search
       co-simulated with the transistor chain at typical and four mismatch
       samples (``make cosim``, Calibration page), which landed within
       the bound in all five runs
   * - Two comparable baseband poles make a one-pole model read the step
       1.7 times too high
     - serious
     - the model bench fits two real poles to the transfer from SQ and REF
       to OUTP-OUTN, and takes the RF transfer from 0.25 to 12 GHz
     - row model_agreement at every corner (model bench)

Review of the revised chain
---------------------------

The second gain pair, the PTAT bias and the squarer current near T squared
were reviewed by hand calculation against the specification and the plan,
and the failing cases were run on the schematic chain with the extracted
LNA.

.. list-table::
   :header-rows: 1
   :widths: 30 9 33 28

   * - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - Gain stage headroom collapses with fast nMOS at 1.08 V and 70 C. The
       load drop follows the PTAT core voltage and the tail mirror ratio,
       which both rise there, so at ff, 1.08 V, 70 C the pairs sit 160 mV
       into triode and the step reads 0.75 mV
     - serious
     - a cascode holds the tail reference diode at the tails' drain voltage,
       the PTAT core devices are 1 um long, and the drop is rebalanced. The
       least pair margin at the six hot crossings is 52 mV
     - the Crossings page (``make crossings``, outside CI) and the corner
       ff_1p08v_70c_rhigh in the chain's configuration
   * - The kit's MIM model has no plate parasitics, so the schematic gain
       stage and squarer miss about 23 fF on each LNA output and 8 fF on
       each pair drain (step 23.5 mV in place of 31.2 mV at
       ss_1p08v_70c_rlow)
     - moderate
     - an estimated plate load on every MIM bottom plate of the gain stage
       and squarer, and 1 pF gain stage input couplers in place of 3.75 pF
     - rows detector_step and gain_5g at every corner, with the plates in
       the cells
   * - The LSB spreads 1.22 times over corners and crossings (5.02 to
       6.12 mV), wider than the window of the own row trim_lsb
     - moderate
     - the DAC unit current comes from a PTAT loop of its own across rppd
       and rsil in series, with a small supply feedback. The LSB spreads
       1.035 times (5.43 to 5.61 mV) over the corners and crossings
     - own row trim_lsb at every corner; the Crossings page
   * - The chain is not a square law at -30 dBm (8.72 times the -40 dBm
       step in place of 10), so a model with a small-signal k2 reads the
       step 14.7% high
     - moderate
     - the model takes its detection law from a DC sweep of the squarer's
       gates to 0.3 V, past the pulse's 0.19 V peak there. Below -30 dBm
       the model still reads 8 to 10% low (design notes, Real-number
       model)
     - row model_agreement at every corner (model bench)
   * - The statement of work names one resistively loaded differential pair
       as the second stage, and the gain stage now holds two in cascade
     - serious
     - none in the circuit. Without the second pair the step at
       ss_1p08v_70c_rlow stayed near 12.7 mV with every bias law tried. The
       plan took the second pair in at the review of the drawn chain, and
       the README gives the reason
     - rows detector_step and gain_5g at every corner

Review of the duty-cycled power-down
------------------------------------

The plan's power-down (pin EN) was read against the landed netlists by hand
calculation before it was built. The figures under the fix come from the
``make signoff`` run named in the README, with the LNA extracted and the
other blocks as schematics, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 30 9 33 28

   * - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - In standby the gain-stage outputs rise about 0.5 V, and on wake
       about 1 pC must return through the 1 pF couplings from bias nodes
       that source 14 to 25 uA, so the coupled gates settle in 40 to 70 ns
     - serious
     - the loads of both pairs hang from VK, a replica of their drop, in
       standby, so the outputs stay within tens of mV of their operating
       point, and the coupled gates float on their couplings while HOLD is
       high. With the LNA held running the gain stage and squarer wake in
       5.3 to 8.3 ns at every corner (design notes, Wake of the gain stage
       and squarer). The LNA's outputs still fall in standby, so the whole
       chain misses, 9.9 to 19.9 ns
     - own rows wake_time at every corner and wake_time_mismatch, with
       wake_bias_vb and wake_bias_vg printed through the wake; missed, in
       signoff/pending
   * - The tail gate IBG, about 3.8 pF on a 24 uA diode, settles in about
       8 ns, and a series tail switch kicks it by 25 to 35 mV
     - serious
     - the tails' gate is cut from IBG while HOLD is high and floats on its
       own capacitance, the tail switches sit at the tails' drains with a
       copy in the VB replica, and the clamps close before the tails turn
       off. The gate returns within 0.2 mV. No low-impedance tail bias was
       built
     - own rows wake_step and wake_step_ratio at every corner, missed at
       the slow corners because the LNA's common-mode transient is still
       large 10 ns after EN rises (in signoff/pending)
   * - The replica pair sits on VG, so a clamp's injection and the wake's
       common-mode kicks read as a pulse with a gain of 11 to 15
     - serious
     - the replica gates follow the squarer gates through their resistive
       midpoint since the supply work, so slow common-mode moves land on SQ
       and REF alike. The midpoint lags fast moves by about 1 ns, and over
       mismatch three of ten samples at ss_1p08v_0c keep 1.6 to 6 mV at
       10 ns with the LNA held running
     - own rows wake_time and wake_time_mismatch (missed, in
       signoff/pending)
   * - Switching about 4 mA on 1 nH and 0.5 ohm rings for about 4 ns, and 2
       to 4 mV reaches the output at 10 ns
     - serious
     - 100 pF of MIM behind about 3.3 ohm of rppd (``cells/decap.spice``,
       four 130 um plates, 0.068 mm2), and the wake bench feeds VDD
       through 1 nH and 0.5 ohm
     - the wake bench's supply network; rows wake_time and wake_step
   * - What stays on in standby comes to about 0.51 mA, so the standby and
       average targets of 0.5 and 1.5 mW cannot be met
     - serious
     - targets of 0.65 mW standby and 1.6 mW average at typical. The bias
       block, squarer, baseband amplifier, trim DAC and the LNA's replica
       branches and error amplifier stay on. Standby reads 0.655 mW and the
       average 1.624 mW at typical, both just over (in signoff/pending)
     - own rows standby_power and duty_power at typical; the planted fault
       of the second tail switch on VDD fails standby_power

Runs on the drawn chain beyond its rows
---------------------------------------

These cases were measured on the drawn chain at commit 5831106, with the LNA
extracted and the other blocks as schematics. The figures under the fix come
from the ``make signoff`` run at commit cc5b9a6.

.. list-table::
   :header-rows: 1
   :widths: 30 9 33 28

   * - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - A 30 mV step on VDD with a 1 ns edge moves OUTP-OUTN by 46 to 63 mV,
       and a 20 mV, 10 MHz ripple by about twice its size, because the
       squarer gates follow the gain stage outputs while the replica gates
       sit on VG. The same path carries a third of the output noise
     - serious
     - the replica gates sit on the midpoint of two 15 kOhm resistors across
       the squarer gates. The ripple moves the output by 0.15 to 0.32 mV per mV
       and the step by 0.76 to 1.17 mV per mV. The output noise at typical fell
       from 1423 to 1332 uV rms. The step still misses the tenth that the
       plan asks, because the midpoint lags the squarer gates by about
       1 ns (design notes, Supply steps read through the squarer gates'
       common mode)
     - own rows supply_ripple (met) and supply_rejection (missed, in
       signoff/pending) at every corner, the supply bench; the planted fault
       of the replica gates left on VG fails supply_ripple
   * - With IBIAS at 55 uA S11 reads -6.32 dB and the step 17.2 mV at
       ff_1p08v_70c_rhigh, because the LNA's gm follows the reference and
       the squarer current is two PTAT units less one reference unit
     - serious
     - the LNA is fed from a constant-gm generator against rppd, its
       common-mode reference is a fraction of VDD, and the squarer current
       takes a delta-Vgs over rsil from two PTAT units instead of a
       reference unit. From 45 to 55 uA S11 moves by under 0.01 dB and the
       step by under 0.01 mV at every corner
     - own rows s11_reference at ff_1p08v_70c_rhigh and
       detector_step_reference at ss_1p08v_70c_rlow, both at 45 and 55 uA
   * - Ten mismatch samples of the detector bench at ff_1p08v_70c_rhigh give
       steps of 19.2 to 25.4 mV, three under 20 mV, with a nominal margin of
       11%
     - serious
     - the gain stage's gate bias replica is fed from the PTAT core rather
       than from a copy of IBG, and the LNA and squarer changes above raise
       the step. The least nominal step is 29.73 mV at
       ss_1p08v_70c_rlow, and the ten samples there give 28.62 to
       32.93 mV
     - own rows detector_step_margin (at least 24 mV at every corner) and
       detector_step_mismatch (10 samples at ss_1p08v_70c_rlow, each at
       least 20 mV)
   * - S11 at ff_1p08v_70c_rhigh is -7.06 dB, 0.06 dB inside the row
     - moderate
     - 1 pF feedback couplers, one 8 pF input cell a side, and the core
       pMOS bodies on the pMOS replica's source in one well, so that the
       well junction, which the extraction leaves out and the benches add
       from the kit's diode, is off the input nodes. S11 is at most
       -7.89 dB and the noise figure at most 5.25 dB at every corner
     - own rows s11_margin (at most -7.5 dB) and noise_figure_margin (at
       most 5.5 dB) at every corner, beside rows s11 and noise_figure
   * - With IBIAS stepping on 1 us after the supply ramp, OUTP-OUTN enters
       its 2 mV band only after 933 ns at ss_1p08v_0c
     - moderate
     - the PTAT core starts on its own, and the LNA's constant-gm feed does
       not wait for the reference, so the chain settles before the
       reference arrives. The startup bench steps IBIAS on late, and the
       worst settling is 544 ns at ss_1p08v_0c
     - row startup at every corner

