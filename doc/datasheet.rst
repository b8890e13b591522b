waist-band UWB receiver front end
=================================

waist-band is a non-coherent energy-detecting receiver front end for
on-off-keyed impulse-radio UWB in the 3.1 to 5 GHz band at 10 Mb/s, built in
the IHP SG13G2 PDK. It takes Gaussian monocycles from a 100 ohm differential
antenna port and turns each received pulse into a positive step on a
differential baseband output, which your slicer then decides. It runs from a
regulated 1.2 V rail and draws 5.41 mW at typical with EN high (run 1 below). The LNA is a cross-coupled
current-reuse feedback/common-gate hybrid, which presents 100 ohm with about
a quarter of the current of a single-ended common-gate or shunt-feedback
input and needs no balun. A 5-bit trim DAC, set through pins, cancels the
baseband offset.

The IP is delivered as hand-written SPICE subcircuits (top cell ``uwb_rx``)
and a drawn LNA with its common-mode loop. Every figure on this page comes
from ngspice simulations of these netlists, and each one names whether the
LNA was extracted from its layout and which run made it.

Block diagram
-------------

::

              +--------------------+     +--------------+     +------------+  SQ   +-----------------+
   INP o--||--| LNA                |-----| gain stage   |-----| squarer    |-------| baseband amp    |--o OUTP
   INN o--||--| cross-coupled      |-----| two resistor-|-----| + replica  |-------| + RC low-pass   |--o OUTN
              | FB/CG inverters    |     | loaded pairs |     |            |  REF  | near 200 MHz    |
              | + common-mode loop |     +--------------+     +------------+   |   +-----------------+
              +--------------------+                                           |
   TRIM[4:0], TRIM_HALF o---------------------------- trim DAC (steers into SQ / REF)
   IBIAS o--- bias (mirrors, PTAT cores, replica gate biases) --- every block

The port is DC-isolated on chip by series MIM capacitors. The LNA is
AC-coupled into the gain stage, whose two pairs are AC-coupled into the
squarer. The squarer's two common-source devices carry more current on a
pulse, which pulls SQ below its replica node REF. The baseband amplifier
compares the two, so OUTP-OUTN rises on every pulse. The trim DAC steers its
binary-weighted unit currents to SQ or REF.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - INP, INN
     - in
     - Antenna port, 100 ohm differential, DC-isolated on chip. A loop
       antenna across the port is allowed.
   * - OUTP, OUTN
     - out
     - Baseband detector output. OUTP-OUTN rises on a received pulse.
   * - TRIM0 to TRIM4
     - in
     - Offset trim code, CMOS levels, TRIM4 the MSB. Code 16 gives exactly
       zero correction, and a higher code raises OUTP-OUTN.
   * - TRIM_HALF
     - in
     - Lowers OUTP-OUTN by half an LSB during the calibration search. Hold
       it low in normal use.
   * - IBIAS
     - in
     - Reference current of 50 uA (45 to 55 uA), supplied from VDD into the pin.
   * - EN
     - in
     - High to receive, low to power the LNA and the gain stage down between
       pulses. CMOS levels, buffered inside the IP. Hold it high for
       continuous reception and during the calibration search.
   * - VDD, VSS
     - supply
     - 1.2 V rail and ground.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Reference current into IBIAS
     - 45
     - 50
     - 55
     - uA
   * - Source impedance at INP/INN, differential
     -
     - 100
     -
     - ohm
   * - Load on each of OUTP and OUTN, to ground
     -
     - 50
     - 50
     - fF
   * - Source resistance of the TRIM and TRIM_HALF drivers
     -
     -
     - 1
     - kOhm

A logic high on the trim pins is VDD and a logic low is VSS. The IBIAS
current may step on up to 1 us after the supply ramp, and the start-up
settling below covers both cases. Of the blocks, only the trim DAC takes a
current from IBIAS. The LNA is fed from a constant-gm generator and the other blocks
from the PTAT core, so over 45 to 55 uA S11 moves by under 0.01 dB and the
detector step by under 0.01 mV. Every figure below assumes these
conditions.

Electrical characteristics
--------------------------

The minimum, typical and maximum are taken over the five sign-off corners:
typical (tt_1p20v_27c), slow at 1.08 V and 70 C with high resistors
(ss_1p08v_70c) and with low resistors (ss_1p08v_70c_rlow), slow at 1.08 V and
0 C (ss_1p08v_0c), and fast at 1.32 V and 0 C (ff_1p32v_0c). Typical is the
figure at tt_1p20v_27c. The offset and best-code rows come from a mismatch run
of 30 fixed-seed samples at each corner that their Conditions column names.
They give the mean minus and plus three sigma, or after trim the absolute mean
plus three sigma. The power row is set at typical alone, as the specification
states it. Each limit is the specification's, or the project's own where the
row is marked so in the sign-off configuration (trim LSB, TRIM_HALF step, best
code, port peak). The Source column names the run and the netlists, where
"extracted LNA" means the LNA from its drawn layout with every other block
from its schematic with estimated wire and MIM plate loads.

The table and the list of runs are written by ``scripts/datasheet.py``
(``make datasheet``) from the ``values.csv`` that each run leaves.

.. begin generated characteristics

   Generated by scripts/datasheet.py (make datasheet) from the runs listed below.
   Edit the script or rerun it, never these lines.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Input match, differential S11
     - 3.1 to 5 GHz, worst point, 100 ohm, 5 corners
     - -8.19
     - -8.02
     - -7.71
     - dB
     - at most -7
     - run 1, extracted LNA, other blocks schematic
   * - Noise figure
     - 3.1 to 5 GHz, worst point, source at 290 K, 5 corners
     - 4.37
     - 4.76
     - 5.31
     - dB
     - at most 6
     - run 1, extracted LNA, other blocks schematic
   * - Noise figure at 4 GHz (stretch)
     - 4 GHz, 5 corners
     - 4.20
     - 4.58
     - 5.11
     - dB
     - at most 5 (stretch)
     - run 1, extracted LNA, other blocks schematic
   * - RF gain, port to squarer input
     - 5 GHz, 5 corners
     - 15.86
     - 18.73
     - 20.70
     - dB
     - at least 10
     - run 1, extracted LNA, other blocks schematic
   * - Detector step
     - 1011 burst, -30 dBm peak, smallest of three pulses, 5 corners
     - 28.7
     - 54.5
     - 81.1
     - mV
     - at least 20
     - run 1, extracted LNA, other blocks schematic
   * - Port peak voltage
     - first monocycle, -30 dBm, 5 corners
     - 8.95
     - 9.44
     - 10.06
     - mV
     - 7 to 13
     - run 1, extracted LNA, other blocks schematic
   * - Supply power
     - idle, 1.2 V, 27 C, tt_1p20v_27c only
     - n/a
     - 5.41
     - n/a
     - mW
     - at most 8
     - run 1, extracted LNA, other blocks schematic
   * - Output offset before trim
     - code 16, mean and 3 sigma, 5 corners, 30 samples
     - -36.1
     - -1.2
     - 33.6
     - mV
     - none, reported
     - run 1, extracted LNA, other blocks schematic
   * - Output offset after trim
     - best code, abs(mean) plus 3 sigma, 5 corners, 30 samples
     - 4.3
     - 5.0
     - 5.0
     - mV
     - -8 to 8
     - run 1, extracted LNA, other blocks schematic
   * - Best trim code
     - mean and 3 sigma, 5 corners, 30 samples
     - 9.2
     - 16.3
     - 23.4
     - -
     - 6 to 26
     - run 1, extracted LNA, other blocks schematic
   * - Trim LSB
     - output step per code, 5 corners
     - 4.87
     - 5.03
     - 5.03
     - mV
     - 3 to 6
     - run 1, extracted LNA, other blocks schematic
   * - TRIM_HALF step
     - at the best code, share of the LSB, 5 corners
     - -0.521
     - -0.497
     - -0.485
     - -
     - -0.6 to -0.4
     - run 1, extracted LNA, other blocks schematic
   * - Common-mode loop phase margin
     - port terminated, floating or shorted, 5 corners
     - 61.0
     - 66.5
     - 68.9
     - deg
     - at least 45
     - run 1, extracted LNA, other blocks schematic
   * - LNA loop phase margin
     - 180 means no unity crossing, 5 corners
     - 180.0
     - 180.0
     - 180.0
     - deg
     - at least 45
     - run 1, extracted LNA, other blocks schematic
   * - Supply rejection, output move per VDD move
     - 30 mV step with a 1 ns edge, or 20 mV at 10 MHz, 5 corners
     - 0.81
     - 1.22
     - 1.27
     - mV/mV
     - at most 0.1
     - run 1, extracted LNA, other blocks schematic
   * - Supply ripple rejection, output move per VDD move
     - 20 mV at 10 MHz, 5 corners
     - 0.11
     - 0.23
     - 0.23
     - mV/mV
     - at most 0.5
     - run 1, extracted LNA, other blocks schematic
   * - Start-up settling
     - after a 1 us supply ramp, IBIAS on time or 1 us late, 5 corners
     - 276
     - 321
     - 990
     - ns
     - at most 1000
     - run 1, extracted LNA, other blocks schematic
   * - Model step against the chain
     - one -30 dBm monocycle, absolute difference, 5 corners
     - 0.33
     - 0.33
     - 4.85
     - %
     - at most 15
     - run 1, real-number model fitted at each corner, against the chain with the extracted LNA
   * - Wake-up time
     - from EN rising until OUTP-OUTN stays within 1 mV of its continuous baseline, 5 corners
     - 9.90
     - 16.13
     - 19.94
     - ns
     - at most 10
     - run 1, extracted LNA, other blocks schematic
   * - Detector step after wake-up
     - -30 dBm pulse 10 ns after EN rises, 5 corners
     - -63.7
     - 44.6
     - 74.6
     - mV
     - at least 20
     - run 1, extracted LNA, other blocks schematic
   * - Step after wake-up against continuous
     - same pulse with EN held high, 5 corners
     - -1.666
     - 0.824
     - 1.031
     - -
     - 0.9 to 1.1
     - run 1, extracted LNA, other blocks schematic
   * - Standby power
     - EN low, settled, tt_1p20v_27c only
     - n/a
     - 0.655
     - n/a
     - mW
     - at most 0.65
     - run 1, extracted LNA, other blocks schematic
   * - Average power, duty-cycled
     - EN high 20 ns of each 100 ns bit, tt_1p20v_27c only
     - n/a
     - 1.624
     - n/a
     - mW
     - at most 1.6
     - run 1, extracted LNA, other blocks schematic

The runs behind the table and the plots:

.. list-table::
   :header-rows: 1

   * - Run
     - Configuration
     - Command
     - Commit
     - Netlists
     - Recorded
   * - run 1
     - signoff/uwb_rx.toml
     - ``signoff run signoff/uwb_rx.toml``
     - a3ce850
     - extracted LNA, other blocks schematic
     - 2026-12-23 16:11 UTC
   * - run 2
     - benches/plots/datasheet.toml
     - ``signoff sim -j 2 benches/plots/datasheet.toml rf_sweep step_power --corner tt_1p20v_27c,ss_1p08v_70c_rlow --out build/datasheet/plots``
     - 4176b27
     - extracted LNA, other blocks schematic
     - 2026-12-23 17:03 UTC

.. end generated characteristics

The sign-off holds every row at one more corner, fast nMOS at 1.08 V and
70 C with high resistors (ff_1p08v_70c_rhigh), which lies inside the
operating conditions but outside the five above. There run 1 (extracted
LNA, other blocks schematic) read the worst S11 of all six corners
(-7.63 dB). The least detector step stays at ss_1p08v_70c_rlow (28.7 mV),
and ten mismatch samples there give 24.1 to 30.7 mV.

A 20 mV, 10 MHz ripple on VDD moves OUTP-OUTN by at most 0.26 mV per mV.
A 30 mV supply step with a 1 ns edge moves it by 0.81 to 1.27 mV per mV
for a few nanoseconds, against the project's own target of 0.1, so a fast
supply step can read as a pulse. That row is open (supply bench in run 1).

The LNA's differential loop never reaches unity gain, so its phase margin
reads 180 degrees, which means that there is no crossing. Its peak loop gain
is -14.6 to -13.7 dB over the six corners, the worst of three port states
at each (lna_loop bench in run 1, extracted LNA). The noise figure is from ``.noise`` with the source
resistors at 290 K. ngspice devices are silent in a transient, so the
detector waveforms below carry no noise.

Typical performance curves
--------------------------

Each plot is written by ``scripts/datasheet.py`` and names, in its bottom
line, the configuration, bench, corners and commit of the run that made it.

.. figure:: datasheet_match_noise.png

   Differential input match and noise figure across the band at the five
   corners (lna_rf bench). The dashed lines are the specification's limits
   of -7 dB and 6 dB.

.. figure:: datasheet_rf_gain.png

   Voltage gain from the antenna port to the squarer input at typical and
   at ss_1p08v_70c_rlow, the corner with the least detector step (rf_sweep
   curve bench). The dots are the sign-off rf_gain bench at 5 GHz and the
   dashed line its 10 dB limit. In run 2 the gain peaks near 0.6 GHz,
   17 to 18 dB above its value at 5 GHz, so a strong interferer below
   3.1 GHz is amplified more than the wanted pulses and must be filtered
   ahead of the port.

.. figure:: datasheet_detector.png

   Output OUTP-OUTN for the bits 1011 at 10 Mb/s, one 4 GHz monocycle of
   -30 dBm available peak power for each 1, at typical and at
   ss_1p08v_70c_rlow (detector bench, trim code 16). The step is read from
   the baseline before the burst.

.. figure:: datasheet_step_power.png

   Step of the first pulse against the available peak power at the port
   (step_power curve bench). The step follows a square law at low levels,
   10 dB of step for 10 dB of power, and compresses above about -30 dBm.
   The open squares are the sign-off detector bench (smallest of three
   pulses) and the dashed line its 20 mV limit, which holds at -30 dBm.

.. figure:: datasheet_offset.png

   Output offset with no input for each mismatch sample at typical, at
   code 16 (before trim) and at the best code of a DC sweep (after trim).
   The dashed lines are the specification's 8 mV.

Offset calibration
------------------

The untrimmed output offset is set mostly by threshold mismatch in the
squarer and the baseband pair, and it must be trimmed once after power-up.
The DAC's code is the TRIM pins. Code 16 applies no correction, and each
step of the code moves OUTP-OUTN by one LSB (see the trim LSB above), so the
32 codes span about -16 to +15 LSB around the untrimmed offset. The best
code is the one that leaves the smallest magnitude of OUTP-OUTN with no
input.

The start-up calibration logic finds that code by a 5-step
successive-approximation search, MSB first, with TRIM_HALF asserted:

#. Wait until the supply and IBIAS have settled and no pulse is expected.
#. Assert TRIM_HALF and start from code 0.
#. For each bit from TRIM4 down to TRIM0, set the bit, wait for the output
   to settle, and clear the bit again if the slicer reads OUTP-OUTN above
   zero.
#. Release TRIM_HALF and hold the code.

The search reads only the sign of OUTP-OUTN from the system's slicer, which
is outside this IP, so the slicer's own offset adds to the residual. With
TRIM_HALF asserted during the search and released at the end, the result
rounds to the nearest code in place of truncating. The residual is then at
most the larger of h and 1 - h times the LSB, where h is the half step
(about 0.5), plus the slicer offset. A search without TRIM_HALF would
truncate, and its residual, uniform over one LSB, would reach 1.37 LSB as
absolute mean plus three sigma (7.5 mV at a 5.5 mV LSB) before any slicer
offset, against the specification's 8 mV.

The logic runs from the 10 MHz bit clock and holds each trial code for four
clock periods (400 ns). The whole search takes 20 periods, about 2 us from
the release of reset, after which TRIM_HALF falls and done is asserted. The
judged slicer bit is sampled 200 ns after the trim pins move, against a
settling of OUTP-OUTN into 0.1 mV within 9.4 ns of a full-scale trim step at
ss_1p08v_70c (trim_settle deck of ``make cosim``, extracted LNA and schematic
blocks). The
ports, the exact sequence and the checks are given on the Offset
calibration page.

The search was co-simulated with the transistor chain (``make cosim`` at
commit 0e89fad, extracted LNA and schematic blocks, Icarus
in ngspice through d_cosim, with an ideal slicer that belongs to the bench)
at typical and at four mismatch samples. It landed within the residual bound
in all five runs, as the Offset calibration page records.

Duty-cycled operation
---------------------

With EN held high the receiver runs continuously, and every figure above
applies. For 10 Mb/s reception with the RF path on only around each
expected pulse, your bit timing raises EN about 10 ns before the pulse is
due and lowers it after your slicer has sampled, for a window of about 20 ns
in each 100 ns bit. EN is buffered inside the IP. While it is low the LNA and
both gain-stage pairs carry no current, and the bias block, the squarer with
its replica, the baseband amplifier and the trim DAC stay on, so the trim
code stays valid. The clamps that hold the coupled gates release about 3.5 ns
after EN rises, a delay made by long-channel inverters.

The supply needs the on-chip decoupling of 100 pF behind about 3.3 ohm
(0.068 mm2), which damps the package's 1 nH against the current step at
each wake.

.. list-table::
   :header-rows: 1

   * - Figure (wake bench in run 1, extracted LNA, other blocks schematic)
     - Typical
     - Worst corner
     - Target
   * - Wake-up time, EN rising until OUTP-OUTN stays within 1 mV
     - 16.1 ns
     - 19.9 ns (ss_1p08v_0c, ss_1p08v_70c)
     - 10 ns at most
   * - Step of a -30 dBm pulse 10 ns after EN rises
     - 44.6 mV
     - -63.7 mV (ss_1p08v_0c)
     - 20 mV at least
   * - Standby power, EN low
     - 0.655 mW
     - n/a
     - 0.65 mW at most
   * - Average power, EN high 20 ns of each 100 ns bit
     - 1.624 mW
     - n/a
     - 1.6 mW at most

The duty-cycled mode does not meet its targets yet. The LNA's outputs fall
to its core node in standby, and their common mode is still recovering when
the gain stage's couplings are released, so the output has not settled
within the window and a pulse 10 ns after EN reads low, or negative at the
slow, cold corners. Use continuous mode (EN high) until this is resolved.

.. figure:: datasheet_wake.png

   OUTP-OUTN through a window without a pulse and one with a pulse, against
   the same pulse with EN held high, at typical and at the corner with the
   longest wake (wake bench, generated by scripts/datasheet.py).

Bit-error rate
--------------

The bit-error curves come from the real-number model of the receiver, whose
gain, bandwidth, noise, detection law and offset are taken from block
benches at the same corner (``make ber`` at commit e1d8956, continuous mode). The slicer is assumed calibrated
on a preamble of zeros, with its threshold at half the noise-free step above
the preamble's mean output. A bit-error ratio of 1e-3 needs -37.4 dBm of
available peak power at typical and -35.3 dBm at ss_1p08v_70c_rlow, the
corner with the least step against the baseband noise. The model agrees with
the transistor chain within 5.0% on the -30 dBm step at every corner (row
model_agreement in run 1), but
reads 8 to 10% low at -40 dBm, so these powers are pessimistic by about
0.3 to 0.5 dB. The Bit-error ratio page gives the whole curves and the run
that made them.

.. figure:: ber.png

   Bit-error ratio against available peak power from the real-number model
   at typical and at ss_1p08v_70c_rlow (``make ber``, generated by
   scripts/model_ber.py).

Layout
------

.. figure:: lna_layout.png

   The drawn LNA with its common-mode loop, common-centroid with dummies,
   from the PDK's PCells. It is clean in the PDK's KLayout DRC and LVS
   decks, and its extracted netlist (capacitance only) stands in for its
   schematic in every bench of the chain. The other blocks are not drawn
   yet.

Known limitations
-----------------

- The noise figure at 4 GHz misses the 5 dB stretch goal at the slow, hot
  corners.
- The gain stage holds two resistively loaded pairs in cascade, where the
  statement of work names one.
- Only the LNA is drawn. Every other block is a schematic with estimated
  wire and plate loads.
- The duty-cycled power-down between pulses is built, but its wake-up time,
  the step 10 ns after EN rises, and its standby and average power miss
  their targets (Duty-cycled operation).
