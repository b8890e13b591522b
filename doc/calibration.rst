Offset calibration
==================

The offset calibration logic trims the receiver's baseband offset once,
after reset. It runs a successive-approximation search over the trim code
TRIM[4:0] with TRIM_HALF asserted, so that the search rounds to the
nearest code instead of truncating, and it releases TRIM_HALF at the end.
Its only input from the chain is one bit, the sign of OUTP-OUTN, which
the system's slicer gives. The slicer is not part of this IP.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - Receiver bit clock, 10 MHz
   * - rst_n
     - in
     - Asynchronous reset, active low. The search starts when it is released
   * - slicer
     - in
     - Slicer bit, high when OUTP-OUTN is above zero. Synchronized by two flip-flops
   * - trim[4:0]
     - out
     - Trim code to TRIM0 to TRIM4. Code 16 (10000) during reset
   * - trim_half
     - out
     - To TRIM_HALF. High during reset and the search, low once done is asserted
   * - done
     - out
     - Asserted when the code is final, and held until the next reset

Sequence and timing
-------------------

In reset the logic drives code 16 with TRIM_HALF high, which is the first
trial. After reset is released, each of the five trials (bit 4 down to bit
0) holds its code for ``SETTLE_CYCLES`` clock periods, four by default, or
400 ns at 10 MHz. At the last clock edge of a trial the synchronized slicer
bit is judged. A high bit means that OUTP-OUTN is above zero, so the trial
bit is cleared. The next lower bit is set as the next trial on the same
edge. After bit 0, TRIM_HALF falls and done is asserted. The whole search
takes 5 x 4 = 20 periods, about 2 us from the release of reset.

Because the slicer bit passes two synchronizer stages, the bit that is
judged was sampled two periods (200 ns) after the trim pins moved. On
transistors at ss_1p08v_70c, the slowest corner, OUTP-OUTN settles into
0.1 mV within 9.4 ns of a full-scale trim step (trim_settle bench, below),
which leaves a factor of 20 for the slicer's own settling. A slower clock
only lengthens the wait.

With TRIM_HALF asserted, each trial sees OUTP-OUTN lowered by h LSB, where
h is the half step (0.485 to 0.521 over the corners in the offset bench).
The search therefore ends at the code whose residual after the release lies
between -(1 - h) LSB and h LSB, less the slicer offset. The residual is at
most the larger of h and 1 - h times the LSB, plus the slicer offset. Where
the offset lies beyond the trim range, the search ends at code 0 or code 31.

Checks
------

You run the calibration bench with ``signoff sim signoff/uwb_rx.toml
calibration`` (rows calibration_bench and calibration_reset). It runs the
logic around the real-number model of the receiver for every case in the
calibration case file: offsets on both
signs, at both ends of the trim range, beyond it, and 10 uV to either side
of the decision edges. It runs each case at the two ends of the offset
bench's LSB and half step over the corners, with an assumed slicer offset
of +1 mV and of -1 mV. It judges the residual against the bound above, and
a case beyond the range by its end code. The reset test in Icarus fails
on any output bit that is X or Z in reset, after reset, and after a reset
in the middle of a search.

``make cosim`` runs the search once more on the transistor chain, with the
logic co-simulated in Icarus through ngspice's d_cosim, and rewrites this
page, so edit the script or the benches, never the page. The bench's own
slicer, an ideal sign decision with no offset, reads OUTP-OUTN, so the
bound holds without a slicer term. The deck first drives codes 0, 31 and
16 and then code 16 with TRIM_HALF high, to read the LSB and the half step
of the same mismatch sample, and then hands the trim pins to the logic. It
runs at typical without mismatch and over fixed-seed mismatch samples. The
LNA is its extracted layout and the other blocks are schematics.

Results
-------

Run of 2026-12-23 01:28 UTC, commit 0e89fad (``make cosim``), extracted LNA and schematic blocks.

The search landed within the bound in every one of 5 runs.

.. list-table::
   :header-rows: 1

   * - Run at tt_1p20v_27c
     - Untrimmed (mV)
     - Code
     - Residual (mV)
     - Bound (mV)
     - LSB (mV)
     - Half step (LSB)
     - Search (ns)
     - Verdict
   * - nominal
     - 0.08
     - 16
     - 0.077
     - 2.789
     - 5.546
     - -0.497
     - 1927
     - pass
   * - sample 1
     - 25.51
     - 11
     - -2.443
     - 2.794
     - 5.584
     - -0.500
     - 1927
     - pass
   * - sample 2
     - 2.44
     - 16
     - 2.438
     - 2.815
     - 5.589
     - -0.496
     - 1927
     - pass
   * - sample 3
     - -9.90
     - 18
     - 1.603
     - 2.891
     - 5.743
     - -0.497
     - 1927
     - pass
   * - sample 4
     - -0.65
     - 16
     - -0.654
     - 2.721
     - 5.422
     - -0.498
     - 1927
     - pass

Settling of OUTP-OUTN into 0.1 mV after a trim step (trim_settle bench, the worst of a step
from code 15 to 16, 16 to 0, 0 to 31 and the release of TRIM_HALF at code 31), nominal:

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling (ns)
     - LSB (mV)
     - Half step (LSB)
   * - ss_1p08v_70c
     - 9.34
     - 5.535
     - -0.504
   * - ss_1p08v_0c
     - 8.57
     - 5.437
     - -0.518

signoff's verdicts on the rows of the co-simulation configuration follow. signoff calls a
run on the schematic when any block in it is a schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Verdict
     - Figure
   * - trim_settle
     - met on the schematic
     - 9.34484 ns (at most 200) at ss_1p08v_70c; 2 values from 8.5745 to 9.3448
   * - cosim_residual
     - met on the schematic
     - 2.71187 mV (at least 0) at tt_1p20v_27c
   * - cosim_residual_mismatch
     - met on the schematic
     - 0.351115 mV (at least 0) at tt_1p20v_27c sample 1; 4 values from 0.35112 to 2.0667
