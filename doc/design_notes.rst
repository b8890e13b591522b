Design notes
============

Each entry records a failure met while the design was built, with its cause
and its fix. Figures name the run that produced them. All figures here come
from schematic simulations unless an entry says otherwise.

Squarer current drifted with its drain voltage
----------------------------------------------

The first squarer ran 33 uA per device instead of 20 uA. In weak inversion at
L = 0.3 um the drain current rose 1.7 times between a Vds of 0.3 V and 0.9 V,
so the bias diode, whose drain sits at its gate, no longer set the current of
devices whose drains sat near VDD. Both pairs now have a cascode, biased by a
stacked quarter-size replica in the IBS path, and each device carries 20.2 to
20.6 uA at every corner (block bench, schematic).

Cascode bias from a resistor spread across corners
--------------------------------------------------

A cascode gate biased through an rhigh resistor from VDD let the squarer
current swing from 18.3 to 21.6 uA across the corners, and a stacked cascode
at L = 0.13 um lifted the IBS pin to 0.78 V at typical. An L = 0.3 um cascode
stacked in the IBS path holds the pin at 0.74 V or less at ss, 1.08 V, 0 C.

Gain stage gain lost in coupling dividers
-----------------------------------------

The first gain stage gave 7.4 dB from its input to the squarer gates at
4 GHz. The 1 pF input coupling capacitor against the pair's 0.23 pF Miller
input, the 0.5 pF squarer coupling against its 45 fF gate, and a tail 12% low
from the mirror's drain-voltage difference each cost gain. The coupling
capacitors are now 3.75 pF and 2 pF, the tail has 190 fingers against the
2 um reference, and the load drop is 0.54 V, which gives 10.0 dB (block bench
with the real squarer as load, schematic, tt_1p20v_27c).

Gain stage short of its 11 dB budget
------------------------------------

Sweeps of the pair width (60 to 130 um), length (0.13 to 0.2 um), current (3.4
to 5.2 mA) and load drop (0.5 to 0.58 V) peaked at 10.5 dB. At L = 0.13 um each
device's output resistance is 0.88 kOhm against a 0.3 kOhm load, and the gate
overlap capacitance loads both the input and the output. More current does not
help, because the width grows with it.

Squarer k2 below its budget
---------------------------

At 20 uA in 7.8 um2 with L = 0.3 um the squarer devices sit in moderate
inversion (gm/Id near 24), and k2 is 2.2 mA/V2 against the 3.8 mA/V2 of the
budget (block bench, schematic, tt_1p20v_27c). A squarer at 10 uA per device
with a 9 kOhm load was tried on the whole chain and gave a smaller detector
step (9.8 mV against 11.0 mV, detector bench, tt_1p20v_27c), because the
squarer output pole fell below the baseband low-pass. The 20 uA design stays.

LNA gain lost in the gain stage's Miller capacitance
----------------------------------------------------

The first whole chain gave 16.3 dB from the port to the squarer gates at
4 GHz, about 6 dB of it from the LNA, and a detector step of 10.6 mV against
the 30 mV row (rf_gain and detector benches, schematic, tt_1p20v_27c). The
gain stage presented about 0.21 pF per side, mostly the Miller multiple of
its pair's gate-drain overlap, and with the LNA's own drains this left about
120 ohm of load at 4 GHz. Cross-coupled 37 fF MIM capacitors from each gate to
the opposite drain now cancel the overlap. The gain rose to 18.6 dB at
typical and 17.0 dB at ss_1p08v_70c, and the step to 18.0 mV at typical.
Capacitors of 55 fF gave 19.3 dB but over-neutralize the pair, so they were
not kept.

Noise temperature of the source resistors
-----------------------------------------

A source resistor given ``temp=16.85`` was expected at 290 K, but this
ngspice takes a resistor's noise temperature as its ``temp`` plus 27 C at
every circuit temperature, so it ran at 317 K and flattered the noise figure.
The lna_rf bench now uses ``temp=-10.15``. A matched 290 K resistive load in
place of the LNA reads 3.0103 dB at three corners, and the source noise
temperature measured 290.0 K at tt_1p20v_27c and ss_1p08v_70c.

LNA top current sources at the edge of saturation
-------------------------------------------------

With 30/0.3 um top pMOS devices the source-drain voltage was 0.27 V against a
saturation voltage of 0.27 V at typical. They are now 48/0.3 um, and the
replica resistor that stands in for their drop is 16 kOhm (0.32 V).

LNA bias mirrors off by 20%
---------------------------

The low-voltage nMOS changes its current by about 5% per 100 mV of drain
voltage even at L = 2 um, so the IBL mirrors, whose drains sit at very
different voltages, were off by about 20%. The mirror widths were retuned at
L = 2 um against the measured currents.

LNA devices in triode at ss, 1.08 V, 0 C
----------------------------------------

The error amplifier's tail had 0.14 V across it against a 0.17 V saturation
voltage, and the sink for the pMOS gate bias was in triode. Wider IBL mirror
devices, an 80 um error amplifier pair and a 48 um main pMOS, which lifts the
pMOS gate bias, mend both.

Common-mode loop phase margin
-----------------------------

A plain 1 pF dominant-pole capacitor gave 41 degrees of phase margin. A
2.5 pF capacitor with a 1 kOhm series resistor, whose zero sits below the
crossover, gives 63 to 77 degrees (cmfb_loop bench, schematic, four corners).

One MIM capacitor per input leg is not enough
---------------------------------------------

The kit's MIM capacitor stops near 8 pF in one instance, so each input
coupling capacitor is two 4.9 pF instances in parallel (9.7 pF per leg).

LNA gain short of its budget
----------------------------

The LNA gives 8.9 dB at 4 GHz at typical against the 14 dB of the budget
(lna_rf bench, schematic). Its gain is about 2G over the admittance of its
load, and 2G is held near 15 mS by the input match. Each output sees about
206 fF, of which the gain stage input is 144 fF. With a purely capacitive
load the LNA gives 13.9, 11.0, 8.8 and 7.0 dB for 50, 100, 150 and 200 fF per
side. More current helps little, because the match limits G: at 1.24 mA the
gain is 11.9 dB with S11 at -8.5 dB, and at 1.9 mA it is 13.7 dB with S11 at
-5.8 dB, which fails the specification's row.

A higher Rf leaves the LNA loop probe with no signal
----------------------------------------------------

With Rf = 6 kOhm the differential loop gain at 100 MHz fell to -20.15 dB at
ss_1p08v_70c, below the -20 dB floor that marks a broken probe, and the
lna_loop run was void. Rf stays at 4 kOhm, at a cost of about 0.15 dB of
noise figure.

Start-up limited by the coupling networks
-----------------------------------------

The baseband output took 1018 ns after the supply ramp to settle within
2 mV at ss_1p08v_0c, against the 1000 ns row (startup bench, schematic). The
squarer gates, biased through 30 kOhm behind 2 pF, settled with a 135 ns time
constant, and the gain stage's 27 kOhm gate bias moved the common mode of the
squarer gates, which the replica pair does not see. Both bias resistors are
now 10 kOhm, and the output settles in 682 ns at the same corner. The extra
load on the RF nodes costs about 0.1 dB.

Gain stage pair too wide for the LNA
------------------------------------

With neutralization in place the 88 um gain stage pair still presented about
144 fF per side to the LNA. Pairs of 64, 48, 40, 32 and 24 um, each with its
neutralization capacitor scaled, raised the peak at the squarer gates from
53 to 78 mV at typical, with little change between 40 and 32 um. The pair is
now 40 um with 18 fF neutralization capacitors. The LNA gain at 4 GHz rose
from 8.9 to 12.2 dB (lna_rf bench, schematic, tt_1p20v_27c).

Gain stage at its headroom limit
--------------------------------

A 20% larger gain stage load raised the step at typical by 8% but not at
ss_1p08v_70c, where the pair's drain-source margin fell to 50 mV. Raising the
tail node by 35 mV through the replica resistor added 5% of tail current and
lost 4% of step at every corner, because the pair's output resistance fell.
Neither change was kept.

Detector step at ss, 1.08 V, 70 C
---------------------------------

The specification's detector_step row (20 mV at every corner) binds at
ss_1p08v_70c, where the squarer's k2 falls with the square of the thermal
voltage and the RF gain is about 1.3 dB below typical. The attempts, each on
the whole transistor chain with the detector bench (schematic):

#. Neutralization of the gain stage pair. The step at typical rose from 10.6
   to 18.0 mV, and read 12.3 mV at ss_1p08v_70c (that corner was not run
   before the change).
#. A 40 um gain stage pair in place of 88 um. The step rose to 17.1 mV at
   ss_1p08v_70c and 28.5 mV at typical.
#. A baseband gain of about 2.3 in place of 2.0 (degeneration resistor
   shortened), 32 um main pMOS devices in the LNA in place of 48 um, and the
   squarer at 30 uA per device with a 3 kOhm load. The step rose to 20.8 mV
   at ss_1p08v_70c and 34.1 mV at typical, in a trial run before the
   sign-off run.

Larger baseband gain was not pursued further, because it raises the
untrimmed offset in proportion and leaves the trim range short.

Detector step read high by the print step
-----------------------------------------

The burst transient of the detector bench ran with a 0.5 ns print step and
no maximum step, so ngspice crossed the output peak, which is about 1 ns
wide, in steps of up to 0.5 ns and read the step high. The transient now
has a maximum step of 20 ps. The stimulus's PWL breakpoints still force the
fine steps around each monocycle. At ss_1p08v_70c_rlow (detector bench,
schematic, one ngspice thread) the step read as follows, the 5 ps run
coming from a temporary copy of the bench:

.. list-table::
   :header-rows: 1

   * - Maximum step
     - step_mv
     - Against 5 ps
     - Run time
   * - none (print step 0.5 ns)
     - 10.519
     - +2.29%
     - 8 s
   * - 20 ps
     - 10.303
     - +0.18%
     - 34 s
   * - 5 ps
     - 10.284
     -
     - 137 s

The 20 ps bench takes well under the 2 minutes a corner of the CI budget.

LNA differential loop never reaches unity
-----------------------------------------

The lna_phase_margin row read 180 degrees at every corner, which looked like
a measured margin. The lna_loop bench now prints the peak loop gain and its
frequency for each port state (peak_loop_gain_db_open and so on) and over
all of them (peak_loop_gain_db, peak_loop_gain_hz), counts the unity
crossings (unity_crossings), and says in its log when a port state never
reaches unity. No port state crosses unity at any corner, so the 180
degrees means that there is no crossing (lna_loop bench, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak loop gain (dB)
     - At (MHz)
     - Loop gain at 100 MHz (dB)
   * - tt_1p20v_27c
     - -13.67
     - 188
     - -16.89
   * - ss_1p08v_70c
     - -13.75
     - 150
     - -17.52
   * - ss_1p08v_70c_rlow
     - -14.15
     - 200
     - -17.74
   * - ss_1p08v_0c
     - -13.41
     - 150
     - -16.99
   * - ff_1p32v_0c
     - -13.74
     - 224
     - -16.42

The peak is always with the port open. The floor check is unchanged, so a
loop gain below -20 dB at 100 MHz still voids the run.

Detector step missed at the hot crossings
-----------------------------------------

``make crossings`` ran every bench once at the eight crossings of the
specification's ranges, and the page Crossings holds every figure and
verdict. Every bench completed. The slow transistors at 1.32 V and 0 C meet
every row with either resistor corner. The detector_step row (20 mV) is
missed at all six hot crossings at 1.08 V (detector bench, schematic):

.. list-table::
   :header-rows: 1

   * - Crossing
     - High resistors (mV)
     - Low resistors (mV)
   * - ff_1p08v_70c
     - 12.06
     - 11.92
   * - sf_1p08v_70c
     - 15.78
     - 11.28
   * - fs_1p08v_70c
     - 14.68
     - 11.24

These misses sit beside the open detector_step row at the locked hot
corners (10.30 mV at ss_1p08v_70c_rlow and 16.45 mV at ss_1p08v_70c with the
20 ps bench), where the design review traced the loss to the squarer's k2,
which falls with temperature, and to the resistively loaded stages, which
lose gain with low resistors. Note that fast transistors with high
resistors (12.06 mV) read lower than the locked ss_1p08v_70c corner, so
slow transistors alone do not bound the hot end. The noise_figure_4g
stretch row (5 dB) is also missed at five hot crossings (5.04 to 5.30 dB,
lna_rf bench, schematic). Both wait for the redesigned gain stage, squarer
and bias, and the crossings will be run again on those cells.

LNA operating point under mismatch
----------------------------------

``make lna-mismatch`` ran the lna_op bench over 30 fixed-seed mismatch
samples at ss_1p08v_0c and ff_1p32v_0c on the schematic, and the page LNA
operating point under mismatch holds each device's least margin with its
sample. Every LNA device stays in saturation in every sample. The least
drain-source margin is 27.1 mV, on the top pMOS xmtb at ss_1p08v_0c
(sample 24), with the sink of the pMOS gate bias (xmbgp) at 28.0 mV at the
same corner. The differential output offset has a sigma of 8.60 mV at
ss_1p08v_0c and 9.27 mV at ff_1p32v_0c, so 4.5 sigma is 38.7 and 41.7 mV,
under the 50 mV that the 2 kOhm sensing resistors are sized for. The top
pMOS margin is thin, and a drawn LNA that adds drop in the top source or
supply wiring will take it first.

The run was repeated at commit 4dc6ede, after the lna_op bench took its
block currents from the bias block in place of ideal sources. Every device
still stays in saturation (least margin 24.4 mV at ss_1p08v_0c), but
the differential output offset now has a sigma of 11.5 mV at ss_1p08v_0c
and 12.4 mV at ff_1p32v_0c, so 4.5 sigma is 52 and 56 mV, beyond the 50 mV
budget (the own row lna_output_offset of that run, 11.1 mV of sigma). The
LNA itself did not change between the two runs. The bench now draws mismatch
for the bias block too, which moves the fixed-seed draw of every LNA device,
and 30 samples give a sigma only to about 13%, so part of the rise may be
the draw. The cause was not separated from the draw here, and the miss was
listed in signoff/pending as lna_output_offset until the change in the next
entry.

LNA output offset over its budget
---------------------------------

The offset was split by device with a one-off perturbation deck (not kept in
the project), on the lna_op circuit at ff_1p32v_0c without mismatch, on the
schematic. Each LNA device in turn had its threshold moved by the kit's
one-sigma figure (its delvto coefficient over the root of W times L), its
length by 2 nm and its width by 4 nm, the kit's one-sigma length and width
mismatch. The differential output offset moved by:

==========================  ==========  ===========  =====
Device (each side)          Threshold   Length       Width
==========================  ==========  ===========  =====
Core nMOS xmna, xmnb        4.28 mV     5.07 mV      0.03
Top pMOS xmta, xmtb         2.53 mV     2.28 mV      0.05
Core pMOS xmpa, xmpb        0.25 mV     0.58 mV      0.00
Bias, replicas, error amp   0.00 mV     0.00 mV      0.00
==========================  ==========  ===========  =====

Their root sum of squares over both sides is 10.6 mV against the 12.4 mV of
the 30-sample run. The core nMOS carries most of it: at 0.13 um, 2 nm of
length is 1.5% of its current, and its source resistor Rs (450 ohm, gm Rs
near 1.75) divides that only by 2.75. The bias block and the error amplifier
move only the common mode. Three ways were weighed. Lower sensing resistors
load the outputs at RF, and the step pays the LNA's gain twice. Longer top
pMOS devices add drain capacitance on TOPA, which reaches the input through
its 2 pF capacitor. A larger Rs divides the core nMOS's mismatch by more, and
costs only nMOS drain-source margin, which was 193 mV at ss_1p08v_0c, and some
input conductance. Rs was raised, with the replica resistor xrsrep scaled with
it so that the core current stays 0.32 mA. The trials, with lna-mismatch
(30 samples, schematic) and lna_rf and detector at ff_1p08v_70c_rhigh
(extracted LNA, signoff sim):

===========================  =========  =========  =========  ==========  ========
Trial                        Sigma      Sigma      Least      S11         Step
                             ss 0 C     ff 0 C     margin
===========================  =========  =========  =========  ==========  ========
450 ohm, before (4dc6ede)    11.5 mV    12.4 mV    24.4 mV    -7.38 dB    22.70 mV
1: 730 ohm, 2 by 5.4 um      9.02 mV    9.84 mV    20.5 mV    -6.97 dB    not run
2: 660 ohm, 2 by 4.8 um      9.52 mV    10.35 mV   24.4 mV    -7.06 dB    22.20 mV
3: 660 ohm, 4 by 9.6 um      9.56 mV    10.31 mV   24.4 mV    -7.07 dB    not run
===========================  =========  =========  =========  ==========  ========

The figures before the change come from the lna-mismatch run at 4dc6ede and
the CI run at 7cc3899. Trial 1 met the offset but missed the S11 row
(-7 dB) at the crossing corner: a larger Rs takes conductance off the input
node, whose capacitance then shows more. It also cut the margin of xmbgn,
the source into the nMOS gate replica, to 20.5 mV at ss_1p08v_0c, because
the replica's gate voltage rises with the drop on Rs. Trial 3 tested whether
the resistor's own mismatch mattered; an Rs of four times the area changed nothing,
so it was not kept. Trial 2 is kept: sigma 10.35 mV against 11.1 mV, S11
-7.06 dB against -7 dB at ff_1p08v_70c_rhigh, and a step of 24.86 mV against
25.02 mV at ss_1p08v_70c_rlow (detector, signoff sim). signoff run on
signoff/lna.toml passed with the drawn LNA, its worst extracted S11 -7.28 dB
at ss_1p08v_70c. Both margins are thin: S11 lost 0.32 dB at the crossing
corner, and the core current could be raised to win input conductance back
at the cost of the top pMOS margin.

The whole sign-off run at commit 0e89fad (``make signoff``, extracted LNA,
other blocks schematic) then passed every row. Against the CI run at
7cc3899, the worst S11 moved from -7.38 to -7.06 dB (ff_1p08v_70c_rhigh) and
at the locked corners from -7.64 to -7.28 dB (ss_1p08v_70c), the gain at
5 GHz fell 0.3 to 0.4 dB, the noise figure improved by 0.05 to 0.1 dB
(worst 5.73 dB at ss_1p08v_70c_rlow), the least step went from 22.70 to
22.20 mV, the common-mode loop's least phase margin from 69.5 to 67.4
degrees, and the trim and offset rows stayed within a few uV.

Planted fault in the common-mode loop
-------------------------------------

The fault cmfb_inputs_swapped swaps the common-mode error amplifier's
inputs: the gate of xmeas takes VREF and the gate of xmear takes CMS. The
loop then feeds back positively, and the LNA output common mode latches
(1.10 V at tt_1p20v_27c against its 0.54 V reference). The cmfb_loop bench
reads a DC loop gain of -66 to -102 dB at the five corners, below its 20 dB
floor, so it prints no phase margin and the cmfb_phase_margin row fails as
not measured. Without the patch it reads 47.4 to 55.2 dB and 71.5 to
77.4 degrees (cmfb_loop bench, schematic). signoff's faults check counts the
fault as caught by that row. The startup bench also refuses the latched
state, but it does so by ending ngspice with an error, which is a crash and
no catch, so the fault names cmfb_phase_margin.

Once the LNA was drawn, every bench of the chain simulates its extracted
netlist, and a patch to the schematic alone no longer reaches the benches.
The patch now swaps the same two gates in the layout script too, and the
fault rebuilds the layout, so the drawn LNA and its schematic carry the same
slip. With the patch the cmfb_loop bench read a DC loop gain of -83.7 dB at
tt_1p20v_27c on the extracted LNA and printed no phase margin.

Layout script ended without an error on a failed check
------------------------------------------------------

The layout script's own checks (a unit with the wrong stripe count, a net
without a track, colliding Metal4 stubs) called ``sys.exit``, which
``klayout -zz -r`` swallows, so ``make layout`` exited 0 and left the previous
GDS in place. The script now prints the error and leaves through
``os._exit(1)``.

pSD notch between adjacent pMOS units
-------------------------------------

The first drawn LNA had 24 pSD.b violations in the kit's KLayout deck. Each
pMOS PCell draws pSD 0.18 um beyond its active area, and units 0.5 um apart
left 0.14 um between them against 0.31 um. One pSD rectangle now covers every
unit of a well.

Core pMOS wells shorted through their tap rails
-----------------------------------------------

The four wells of the core pMOS row sit at one height, and each well's tap
rail was routed to its net's track, so the TOPA rail ran through the TOPB
rails and shorted TOPA to TOPB (signoff LVS: 9 pMOS against 10 in the
schematic). A well whose net has a bus in the row now reaches that bus
through one Metal1 strap beside its first unit. The first strap stopped
0.2 um short of the tap's Metal1 and left every core pMOS well floating (12
pMOS against 10), so the strap now turns onto the tap. Its via first sat
outside the strap's end (4 of V1.c1 in the kit's deck).

Output wiring over its budget and unmatched
-------------------------------------------

The first routing brought the drain stripes of both core rows down to
Metal2 buses below the fingers and out to tracks beside the cap columns.
Extracted by Magic, DRVN carried 38.9 fF and DRVP 45.1 fF, against a budget
of 25 fF for each output net with its OUTN or OUTP part. With the core
outputs joined on short tracks at the row ends and OUTN and OUTP kept on
their own buses, DRVN read 25.0 fF and DRVP 33.8 fF. Most of the rest was
coupling between each drain stripe and the source stripe beside it, which
grew with the stripe's run down to its bus, and the DRVP bus sat one pitch
further out than DRVN. The drain buses now run across the fingers on
Metal2, DRVN over the lower and DRVP over the upper part of each 1 um finger,
each 0.2 um wide, so no drain stripe leaves the active area. DRVN then read
22.3 fF with OUTN 1.8 fF (24.0 fF), and DRVP 21.7 fF with OUTP 1.7 fF
(23.4 fF). The first placement of these buses, 0.15 um inside the finger,
put their via pads 0.17 um from the gate strap (31 of M1.b), so they sit
0.17 um inside.

Kit LVS deck and the drawn taps
-------------------------------

The kit's KLayout LVS deck extracts a labelled ntap1 or ptap1 PCell as a tap
device between the tie and the well. Each core pMOS well then had a body net
of its own, so xmpa and xmpb each split in two, and every MOS body sat
behind a tap device that the schematic does not hold. The taps are still the
kit's PCells, placed flat without their ``well`` and ``sub!`` labels, so
that both decks see a plain well or substrate contact. The deck also read
no devices from ``cells/lna.spice``, because it takes MOS, resistors and
MIM cells as M, R and C elements and no ``;`` comments, and it exits 0 when
the netlists differ. ``layout/lvs_netlist.py`` writes the form that the
deck reads, and ``make lvs`` fails unless the deck's log reports a match.

S11 on the first extracted LNA
------------------------------

The sign-off run of ``signoff/lna.toml`` on the first complete layout missed
the specification's S11 of -7 dB at three of its four corners, with -6.67 dB
at ss_1p08v_70c (lna_rf, extracted). Each core node carried about 171 fF of
wiring in Magic's extraction, 121 fF of it to ground, against 20 fF of
estimate in the schematic, and each input port net (INP, INN) carried
46 fF. Most of this is fixed by the schematic. The Metal5 bottom plates of
xcinp1, xcinp2, xcsb and xcfa are all on COREP (the mirror cells on COREN),
which gives about 70 fF of plate area capacitance and about 20 fF of fringe
a side, and the nets that xcsb, xcfa, xcgna and xcgpa couple to the core
node add their own plates through 1 to 2 pF. The routing was the part that
could move. Every plate had its own stub to a Metal3 track, the input
capacitors' stubs ran 50 um under the inner column, and INP had a track of
its own. Now the plates that share a net are joined across the gaps between
cells (Metal5 for bottom plates, TopMetal1 for top plates), the input
capacitors' bottom plates meet the source capacitor's through one Metal5
bar, INP and INN stay on TopMetal1 and are labelled there, and the core rows'
source and gate buses sit 1.5 um apart. The top current sources now carry
TOPA and TOPB across their fingers, which cut the TOPA to TOPB coupling from
11.5 fF to 5.9 fF. Each core node then carries 143 fF (109 fF to ground)
and each input net 23 fF, and S11 is -7.26 dB at ss_1p08v_70c, the worst of
the five corners. The first Metal5 bar between the columns was drawn between
the plates' edges without reaching either, which left the input cells'
bottom plates apart from COREP and COREN (signoff LVS: 33 nets against 31).

Extracted LNA against the schematic
-----------------------------------

The drawn LNA replaces the schematic, which carried 25 fF of estimated
wiring on each output net, in every bench of ``signoff/uwb_rx.toml``. Magic
extracts 22.4 fF on DRVN and 1.8 fF on OUTN (24.1 fF for the joined output),
and 21.6 fF on DRVP and 1.7 fF on OUTP (23.3 fF), within the 25 fF budget
and within 0.8 fF of each other. The whole cell has 1097 fF of wiring
(lna.wiring_fF). The table gives the lna_rf, rf_gain and detector benches at
every corner, first on the schematic with its estimated wire loads, then on
the extracted LNA. S11 now has 0.26 dB of margin at its worst corner, and
the noise figure 0.04 dB at ss_1p08v_70c_rlow. The detector step loses 7 to
10% at every corner, so the rows detector_step and detector_step_typical,
already short on the schematic, stay open.

.. list-table:: Schematic with estimated wire loads / extracted LNA
   :header-rows: 1

   * - Corner
     - S11 (dB)
     - NF (dB)
     - Gain at 5 GHz (dB)
     - Step (mV)
   * - tt_1p20v_27c
     - -10.72 / -7.60
     - 4.64 / 5.15
     - 17.70 / 17.22
     - 28.34 / 25.85
   * - ss_1p08v_70c
     - -10.33 / -7.26
     - 5.17 / 5.73
     - 15.91 / 15.56
     - 16.67 / 15.48
   * - ss_1p08v_70c_rlow
     - -10.65 / -7.49
     - 5.42 / 5.96
     - 15.30 / 14.94
     - 10.52 / 9.71
   * - ss_1p08v_0c
     - -10.64 / -7.52
     - 4.36 / 4.85
     - 17.20 / 16.86
     - 36.79 / 34.30
   * - ff_1p32v_0c
     - -10.76 / -7.78
     - 4.33 / 4.79
     - 18.98 / 18.37
     - 38.81 / 34.97

Squarer in moderate inversion gains little from its bias
--------------------------------------------------------

The squarer ran 39 uA per device in 7.8 um2 (gm/Id near 21), where k2 no
longer grows with current. A trial copy of the bias block fed IBS and IBG from
ideal current sources scaled per corner, to see what the bias laws alone could
give (detector bench, schematic, 25 fF on each LNA output). None of these
trials was kept.

====================================  =====  =====  =====  =====  =====
Trial (step_mv)                       tt     ss 70  rlow   ss 0   ff 0
====================================  =====  =====  =====  =====  =====
fixed 10 and 20 uA                    26.8   16.8   10.4   37.1   34.3
squarer as T squared over R           26.8   17.6   11.8   33.3   33.2
and gain stage as 1 over R            26.8   16.8   12.7   31.4   36.2
====================================  =====  =====  =====  =====  =====

Scaling the squarer current by 0.5, 1, 1.5 and 2 gave 19.3, 26.8, 29.1 and
28.7 mV at typical (7.5, 10.4, 11.9 and 11.7 mV at ss_1p08v_70c_rlow). The
T-squared law only pays once the squarer is in weak inversion, and bias alone
leaves ss_1p08v_70c_rlow near 13 mV against the 24 mV target.

More current in the one gain pair
---------------------------------

With the load drop held, 1.3 times the tail current gave 19.7, 19.3 and 18.7 dB
from the port to the squarer gates at 4 GHz for pairs of 40, 52 and 64 um,
and 1.6 times gave 19.4, 19.1 and 18.6 dB, against 19.95 dB at 3.4 mA (AC
trial on the whole chain, schematic, tt_1p20v_27c). The load conductance grows
with the current faster than gm does, and a wider pair loads the LNA. The
spare power cannot raise the gain of one pair.

Second gain pair
----------------

A second resistively loaded pair behind the first, at the same current density
and sharing its gate bias, raises the RF gain where the first pair cannot.
With the first pair unchanged and fixed bias currents, a 2 mA second pair gave
174 mV at typical and 52.1 mV at ss_1p08v_70c_rlow but 7.8 mW, a 1.4 mA pair
gave 149 and 42.7 mV, and a 1.0 mA pair gave 124 and 34.8 mV with 25.3 dB to
the squarer gates at 4 GHz (detector and AC trials, schematic). The gain
stage now holds both pairs, with a 1 mA second pair.

Note that this departs from the single pair that the architecture names for
the gain stage, so it needs the architecture's review. The squarer now sees
about 180 mV differential at typical, and the step at -30 dBm is 1.15 times
the square-law extrapolation from -36 dBm (22.97 mV at half the EMF,
detector trial, schematic, tt_1p20v_27c), 1.09 times at ss_1p08v_70c_rlow.

Bias laws for the step and the trim
-----------------------------------

The bias block now holds a PTAT core (nUt ln 4 across rppd, 12 uA a unit at
typical) fed by a start-up current of about 2 uA from the 50 uA reference.
Its outputs set these currents:

============  =====================================  ========================
Output        Law                                    Reason
============  =====================================  ========================
IBG           PTAT over rppd                         gain pair load drop near
                                                     0.55 V at 1.08 V and
                                                     gm that holds when hot
IBS           two PTAT units less one fixed unit     squarer k2 held against
                                                     the thermal voltage
IBB           PTAT over rppd                         baseband gm times the
                                                     degeneration held
IBL, IBD      fixed                                  LNA and trim DAC as
                                                     before
============  =====================================  ========================

IBS reads 7.3 uA at ss_1p08v_0c and 11.6 uA at ss_1p08v_70c, a ratio of 1.58
against 1.58 for the square of the absolute temperatures (bias block bench,
schematic). The squarer devices are 30/0.3 um (9 um2) at 19 uA each at
typical, with gm/Id of 25, and the squarer load is 5 kOhm.

PTAT core slow to start
-----------------------

The first core (40 and 160 um at L = 1 um, 1 uA start-up current) charged its
gates so slowly that the squarer current came up about 400 ns after the ramp,
and the startup bench read 970 ns at ss_1p08v_0c against the 1000 ns row
(schematic). Devices at L = 0.5 um with a 2 uA start-up current still read
939 ns. The rest was the squarer gate bias device, which carries a few
microamperes at ss_1p08v_0c and had to charge both 2 pF coupling capacitors. With 1 pF
coupling capacitors the startup bench reads 636 ns at ss_1p08v_0c.

Squarer drop with the T-squared current
---------------------------------------

At 28 uA per squarer device at typical, SQ sat at 0.76 V at
ss_1p08v_70c_rlow and 0.79 V at ss_1p08v_70c, below the 0.8 V of the headroom
budget (operating point, schematic). A wider gate bias device (20 um in place
of 15 um) sets 19 uA per device and holds SQ at 0.86 V at
ss_1p08v_70c_rlow. The step at that corner fell from 38.8 to 34.1 mV.

Gain stage power with the PTAT unit
-----------------------------------

When the PTAT unit came out at 12.3 uA the tail mirrors carried 4 mA and 1.2 mA,
and the chain drew 6.4 mA (7.7 mW) at typical. The first tail now has 320
fingers of 2 um in place of 380 and the loads are longer, so the drop is unchanged at
6.75 mW (power bench, schematic, tt_1p20v_27c). A longer replica resistor
(42 and 46 um in place of 38 um) raised the tail drains but cut the step at
typical from 89.5 to 78.6 and 65.1 mV, so it was not kept.

Trim LSB and offset
-------------------

With a PTAT-over-rppd tail, and gm times half the degeneration resistor near
one, the baseband gain no longer follows the sheet resistance, which had pulled the LSB to 2.9 mV at
ss_1p08v_70c_rlow. The unit current was then set by the length of the DAC's
degeneration resistor (offset bench, nominal, schematic):

=======================  ==========  ==================
xr_deg length            LSB range   Note
=======================  ==========  ==================
65 um, earlier squarer   4.17-4.75   too small
52 um, earlier squarer   4.90-5.58   ss_1p08v_0c low
49 um                    5.36-6.10   6.02 mV at typical
52 um                    5.14-5.85   kept
=======================  ==========  ==================

The untrimmed offset is now 1.7 to 2.6 LSB sigma at every corner, against 4.0
to 6.4 LSB at the three corners measured before, because the weak-inversion squarer at lower current and
the 24 um2 baseband pair carry less offset per LSB.

Results on the schematic chain
------------------------------

Each figure below comes from ``signoff sim`` on the schematic chain with 25 fF
on each LNA output. Offset figures are 30 mismatch samples a corner, given as
sigma, and the best code as mean minus and plus three sigma.

===============================  ======  ======  ======  ======  ======
Figure                           tt      ss 70   rlow    ss 0    ff 0
===============================  ======  ======  ======  ======  ======
detector step_mv                 79.9    37.7    34.1    63.1    129.6
rf_gain gain_5g_db               22.0    19.1    19.2    20.6    24.1
offset lsb_mv                    5.77    5.70    5.17    5.14    5.85
untrimmed sigma, mV              13.1    10.8    11.1    8.85    15.4
untrimmed sigma, LSB             2.27    1.89    2.15    1.72    2.63
best code, three sigma           8.9-21  9.7-21  8.9-22  10-21   7.5-23
trimmed, abs mean + 3 sigma, mV  5.37    6.07    4.61    4.27    5.77
startup settle_ns                446     622     462     636     255
power_mw                         6.75    5.20    5.99    4.12    8.81
===============================  ======  ======  ======  ======  ======

The power row holds at typical alone. At ff_1p32v_0c the PTAT-over-rppd
currents and the 1.32 V supply give 8.8 mW.

Ideal block currents in the LNA benches
---------------------------------------

The lna_rf, lna_loop, cmfb_loop and lna_op benches fed the LNA, the gain
stage and the squarer from ideal 20, 20 and 10 uA sources. Once the gain
stage and squarer took PTAT and near T squared currents from the bias block,
those sources no longer matched the chain (24.7 and 13.7 uA at typical), and
they stood in for an IP block between IP blocks. The four benches now take
every block current from the bias block, fed by the 50 uA reference as in
the chain. With the extracted LNA the lna_rf bench then read S11 of
-7.52 dB and a noise figure of 5.93 dB at ss_1p08v_70c_rlow, against -7.48
and 5.96 dB with the ideal sources.

Core node wiring of the drawn LNA
---------------------------------

The first layout left the extracted LNA with 0.26 dB of S11 margin at
ss_1p08v_70c and 0.04 dB of noise figure margin at ss_1p08v_70c_rlow. The
rework aimed at -8 dB and 5.8 dB at every corner and reached neither. At RF
every node of one side (INP, COREP, TOPB, FBA, GNA, GPA) is tied to the core
node through 1 pF or more, which is 40 ohm or less at 4 GHz, so each of them
loads the input about as much as the core node itself. Adding 50 fF to ground
a side on each of these nets in turn gave S11 between -6.66 and -6.73 dB and
a noise figure between 5.89 and 5.93 dB (lna_rf, ss_1p08v_70c, extracted
netlist of the first layout with the capacitors added by hand), and moving
20 fF from COREP to TOPB changed S11 by 0.01 dB. Flipping a MIM cell
therefore only moves its bottom plate within the side. Capacitance between
the two sides costs about twice as much as capacitance to ground.

The changes below cut what the wiring adds around the plates:

- xcsa and xcsb have their bottom plates on TOPA and TOPB, and xcfa and xcfb
  on FBA and FBB, in ``cells/lna.spice`` and in the layout. The input cells
  keep theirs on COREP and COREN, because 50 fF on INP cost 0.01 dB more S11
  than on COREP, and the gate cells keep theirs on the gates.
- The four top plates on each core node are joined by TopMetal1 bridges. The
  input cells' bottom plates form one Metal5 sheet and reach the source
  cell's top plate through TopVia1 in the gap between the columns.
- The near column runs gate, gate, source and feedback cell from the bottom,
  and each stub is placed where its net's buses are. This step alone cut the
  Metal3 of the five signal tracks on a side from 328 to 167 um.
- The bias nMOS mirror is split into two rows, each with half of every device
  in the same common-centroid order, so no row is wider than the core rows and
  the signal tracks sit 19 um nearer the core.
- Each core pMOS well is tied by a tap strip just below its unit and ends
  0.31 um around the active area, and the gate strap sits 0.3 um further out,
  so no bus or strap of the other side crosses a well. The wells are TOPA and
  TOPB, and wiring over them had coupled the two sides. TOPA to TOPB fell
  from 5.9 to 2.8 fF, and GPA to TOPA from 3.3 to 2.5 fF.
- The buses of each core row are 2.5 um apart instead of 1.5 um, and the top
  current sources sit directly above the core pMOS.
- FBA and FBB share one bus level in the feedback row, two pitches below VSS.
  FBA had run 50 um beside the sensing bus CMS (7.6 fF).

.. list-table:: Extracted wiring a side, first layout / reworked layout (fF)
   :header-rows: 1

   * - Net
     - Total
     - To ground
   * - COREP, COREN
     - 143.0, 143.7 / 117.9, 120.3
     - 108.6, 111.6 / 83.1, 87.5
   * - INP, INN
     - 22.9, 22.9 / 25.5, 25.5
     - 13.2, 13.2 / 12.3, 12.3
   * - TOPB, TOPA
     - 43.3, 41.5 / 42.7, 45.6
     - 11.0, 10.8 / 18.5, 21.4
   * - FBA, FBB
     - 23.5, 19.5 / 22.6, 22.7
     - 9.6, 11.1 / 17.9, 17.9
   * - GPA, GPB
     - 40.6, 37.4 / 31.7, 29.6
     - 21.6, 18.8 / 17.7, 15.9
   * - DRVN with OUTN
     - 24.1 / 23.2
     - 3.0 / 3.1
   * - DRVP with OUTP
     - 23.3 / 23.1
     - 3.4 / 3.5

Between the two sides the wiring now carries 12.8 fF, against 18.8 fF
before, and the whole cell 1013 fF (lna.wiring_fF) against 1097 fF. The
output nets stay within their 25 fF budget. The table gives the lna_rf and
rf_gain benches of ``signoff/uwb_rx.toml`` on the extracted LNA at every
corner, before and after the rework.

.. list-table:: Extracted LNA, first layout / reworked layout
   :header-rows: 1

   * - Corner
     - S11 (dB)
     - NF (dB)
     - Gain at 5 GHz (dB)
   * - tt_1p20v_27c
     - -7.60 / -7.97
     - 5.15 / 5.06
     - 17.22 / 17.28
   * - ss_1p08v_70c
     - -7.26 / -7.61
     - 5.73 / 5.64
     - 15.56 / 15.62
   * - ss_1p08v_70c_rlow
     - -7.49 / -7.86
     - 5.96 / 5.87
     - 14.94 / 15.00
   * - ss_1p08v_0c
     - -7.52 / -7.88
     - 4.85 / 4.76
     - 16.86 / 16.92
   * - ff_1p32v_0c
     - -7.78 / -8.16
     - 4.79 / 4.71
     - 18.37 / 18.43

The S11 row of ``signoff/lna.toml`` reads -7.97, -7.61, -7.88 and -8.16 dB
at its four corners, and DRC, signoff's LVS and the kit's LVS deck pass.
At ss_1p08v_70c the detector step reads 15.54 mV against 15.48 mV, the LNA
loop still has no unity crossing (peak -13.9 dB), and the common-mode loop
keeps 75.3 degrees (detector, lna_loop and cmfb_loop benches, extracted).
Both planted layout faults were regenerated against the new script. The
sensing resistor fault still fails LVS, and the swapped error amplifier
inputs still leave the cmfb_loop bench at a DC loop gain of -83.7 dB at
tt_1p20v_27c.

Removing ground capacitance from the core nodes of the reworked netlist by
hand shows what is still missing. S11 reaches -8 dB at ss_1p08v_70c with
about 28 fF less a side, and the noise figure reaches 5.8 dB at
ss_1p08v_70c_rlow with about 24 fF less. Of the roughly 180 fF that each
side carries to ground, about 105 fF are the Metal5 bottom plates and about
27 fF the edges of the TopMetal1 top plates, both set by the capacitor
values. Only about 45 fF a side is wiring, so the remaining margin must come
from the schematic, which should carry the plate capacitance in its
estimates. Some steps made things worse and were dropped, all on lna_rf at
ss_1p08v_70c (extracted):

- The core nMOS buses 1.2 um further from the fingers gave -7.48 dB against
  -7.52 dB, because DRVN moved away from COREP, a coupling that helps the
  match.
- A bus pitch of 3.5 um in the core pMOS row gave -7.520 dB against
  -7.525 dB at 2.5 um, since the longer stripes added more to ground than
  they saved.
- A 1 um Metal5 ring around every bottom plate, meant to catch the top
  plates' edge field, gave -7.57 dB against -7.61 dB.
- The gate resistors at their old place below the source resistors gave
  -7.60 dB, and the gate and feedback resistors both between the core pMOS
  and the top current sources gave -7.58 dB, against -7.61 dB.

Detection law at the -30 dBm level
----------------------------------

The squarer gates see about 186 mV differential at typical for a -30 dBm
pulse, so the chain is no longer a pure square law there. On the detector
bench at tt_1p20v_27c (schematic chain, extracted LNA) the -30 dBm burst gave
72.98 mV, and the same burst at -40 dBm (EMF times 0.3162) gave 8.37 mV, a
ratio of 8.72 in place of 10, or an amplitude exponent of 1.88. A model that
scales a small-signal k2 up from a low level would read the -30 dBm step
14.7% high. The model must take its detection law from a squarer bench run at
the pulse's own level.

Gain stage headroom at the hot crossings
----------------------------------------

The first pair's load drop is the PTAT core voltage times the tail to
reference ratio times the load over the core resistor. Both of the first two
grew with fast nMOS. At ff_1p08v_70c_rhigh the core gave 72.5 mV against
63.8 mV at ss_1p08v_70c_rlow, and the ratio was 142 against 126, because the
reference diode XMB sat at 0.35 V of drain while the tails sat at 0.23 V. The
first pair then ran 163 mV into triode and the detector step fell to 0.75 mV
(rf_gain and detector benches on the crossings, schematic gain stage with the
extracted LNA). The kit's MIM model also leaves out the bottom plate's
capacitance to the substrate, which the gain stage and squarer schematics did
not carry.

The steps below were tried in this order. Margins are Vds - Vdsat (the PSP
vdss) from an operating point of the rf_gain deck, and every figure is from
the schematic gain stage, squarer and bias with the extracted LNA.

===========================================  ==========================================
Step                                         Result
===========================================  ==========================================
plate parasitics, 1 pF input couplers,       ratio 156 at ff, 139 at ss. ff pair
rppd of two core voltages in XMB's drain     -237 mV, ss_1p08v_70c_rlow pair +6.6 mV.
                                             Dropped
XMBC cascode (1 um, gate at VB) on XMB       ratio 151 at ff, 153 at ss. The ratio
                                             term is gone, the core term is not
core devices at L = 1 um                     core 76.4 mV at ff, 70.5 mV at ss
                                             (1.08 apart against 1.14)
core devices at L = 2 um                     86.0 and 83.1 mV (1.035 apart), 30 %
                                             more current everywhere. Not kept
core devices four times wider                68.4 and 59.2 mV (1.155 apart). Not kept
tails 960 and 282 um, XMB 8 um               VB fell to 0.78 V, since XMN1 now fed
                                             half the replica current
XMN1 matched to XMB and cascoded (XMN1C),    ff tail 0.31 V, pair -102 mV. XMP2 was in
XMB 8.6 um                                   triode and VB sat near the supply
XMR 0.66 then 0.8 um, XRT 32, 34, 31 um      pair +62 mV at ff, +194 mV at ss, tails
                                             +66 mV or more. Step 23.14 mV at
                                             ss_1p08v_70c_rlow, 23.79 mV at
                                             ff_1p08v_70c_rhigh
second loads 19.3 um in place of 18.3 um     step 23.83 mV at ss_1p08v_70c_rlow,
                                             27.44 mV at ss_1p08v_70c
XMBC 2 um                                    ratio 99 at ff and 92.5 at ss. Dropped
core at L = 1 um with xr_pt 22 um,           ff pair +93 mV
XMB 9.6 um
XMB 8.8 um                                   ff pair +23 mV (+17 mV with low R),
                                             step 25.5 mV at ss_1p08v_70c_rlow
XMB 9.2 um                                   kept
===========================================  ==========================================

The gain stage now holds these changes:

- XMB's drain is held by XMBC, whose gate is at VB, so XMB sits near the tail
  voltage and the tail ratio (104 to XMT) no longer follows the process.
  XMN1, which feeds the VB replica, is matched to XMB and cascoded the same
  way.
- The tails are 960 and 282 um for a lower saturation voltage, and they carry
  2.6 and 0.77 mA at typical against 3.4 and 1 mA before.
- The replica XMR is 0.8 um, at the pair's current density, and XRT is 31 um,
  so the tails sit at 0.21 V at ss and 0.25 V at ff when hot.
- The second loads are 19.3 um, for 6 % more drop than the first pair.
- The input couplers are 26 um squares (1 pF), since the neutralized 40 um
  pair loads them with about 40 fF. The 3.75 pF couplers were sized for the
  Miller input of the old 88 um pair.
- Each cap_cmim in the gain stage and the squarer has a cparasitic on its
  bottom plate, sized from the Metal5 plate's area at 7.136 aF/um2 and its
  perimeter at 27.5 aF/um (7.68 fF for a 26 um square, 7.21 fF for the
  squarer's 25 um square, 0.46 and 0.23 fF for the neutralization caps).

In the bias block the PTAT core devices are 1 um long in place of 0.5 um, and
xr_pt is 22 um in place of 20 um, so the unit current at ss_1p08v_70c is
unchanged. The core voltage still spreads 8 % with the nMOS process, and this
spread, with the 4 % left in the tail ratio, sets the remaining margin. The
startup bench reads 356 ns at ss_1p08v_0c with the longer core.

The table gives the figures that this change set out to reach. The lowest
pair and tail margins come from the operating point, the rest from the
detector and rf_gain benches (schematic gain stage, squarer and bias,
extracted LNA).

======================  ========  ========  ========  =========  =========
Corner                  Pair, mV  Tail, mV  Step, mV  5 GHz, dB  Power, mW
======================  ========  ========  ========  =========  =========
tt_1p20v_27c            285       102       50.30     18.77      5.40
ss_1p08v_70c            167       76        28.18     16.50      4.46
ss_1p08v_70c_rlow       162       65        25.02     16.75      5.24
ss_1p08v_0c             328       72        36.49     17.09      3.71
ff_1p32v_0c             390       122       75.89     20.58      6.65
ff_1p08v_70c_rhigh      58        99        22.72     16.45
ff_1p08v_70c_rlow       52        89        21.30     16.77
sf_1p08v_70c_rhigh      121       86        28.38     16.73
sf_1p08v_70c_rlow       115       75        25.14     17.03
fs_1p08v_70c_rhigh      108       86        26.17     16.49
fs_1p08v_70c_rlow       102       77        22.96     16.78
ss_1p32v_0c_rhigh       475       113       69.75     19.36
ss_1p32v_0c_rlow        464       108       62.59     19.75
======================  ========  ========  ========  =========  =========

The step at typical is 50.3 mV against 79.9 mV before the change, because the
first pair now carries 2.5 mA in place of 3.4 mA and the plate parasitics
load every coupling node. S11 is -7.64 dB at worst (ss_1p08v_70c), the noise
figure 5.83 dB at worst (ss_1p08v_70c_rlow, 5.87 dB before, since the smaller
couplers take 15.6 fF off each LNA output), the common-mode loop keeps
69.5 degrees, and start-up settles within 356 ns. The trim LSB reads 5.12 to
5.78 mV and the half step -0.48 to -0.52 LSB at the five corners (offset
bench without mismatch). The 30-sample offset runs take about a minute a
sample, and they were not rerun for this change.

Trim LSB at the crossings
-------------------------

With the unit current a delta-Vgs at the fixed 10 uA of IBD over rppd, the
offset bench read an LSB of 6.12 mV at ff_1p08v_70c_rhigh and 5.14 mV at
ss_1p08v_0c (schematic, extracted LNA), a spread of 1.19 against the 1.2 of
the 5 to 6 mV window. Splitting the LSB into the unit current, the squarer
load and the baseband gain showed three faults of that law. The unit current
rose 8% from 1.08 to 1.32 V, mostly because IBD does, while the baseband gain
rises about 5%. It rose 15% from 0 to 70 C against about 3% needed, and it
grew only as R to the 0.7 while the load follows rppd.

The unit current now comes from a PTAT core of its own inside the DAC. IBD
runs into the diode side of the core, which starts it and flattens its law,
and the degeneration is rppd and rsil in series, whose 3100 ppm/K takes out
most of the PTAT slope. A copy of the diode device with its drain a pMOS gate
below VDD feeds current back into the degenerated side, so the unit current
falls at a high supply as the baseband gain rises. Cascodes hold the drain of
the degenerated device near that of the diode. The table gives the spread of
the LSB over the five locked corners and the eight crossings for the steps
tried (offset bench, nominal, schematic with the extracted LNA; the steps
marked estimated come from the unit current at each corner times the load
and gain measured before the change):

==========================================  ===========  ========================
Unit current                                LSB spread   Note
==========================================  ===========  ========================
fixed-current delta-Vgs over rppd (before)  1.19         5.14 to 6.12 mV
PTAT core over rppd                         1.30         estimated, too hot
PTAT core, 70% rsil                         1.24         estimated, 1.32 V high
PTAT core, IBD into the diode side, 50%     1.14         estimated
rsil
same, with cascoded bit cells               1.12         estimated, not kept
same, 40% rsil, supply feedback 0.15        1.035        5.43 to 5.61 mV, kept
supply feedback 0.2, cascoded bit cells     1.08         estimated, fast corners
                                                         low
==========================================  ===========  ========================

A pMOS copy fed back into the degenerated side did not lower the supply
slope, because the pMOS output conductance is small. An nMOS copy does,
because its drain sensitivity matches that of the baseband tail.

==================  =======  =================
Corner              lsb_mv   half_step_ratio
==================  =======  =================
tt_1p20v_27c        5.593    -0.497
ss_1p08v_70c        5.546    -0.507
ss_1p08v_70c_rlow   5.486    -0.503
ss_1p08v_0c         5.457    -0.521
ff_1p32v_0c         5.570    -0.485
ff_1p08v_70c_rhigh  5.425    -0.488
ff_1p08v_70c_rlow   5.523    -0.481
sf_1p08v_70c_rhigh  5.549    -0.501
sf_1p08v_70c_rlow   5.525    -0.497
fs_1p08v_70c_rhigh  5.530    -0.491
fs_1p08v_70c_rlow   5.548    -0.486
ss_1p32v_0c_rhigh   5.613    -0.519
ss_1p32v_0c_rlow    5.557    -0.514
==================  =======  =================

The step of every single code lies between 5.42 and 5.75 mV at
tt_1p20v_27c, ss_1p08v_0c and ff_1p32v_0c. The startup bench still reads
636 ns at ss_1p08v_0c and the power bench 6.76 mW at typical. The 30-sample
offset runs have not been repeated on this DAC.

Crossings on the final cells
----------------------------

``make crossings`` ran again at commit e3aa2bb, after the gain stage headroom
rework and the tracking DAC (page Crossings, schematic gain stage, squarer,
bias and DAC with the extracted LNA). Every binding row is met at all eight
crossings. The least detector step is 21.3 mV at ff_1p08v_70c_rlow and 22.7 mV
at ff_1p08v_70c_rhigh, the worst S11 is -7.38 dB and the worst noise figure
5.79 dB, and the LSB stays between 5.37 and 5.57 mV. Only the rows that the
specification sets at typical (detector_step_typical) and the stretch row
noise_figure_4g read as missed there. Fast nMOS at 1.08 V, 70 C with high
resistors is the case that the locked corners do not cover, so it is now a
corner of the chain's own configuration, where every row without a corner
list is held to it in CI, and it left the crossing configuration.

Offset bench slowed by the DC sweep
-----------------------------------

After the tracking DAC and the gain stage cascodes were merged, one offset
sample took about 100 s, because each code step of the DC sweep missed
Newton's default 50 iterations and fell back to gmin and source stepping.
With ``itl2=400`` the sample takes 23 s at tt_1p20v_27c and gives the same
figures to 1 uV (offset bench, nominal draw).

Calibration clock and settling count
------------------------------------

The calibration logic runs on the receiver's 10 MHz bit clock and holds each
trial code for four periods. The trim_settle bench (configuration
``benches/calibration_cosim.toml``, run by ``make cosim``) measures how long
OUTP-OUTN takes to settle after a trim step. It drives the trim pins with
100 ps edges through 1 kOhm, as the offset bench does, with TRIM_HALF high,
and steps from code 15 to 16 (every bit toggles), 16 to 0 and 0 to 31, and
then releases TRIM_HALF at code 31. The settling time of a step is the last
time at which OUTP-OUTN lies more than 0.1 mV (2% of an LSB) from its value
490 ns after the step. The worst step is 0 to 31, which settles in 9.34 ns
at ss_1p08v_70c and 8.57 ns at ss_1p08v_0c (nominal draw, extracted LNA,
schematic blocks). Because the slicer bit passes two synchronizer stages,
the bit that is judged was sampled two periods, 200 ns, after the trim pins
moved, which is 21 times the settling at the slowest corner and leaves room
for the slicer's own settling. A shorter wait would shorten only a start-up
search of 2 us.

Settling bench failures
-----------------------

The first trim_settle deck stopped with ngspice's "indexing a scalar",
because a parenthesised list in a ``let`` gives a scalar in the control
language. The step times are now built with ``vector()``. The second deck
took the last crossing of each edge of the 0.1 mV band with ``meas ... cross=last``,
but an output that approaches its final value from one side never crosses the
other edge, so the measure failed and signoff voided the run. The deck now
takes the latest time point outside the band from a vector expression, which
cannot fail.

Calibration bench compile error
-------------------------------

Icarus 13 refused the first calibration testbench with "Data types string
and bool of ternary do not match", because a string concatenation inside a
conditional operator is not typed as a string. The verdict text is now built
in separate statements.

Hold slack of the calibration flow
----------------------------------

With HOLD_SLACK_MARGIN at 0.1 ns the stock flow left 0.079 ns of hold slack
at the fast corner with the 5% derate (flow script, routed layout), positive
but thin, on the synchronizer's register-to-register path. With 0.2 ns the
same path has 0.179 ns, and the slow corner's setup slack stays at 78.3 ns of
the 100 ns period.

Planted calibration fault
-------------------------

The fault ``tests/faults/calibration_comparison_inverted.patch`` inverts the
search's comparison, so that a high slicer bit keeps the trial bit. Under
``signoff run signoff/uwb_rx.toml --only faults`` the patched copy's
calibration bench missed 112 of its 112 cases (row calibration_bench reads
112 against at most 0). The same run then started its clean copy's whole
specification, every offset sample at every corner, which takes far longer
than a working run, so it was stopped before its verdict. The catch was
read from the patched copy's own log.

Real-number model
-----------------

``rtl/uwb_rx_model.sv`` is a real-number model of the whole receiver, and
the model bench (``make model CORNER=NAME``, bench ``model``) fits it at the
corner of the run. The bench runs four block decks under ``benches/model/``
and the offset bench's own deck on the chain's netlist (extracted LNA, the
other blocks as schematics), writes ``model_params.txt`` into its run folder,
and runs the model and the transistor chain on one -30 dBm monocycle. Row
model_agreement holds the absolute difference of the two steps to 15% of the
chain's.

The model's signal path is the divider, the RF band-pass with one real pole,
the squarer's law, and the baseband's two real poles. The DC path (offset at
code 16, the trim LSB and the half step) is added to the output directly, so
it is exact at any step of the model's clock (``+model_step_ps``, 5 ps by
default). Noise is white at the port and at the baseband input, from a
seeded xorshift generator, and only runs with ``+model_noise_seed=N``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block deck and what it measures
   * - divider
     - rf: port voltage over the EMF, Zin / (Zin + 100 ohm), weighted by the
       monocycle's energy spectrum over 0.25 to 12 GHz
   * - rf_gain, rf_center_hz, rf_q, rf_pole_hz
     - rf: band-pass and one pole fitted to the port-to-gate transfer over 0.25
       to 12 GHz, weighted by the energy that the monocycle puts at the gates.
       The gain makes that energy equal to the measured one.
   * - law_k2, law_k4, law_k6, law_k8, law_vmax
     - law: DC sweep of the squarer gate difference to +/-0.3 V with the gates
       forced about their own bias, even part of REF-SQ, times the baseband DC
       gain (V/V2 to V/V8). The law is held flat beyond law_vmax.
   * - bb_pole1_hz, bb_pole2_hz
     - baseband: AC current drawn from SQ and pushed into REF, OUTP-OUTN fitted
       with two real poles up to 300 MHz
   * - offset_v, lsb_v, half_step_ratio
     - offset: the offset bench's own deck, its untrimmed_mv, lsb_mv and
       half_step_ratio
   * - rf_noise_v_rthz
     - rf: .noise at the gates over 1 to 8 GHz, referred to the port through
       the measured transfer, with the source at 290 K
   * - bb_noise_v_rms
     - rf: .noise at OUTP-OUTN from 1 MHz to 5 GHz with no signal, integrated
   * - standby_offset_v
     - wake: OUTP-OUTN over the second half of the standby before the window
       without a pulse, less the continuous baseline
   * - wake_kick_v, wake_tau_s
     - wake: the largest excursion from the continuous baseline in the window
       without a pulse, and the time constant with which it falls into the
       1 mV band at the measured wake time
   * - wake_step_ratio, wake_window_s
     - wake: step of the pulse 10 ns into the first window, less the excursion
       that the window without a pulse shows at the same delay, over the step
       of the same pulse in continuous mode, and the 20 ns window length

The table gives the figures of the model bench at each corner (``signoff
sim``, extracted LNA).

==================  =========  =========  ========  ===========  ===========  ============
Corner              Chain, mV  Model, mV  Error, %  Pole 1, MHz  Pole 2, MHz  law_k2, V/V2
==================  =========  =========  ========  ===========  ===========  ============
tt_1p20v_27c        50.30      50.01      0.59      226          238          20.1
ss_1p08v_70c        28.19      27.43      2.68      208          208          15.9
ss_1p08v_70c_rlow   25.02      23.35      6.67      246          246          15.0
ss_1p08v_0c         36.49      38.23      4.78      215          215          17.3
ff_1p32v_0c         75.90      75.91      0.02      219          309          24.2
ff_1p08v_70c_rhigh  22.70      22.00      3.12      169          231          17.5
==================  =========  =========  ========  ===========  ===========  ============

The bench takes 70 s at tt_1p20v_27c and up to 150 s at the cold corner on
one core, mostly in the chain's transient and the offset sweep.

The model has a pin ``en`` like the receiver's EN. With EN held high it gives
exactly the continuous model's output, so the calibration bench, the bit-error
bench and row model_agreement run with EN high. With EN low the RF path is
cut ahead of the band-pass and after the law, and the output sits at the
continuous level plus standby_offset_v. When EN rises the output offset
starts at wake_kick_v and decays with wake_tau_s, and the law's output is
scaled by wake_step_ratio for the first wake_window_s. An ``en`` that is
neither 0 nor 1 stops the model, so a bench that leaves the pin open fails.

The bench takes these figures from its own short wake run of the chain
(deck ``wake`` under ``benches/model/``) at the run's corner, with VDD
through 1 nH and 0.5 ohm as in the wake bench. The run starts from the
continuous operating point, whose output is the continuous baseline, with one
monocycle at 20 ns. EN then falls for 80 ns before each of two windows. The
first window holds a monocycle 10 ns after EN rises, and the second holds
none and stays open to the end of the run at 250 ns, so that a wake of up to
30 ns is measured. The bench then runs the model through the same EN and
pulses and prints its wake time and step ratio beside the chain's
(model_wake_ns and model_wake_step_ratio), which checks the parameter path.
A wake that outlasts the run, or EN edges that do not match the run, fail
the bench.

The wake run costs 31 to 37 s of CPU a corner (tt_1p20v_27c and
ss_1p08v_70c_rlow), against 173 s for the wake bench at tt_1p20v_27c, which
runs two 420 ns transients. Until the LNA and gain stage power down, EN
low changes nothing in the chain and the figures are trivial: at
tt_1p20v_27c the wake time is 0, the largest excursion is -0.19 mV (the EN
buffer's switching through the package), and the step ratio is 0.99995.

Wake run of the model bench
---------------------------

The wake run first held the step to 20 ps, as the chain run does, and took
59 s of CPU at each of tt_1p20v_27c, ss_1p08v_70c_rlow and ff_1p32v_0c, which
doubled the model bench. A 50 ps step took 31 s at tt_1p20v_27c. It read the
continuous and the wake step 1.4% higher (55.98 mV against 55.23 mV at
tt_1p20v_27c, 29.91 mV against 29.49 mV at ss_1p08v_70c_rlow), but their
ratio within 0.02% (0.99995 against 1.00004, and 0.9998 against 1.0000), and
the model takes only that ratio, the levels and the times from the run. The run now uses 50 ps.
The comparison was made on the chain without power-down, so it must be
repeated once EN switches the stages.

The first model bench run with the wake run failed at tt_1p20v_27c, because
the EN file for the model had its levels inverted, so the model's EN rose
once and fell twice. The bench's edge check stopped it ("EN rose 1 and fell
2 times, not twice each"). The levels now alternate from low at the first
edge.

Baseband poles fitted as a complex pair
---------------------------------------

The first fit of the two baseband poles solved 1/H as a polynomial in
frequency by linear least squares. With the frequency in hertz its columns
spanned 18 decades, and the solver dropped the small ones, so it returned a
negative pole product. Normalised, it found the two poles so close together
(226 and 238 MHz at tt_1p20v_27c, 208 MHz twice at ss_1p08v_70c) that the
noise of the fit made them a complex pair with a damping of 0.91 to 0.99. The
linear solution is now only the start of a fit that holds both poles real,
and a truly resonant transfer (damping under 0.95) is refused.

Model step against the chain below -30 dBm
------------------------------------------

The model's step agrees with the chain at -30 dBm partly because two errors
of about 8% cancel there. Both were measured at tt_1p20v_27c on the
extracted LNA:

- The baseband transfer from SQ and REF has a feed-forward zero above 1 GHz
  (its phase turns back from -180 degrees to +96 degrees at 10 GHz), which
  two real poles cannot hold. The two-pole fit reads the peak of the
  response to a 50 ps current pulse 9.5% low against the measured AC
  transfer, and no pair of real poles, with the DC gain held or free, comes
  closer than 6.4%.
- The chain compresses between -40 and -30 dBm. Its gate energy grows 9.66
  times for 10 times the port energy, and the area of REF-SQ 9.07 times,
  because the gates reach 0.19 V at -30 dBm, where the squarer compresses
  more at RF than the DC sweep shows. The model's law from the DC sweep
  compresses about 2% there.

At -40 dBm the chain's step is 5.53 mV and the model's 5.11 mV at
tt_1p20v_27c, 7.6% low against 0.6% at -30 dBm. At ff_1p08v_70c_rhigh they
are 2.45 mV and 2.20 mV, 10.2% low against 3.1% at -30 dBm (chain deck of
the model bench with the EMF scaled, extracted LNA, and the model at a 10 ps
step). The bit-error page therefore reads pessimistic near its 1e-3 point,
by about 0.3 to 0.5 dB of input power, since the step follows the power
there. A third baseband parameter (a zero) and a detection law taken from a
transient at the pulse's own level would remove both errors. They were not
tried.

Model bench refused a recovered singular matrix
-----------------------------------------------

The first run at ff_1p32v_0c stopped in the offset deck on a "singular
matrix" warning at a trim DAC resistor node. ngspice recovers from it by
gmin stepping, and the offset bench's own run gives its figures, so the
model bench no longer treats that warning as a failure. It still fails on an
error line, an aborted analysis, a too-small time step or a missing vector,
and on any figure or data file that a deck did not write.

Bit-error bench read a half monocycle
-------------------------------------

The first bit-error bench computed each sample's time from the pulse centre
in unsigned integers, so every time before the centre wrapped to a large
positive value and the negative lobe was lost. The noise-free step read
46.98 mV at ss_1p08v_70c against 27.43 mV from the model bench. The bench's
counters are now signed, and the same parameters give 27.44 mV.

Bit-error runs too slow in Icarus
---------------------------------

A noisy run of the model in Icarus advanced about 37,000 steps a second, so
100,000 bits at 800 steps a bit would take about 36 minutes a power. The
bit-error sweep compiles the same model and bench in Verilator, which ran
2.7 million steps a second on the same parameters and gave the same
noise-free step as Icarus.

Offset sweep spent most of its time in gmin stepping
----------------------------------------------------

Each offset sample took 30 to 150 s, and the offset bench's 156 runs set
most of CI's time. Its log showed that gmin stepping failed at the sweep's
first point and again at the TRIM_HALF operating point, each time before
source stepping converged. With ``gminsteps=0`` the sweep goes straight to
source stepping, and one sample at tt_1p20v_27c took 18 s against 50 s. The
30-sample run at tt_1p20v_27c gave the same statistics to 0.1 uV with both
settings (extracted LNA, schematic blocks). Folding the TRIM_HALF point into
a 64-point sweep was slower (109 s), because the jump to TRIM_HALF high fell
back to source stepping twice.

In the CI run at commit 7cc3899, 16 of the 150 offset samples found an
operating point only by ngspice's transient fallback after source stepping
failed, and signoff notes that a node may then be unsettled. Ten of them are
at tt_1p20v_27c (five at ff_1p32v_0c, one at ss_1p08v_0c), where the
30-sample statistics match the earlier setting exactly, and the
rows at every corner match the CI run at commit f4f20e3 (offset_trimmed
5.26 mV, best code 9.5 to 22.1, untrimmed -34.1 to 35.9 mV). CI took 971 s
against 1438 s before, with the model bench and the flow added.

After the LNA's source resistors were raised to 660 ohm, the whole
sign-off run at commit 2d6d6c4 (``make signoff``) lost one sample: at
ff_1p32v_0c sample 29 source stepping and the transient fallback both failed
at the sweep's first point, so offset_trimmed and best_code read not measured
and the run failed. A second sweep with gmin stepping after a failed one
converged, but signoff voids any run whose log holds an ngspice error, so the
run at commit 8b8294d failed the same way, and that change was reverted. On
that sample (offset bench, extracted LNA, one ngspice run each) more
iterations (itl1 500 and 1000), 20 fixed source steps and the trapezoidal
rule all failed. ngspice's default gmin stepping gave 0.84863 mV in 87 s, a
gmin of 1e-11 S in place of 1e-12 S gave 0.84752 mV in 35 s, and a 1e12 ohm
shunt on every node gave 0.84840 mV in 46 s. The bench now sets gmin to
1e-11 S, which moves that offset by 1.1 uV.
In the whole sign-off run at commit 0e89fad with that gmin (``make
signoff``, SIGNOFF PASS), 25 of the 150 offset samples found their operating
point only by the transient fallback (11 at tt_1p20v_27c, 10 at ss_1p08v_0c,
4 at ff_1p32v_0c), against 16 in the CI run at 7cc3899, and the offset rows
match that run to 2 uV (offset_trimmed 5.26 mV, untrimmed -34.1 to 35.9 mV).

Supply steps read through the squarer gates' common mode
--------------------------------------------------------

A 30 mV step on VDD with a 1 ns edge moved OUTP-OUTN by 1.52 to 2.10 mV per mV,
and a 20 mV, 10 MHz ripple by 1.94 to 2.67 mV per mV (supply bench, commit
3a54530 with the bench of commit 7c2f1f7, extracted LNA, six corners). A fast
supply step reaches the gain stage outputs at once by about a third and then
over some 50 ns as the tail current settles. The squarer gates follow through
their 1 pF couplings by 0.32 to 0.37 of the step, while the replica pair sat
on VG, which moved by 3 to 5 mV.

The replica gates now sit on VCM, the midpoint of two 15 kOhm resistors
across the squarer gates. The gate bias resistors rose from 10 to 30 kOhm, so
each gate still sees 10 kOhm at RF, and the gates' common mode returns to VG
with about 35 ns. No DC current flows in the midpoint, so the offset stays
where it was. Results at commit 43c0cc7 (extracted LNA, schematic blocks):

==================  ===========  ===========  ===========  ===========  ===========  ===========
Corner              Step ratio   Step ratio   Ripple       Ripple       Step_mv      Step_mv
                    before       after        before       after        before       after
==================  ===========  ===========  ===========  ===========  ===========  ===========
tt_1p20v_27c        1.938        0.981        2.564        0.299        49.81        48.56
ss_1p08v_70c        1.662        0.829        2.179        0.265        27.80        27.13
ss_1p08v_70c_rlow   1.518        0.753        2.004        0.189        24.86        24.29
ss_1p08v_0c         1.548        0.771        1.937        0.249        36.12        35.37
ff_1p32v_0c         2.096        1.069        2.674        0.295        75.33        73.37
ff_1p08v_70c_rhigh  1.851        0.911        2.383        0.301        22.20        21.55
==================  ===========  ===========  ===========  ===========  ===========  ===========

The step costs 2.1 to 2.9% through the parasitic capacitance of the longer
resistors, and gain_5g falls to 16.01 dB at ff_1p08v_70c_rhigh. The offset
bench at tt_1p20v_27c (30 samples) gives a trimmed offset of 4.77 mV, a best
code from 10.2 to 22.2 and an untrimmed offset from -34.4 to 32.8 mV, mean
minus and plus three sigma. The late start-up case at ss_1p08v_0c settles in
816 ns against 931 ns, because the replica now follows the squarer gates
while they settle. The supply power is unchanged at 5.37 mW.

The own row supply_rejection (at most 0.1 mV per mV) is still missed and
stands in signoff/pending. VCM lags the squarer gates by its resistance
against the replica gates' 0.12 pF, and the charge for that capacitance must
flow through the midpoint, so the error after a fast edge grows with the
midpoint's resistance whatever capacitor is placed across it. Trials at
tt_1p20v_27c with the bench of commit 3efb8dd (a 2 ns maximum step, which reads
the step ratio about 2% high) and, unless stated, 10 kOhm gate bias resistors:

=====================================  ==========  ======  ===========  =======
Replica gate drive                     Step ratio  Ripple  Gain at      Step_mv
                                                           4 GHz (dB)
=====================================  ==========  ======  ===========  =======
VG (commit 3a54530)                    1.95        2.56    22.19        49.81
100 kOhm midpoint                      1.85        1.39    22.02
20 kOhm midpoint                       1.04        0.30    22.08
10 kOhm midpoint                       0.69        0.15    22.02        45.65
5 kOhm midpoint                        0.43        0.079   21.89        43.09
2 kOhm midpoint (rppd)                 0.155       0.025   21.15
1 kOhm midpoint (rppd)                 0.083       0.013   20.16
20 kOhm bias, 20 kOhm midpoint         1.11        0.36                 48.52
30 kOhm bias, 15 kOhm midpoint (kept)  1.00        0.30    22.13        48.56
=====================================  ==========  ======  ===========  =======

Only a midpoint near 1 kOhm meets the row, at a cost of 2 dB of RF gain at
4 GHz. A 10 kOhm midpoint beside 10 kOhm bias resistors cost about 8% of step at
typical and 11% at ss_1p08v_70c_rlow. A MIM capacitor from VDD to a 20 kOhm
midpoint, which copies the fast supply share at the squarer gates, gave 0.27
at typical with a 7 by 7 um plate and overshot to 0.85 with 9 by 9 um. That
share ranges from 0.32 to 0.37 over the corners and is set by the gain
stage's bias, so the capacitor was not kept. Meeting the row needs the fast
part of a supply step kept off the squarer gates' common mode, or a replica
gate drive faster than the 1 ns edge.

The linear dip before each pulse moved from -3.72 to -3.68 mV at typical
(detector bench), because it is carried at RF, where VCM does not follow.

The row stays open with five recorded attempts (the 10, 5 and 1 kOhm
midpoints, the 30 kOhm bias with a 15 kOhm midpoint that is kept, and the
capacitor from VDD). With the bias changes that followed (commit 671263b),
the ``make signoff`` run at commit cc5b9a6 reads a step ratio of 0.76 to
1.17 mV per mV (best at ss_1p08v_70c_rlow, worst at ff_1p32v_0c) and a
ripple ratio of 0.15 to 0.32. The own row supply_ripple (at most 0.5) holds
the ripple that the midpoint removes, and the planted fault of the replica
gates left on VG is aimed at it, because it would pass trivially against
supply_rejection, which the design misses as well.

Output noise with the replica midpoint
--------------------------------------

The output noise from 1 MHz to 1 GHz at tt_1p20v_27c, ranked by device from
the per-device spectra (``make output-noise``, bench of commit 1cf3c07,
extracted LNA), fell from 1423 uV rms at commit 3a54530 to 1332 uV rms at
commit 43c0cc7. The common
mode of the gain stage's tail and bias sources now reaches the replica as
well, and the midpoint resistors take their place, because their thermal
noise across VCM (about 9 kOhm against 0.12 pF, a pole near 140 MHz) reaches
the replica gates alone.

=====================  ======  ======
Device                 Before  After
=====================  ======  ======
xsquarer.xrcp, xrcn            25.0%
                               each
xgain.xmb              13.1%   1.5%
xgain.xmt2             10.9%   8.3%
xbias.xmp_ibg1, ibg2   5.5%    0.8%
                       each    each
xsquarer.xrp, xrn      4.4%    0.1%
                       each    each
xsquarer.xmd           3.9%    0.0%
xsquarer.xm1, xm2      3.4%    3.7%
                       each    each
xbias.xmp_ptd          3.2%    0.1%
=====================  ======  ======

The gain stage and bias block fell from 29% and 25% of the output noise
power to 13% and 3%. A 10 kOhm midpoint gave 1217 uV and a 5 kOhm one 1061
uV, at the step costs given above.

LNA common-mode reference from the reference current
----------------------------------------------------

With IBL a 20 uA copy of IBIAS, S11 at ff_1p08v_70c_rhigh read -7.06 dB at
50 uA and -6.32 dB at 55 uA (lna_rf, extracted LNA, commit 3a54530). The
loss at 55 uA did not come from gm. The common-mode reference VREF was
12 uA from IBL into a 42 kOhm rppd, so it rose with the reference and with
the resistor corner, to 0.59 V at 50 uA and 0.64 V at 55 uA at that corner.
The core pMOS then had 0.18 V and 0.13 V across it against a saturation
voltage of 0.23 V, and its gm and output resistance fell with it. VREF is
now 0.45 VDD from two rhigh resistors (220 kOhm, 5 uA), a ratio that splits
the stack's headroom between the core nMOS and pMOS at every corner. The
margins below are ``|Vds| - |Vdsat|`` at commit 1444dee (lna_rf operating
point, schematic LNA, 50 uA).

==================  ==========  ==========  ==========
Corner              Core nMOS   Core pMOS   Top pMOS
==================  ==========  ==========  ==========
tt_1p20v_27c        139 mV      135 mV      75 mV
ss_1p08v_70c        86 mV       80 mV       45 mV
ss_1p08v_70c_rlow   78 mV       77 mV       18 mV
ss_1p08v_0c         156 mV      174 mV      35 mV
ff_1p32v_0c         187 mV      185 mV      94 mV
ff_1p08v_70c_rhigh  45 mV       11 mV       98 mV
==================  ==========  ==========  ==========

The stack is tight at 1.08 V when hot. Moving VREF to 0.44 VDD traded
11 mV between the core devices at ff_1p08v_70c_rhigh and left S11 within
0.005 dB, so 0.45 VDD was kept.

Constant-gm feed for the LNA
----------------------------

IBL now comes from a generator of its own in the bias block. Its pair runs
in weak inversion with one device four times the other, so nUt ln(4) falls
across an rppd and the gm of the pair is ln(4)/R, whatever the reference.
Four copies of the branch current (5.7 uA at typical) make IBL. The
generator sets the core's current, so the core's gm follows the same rppd
as Rs, Rf and the sensing resistors, and the input resistance scales with
the resistor corner rather than with IBIAS. rhigh was not used because its
corners spread 25% against 10% for rppd.

The first generators followed the supply (tt_1p20v_27c, branch current
from 1.08 V to 1.32 V, schematic):

====================================================  ==============
Generator                                             Supply
====================================================  ==============
pair at L = 0.13 um, 2 and 8 um, moderate inversion   +22%
pair at L = 1 um, 40 and 160 um, no cascodes          +16%
pair at L = 2 um, 40 and 160 um, no cascodes          +10%
pair at L = 1 um, 20 and 80 um, cascodes (kept)       +2%
====================================================  ==============

The resistor-side device has its drain at VDD less a pMOS gate-source
drop, so its drain voltage followed the supply, and this kit's nMOS changes
its current by several percent per 100 mV of drain voltage. The short pair
also gave only 5.78 mS of gmn + gmp at ss_1p08v_70c and ss_1p08v_0c against
7.43 mS at typical. The kept generator holds both drains together with a
cascode pair. With the final LNA, IBL and gmn + gmp per side come out as
follows (schematic, commit 1444dee):

==================  =========  ==========  ====================
Corner              IBL        gmn + gmp   gmn + gmp, R scaled
==================  =========  ==========  ====================
tt_1p20v_27c        23.0 uA    7.01 mS     7.01 mS
ss_1p08v_70c        23.1 uA    6.19 mS     6.81 mS
ss_1p08v_70c_rlow   29.0 uA    6.97 mS     6.27 mS
ss_1p08v_0c         18.4 uA    6.01 mS     6.61 mS
ff_1p32v_0c         24.0 uA    8.04 mS     7.24 mS
ff_1p08v_70c_rhigh  23.5 uA    6.61 mS     7.27 mS
==================  =========  ==========  ====================

The last column is gm times the rppd sheet resistance over its typical
value. It stays within -11% and +4% of typical, because the core at
L = 0.13 um is not in weak inversion. More core current was tried first,
with IBL from an ideal source in an exploration deck that is not kept. At
ss_1p08v_70c S11 read -7.26, -7.42 and -7.44 dB at 20, 24 and 28 uA, since
the input capacitance grows with the current, so current alone could not
buy the margin within the power budget. The power bench reads 5.423 mW at
typical against 5.367 mW before.

Input node capacitance of the drawn LNA
---------------------------------------

Removing 20 fF to ground from each core node of the extracted netlist by
hand moved S11 by 0.26 dB and the noise figure by 0.06 dB at ss_1p08v_70c,
so the plates and wiring on the input side were cut. The steps below ran
as uncommitted trials on commit 3a54530 with the constant-gm feed and the
new VREF in place (lna_rf, extracted LNA, six corners unless stated):

=========================================  ====================  ====================
Step                                       S11 worst             NF worst
=========================================  ====================  ====================
feed, VREF, 1 pF feedback capacitors       -7.46 dB ff 1.08 V    5.37 dB ss 70 C
one 8.0 pF input cell for two of 4.9 pF    -7.53 dB ff 1.08 V    5.36 dB ss 70 C
core pMOS 28 um (four corners)             -7.65 dB ss 70 C      5.37 dB ss 70 C
core pMOS 24 um (four corners)             -7.74 dB ss 70 C      5.39 dB ss 70 C
24 um with a 1.8 um pMOS replica (kept)    -7.69 dB ff 1.08 V    5.39 dB ss 70 C
=========================================  ====================  ====================

The feedback capacitors (now 50 ohm at 3.1 GHz against 4 kOhm) cost nothing
at RF, and halving them took 6.1 fF off FBA and FBB. The single input cell
sits at the kit's 8 pF limit for one instance and takes 12 fF off each core
node and 2 fF off each port net, but its larger reactance alone costs
0.11 dB of S11, so it gains only about 0.07 dB. The core pMOS gate sits
across the port, so its width weighs more in the match than its gm, and
24 um gains about 0.2 dB of S11 on 32 um for 0.03 dB of noise figure. The
narrower pMOS raised the top sources' drains, and the top pMOS had only
5 mV of margin at ss_1p08v_70c_rlow. The pMOS replica xmrp is scaled with
it to 1.8 um, which gives back 13 mV there and costs 0.07 dB of S11 at
ff_1p08v_70c_rhigh. Magic extracts to ground a side, before and after:

=============================  ==========  ==========
Net                            3a54530     1444dee
=============================  ==========  ==========
COREP, COREN                   83, 87 fF   70, 75 fF
INP, INN                       12 fF       10 fF
TOPB, TOPA                     19, 21 fF   19, 21 fF
FBA, FBB                       18 fF       12 fF
GNA, GNB                       19, 21 fF   19, 21 fF
GPA, GPB                       18, 16 fF   17, 15 fF
DRVN and OUTN, DRVP and OUTP   23, 23 fF   21, 21 fF
=============================  ==========  ==========

The whole cell carries 956 fF of wiring against 1015 fF.

The table gives the lna_rf and rf_gain benches before (commit 3a54530) and
after (commit 1444dee), extracted LNA, at 50 uA:

==================  ================  ==============  ================
Corner              S11 (dB)          NF (dB)         gain_5g (dB)
==================  ================  ==============  ================
tt_1p20v_27c        -7.74 / -8.14     4.90 / 4.83     18.46 / 18.69
ss_1p08v_70c        -7.28 / -7.71     5.55 / 5.39     16.17 / 16.59
ss_1p08v_70c_rlow   -7.52 / -8.14     5.73 / 5.38     16.45 / 17.72
ss_1p08v_0c         -7.59 / -7.77     4.68 / 4.79     16.78 / 16.34
ff_1p32v_0c         -7.99 / -8.43     4.49 / 4.42     20.26 / 20.49
ff_1p08v_70c_rhigh  -7.06 / -7.69     5.52 / 5.26     16.07 / 16.52
==================  ================  ==============  ================

At 45 and 55 uA S11 moves by at most 0.003 dB, to -7.69 dB at
ff_1p08v_70c_rhigh and -7.71 dB at ss_1p08v_70c, against -6.32 dB (55 uA,
ff_1p08v_70c_rhigh) and -7.16 dB (45 uA, ss_1p08v_70c) before. signoff run
on signoff/lna.toml passes with the worst S11 -7.71 dB at ss_1p08v_70c. The
detector step at ff_1p08v_70c_rhigh reads 24.92 mV against 22.20 mV, and
at ss_1p08v_0c, where the feed gives the least current, 35.04 mV (detector
bench). The common-mode loop keeps 64.7 degrees at ff_1p32v_0c, the LNA
loop still has no unity crossing, and its loop gain at 100 MHz is -15.8 to
-17.3 dB against the -20 dB floor. ``make lna-mismatch`` at commit 1444dee
gives an output offset sigma of 8.13 mV at ss_1p08v_0c and 9.67 mV at
ff_1p32v_0c, and a least margin of 12.1 mV (xmtb, ss_1p08v_0c, sample 1),
so the top pMOS margin at the cold slow corner is thinner than the 38.1 mV
of the run at commit 165fc69. The feed gives 20% less current there than at
typical, so the replica drop across xrtrep falls with it.

Start-up of the LNA feed and of the gain stage's VB
---------------------------------------------------

The first start-up of the LNA feed sensed GMN through a 0.1 uA pull-up, and
at ss_1p08v_0c GMN sits near 0.27 V, so the sensing device took the pull-up
with GMN at 0.2 V and the kick ran with 0.37 V of gate drive. The feed took
about 1.5 us to settle, and the startup bench read 1977 ns at ss_1p08v_0c.
The kick now runs until GMX, two gate-source drops up, reaches about 0.45 V,
through a 1 uA pull-up and a 4/0.13 um device, and the early case settles in
182 to 548 ns at every corner.

The late case then did not settle within 4 us at ss_1p08v_0c, and the cause
was in the gain stage. When the PTAT current reaches IBG while VB is low,
XMBC and XMN1C are off, IBG rises to the supply, and VB has no current but
leakage. With IBL a copy of IBIAS, the LNA came up with the reference and
its output common mode stepped by 0.36 V, which lifted VB through the 1 pF
couplings and their 10 kOhm bias resistors and hid the fault. The fixes
tried in the gain stage, with the startup bench's late case at
ss_1p08v_0c:

===================================================  ==========
Start-up of VB                                       settle_ns
===================================================  ==========
none                                                 no settling
nMOS follower from VDD into VB, gate on IBG          992
the same device drawing PREF down into VB            1173
nMOS follower from VDD into VB, gate on VDD          771
the IBG follower with XMBC and XMN1C at 2 um         723
IBG sensed above BD, pMOS kick into VB (kept)        732
===================================================  ==========

A follower gated by IBG only lifts VB to IBG less a threshold with body
effect, about 0.5 V, where XMBC is still off. The follower gated by VDD
conducted 1.5 uA at ff_1p32v_0c in normal operation and moved VB by 18 mV,
and the wider cascodes cut the tail currents by 6%. The kept start-up
carries at most 5 nA in operation, and VB and the tails are unchanged to
0.1%. The startup bench at commit 1444dee reads (early and late case):

==================  ================  ================
Corner              3a54530           1444dee
==================  ================  ================
tt_1p20v_27c        264, 502 ns       253, 357 ns
ss_1p08v_70c        349, 706 ns       320, 448 ns
ss_1p08v_70c_rlow   285, 721 ns       290, 360 ns
ss_1p08v_0c         357, 931 ns       548, 732 ns
ff_1p32v_0c         196, 384 ns       182, 310 ns
ff_1p08v_70c_rhigh  297, 329 ns       265, 422 ns
==================  ================  ================

The late case at ss_1p08v_0c is still set by the PTAT core, which starts
about 0.4 us after the reference.

The gain stage's gate bias replica is now fed straight from the PTAT core
(commit 0a497c7), so VB no longer waits for a copy of IBG, and the PTAT core
starts on its own. The loop that needed the kick is gone, and the three
start-up devices were removed in the merge (commit 671263b). With the late
case's reference stepping on 1 us after the supply ramp, the chain has
already settled when the reference arrives, because nothing that sets the
output waits for it. The startup bench at commit 671263b reads 76, 544 and
164 ns at tt_1p20v_27c, ss_1p08v_0c and ff_1p08v_70c_rhigh, all set by the
early case. A case that never leaves its band had no crossing to measure,
which voided the run, so the bench now reads such a case as settled at once.

Core pMOS well junctions
------------------------

Magic extracts no n-well capacitance, so the wells of the core pMOS were
added to every bench of the LNA and the chain from the kit's ``ddnwpsub``
diode at commit fbeefd3. There were four wells, two a side on TOPA and TOPB,
with 42 um of perimeter a side against 41 um2 of area, and the diode gives
25.9 fF a side at 0.8 V (typical). TOPA and TOPB reach the input nodes through
the 2 pF source couplings, so S11 rose from -7.69 to -7.35 dB at
ff_1p08v_70c_rhigh and from -7.71 to -7.37 dB at ss_1p08v_70c. The trials
below ran as uncommitted changes on commit fbeefd3 (lna_rf, extracted LNA,
50 uA, six corners unless stated). A hand edit changed the extracted netlist
of that commit's layout and left the layout alone.

===============================================================  ====================  ====================
Trial                                                            S11 worst             NF worst
===============================================================  ====================  ====================
wells as drawn at fbeefd3                                        -7.35 dB ff 1.08 V    5.48 dB ss 70 C
no well junction (hand edit, two corners)                        -7.69 dB ff 1.08 V    5.39 dB ss 70 C
core pMOS with 12 fingers of 2 um                                -7.44 dB ff 1.08 V    5.46 dB ss 70 C
core pMOS and replica bodies on VDD (hand edit, two corners)     -7.82 dB ff 1.08 V    5.26 dB ss 70 C
core pMOS bodies on TOPREP (hand edit, two corners)              -7.83 dB ff 1.08 V    5.26 dB ss 70 C
core pMOS row in one well on TOPREP (kept, commit 6e757d7)       -7.90 dB ff 1.08 V    5.25 dB ss 70 C
===============================================================  ====================  ====================

Fewer and wider fingers make each well shorter and taller. With 2 um
fingers the perimeter falls to 34 um a side and the junction to 22.6 fF,
which gains only 0.09 dB, because every well also carries a fixed corner
term of about 5.6 fF at zero bias. The wells already sat at the kit's least
enclosures (0.31 um around the pMOS active area and 0.24 um around the tap),
and a common-centroid row with two units a side needs two wells a side as
long as each well sits on its own source.

With the bodies on VDD the junction leaves the RF nodes, but the core pMOS
threshold rises with the 0.3 V top drop. With the replica's body moved to
VDD as well, VGP fell by 14 to 39 mV and TOPA rose by 6 to 21 mV at
ss_1p08v_70c_rlow, ss_1p08v_0c and ff_1p08v_70c_rhigh, which takes margin
from the sink xmbgp and the top pMOS, the two tightest devices at the slow
corners. The core pMOS bodies therefore sit on TOPREP, the source of the pMOS
replica. TOPREP stays 22 to 40 mV below TOPA and TOPB at the six corners, so
the threshold barely moves and TOPA sits 3 to 6 mV lower than with the
bodies on their sources. The body now rests at RF ground instead of moving
with the source, and this tie gained more than removing the junction
altogether.

The whole core pMOS row, both inverters and the dummies, is one well tied
through the usual tap rail below its buses, and the replica's own well is on
the same net. Both wells are listed in ``cells/lna_wells.spice``, and the
layout script checks every drawn well off VDD against that file. Wiring over
the well now couples to TOPREP rather than to the other side, so the buses
no longer have to keep off it, and the tap strips that sat below each unit
are gone. Extracted by Magic, TOPA carries 16.2 fF to ground against 21.3 fF
and TOPB 16.9 fF against 18.7 fF. The TOPA bus runs beside the tap rail and
couples 6.9 fF to TOPREP, against 1.6 fF for TOPB.

The table gives the lna_rf and rf_gain benches before (commit fbeefd3) and
after (commit 6e757d7), extracted LNA with its well junctions, at 50 uA:

==================  ================  ==============  ================
Corner              S11 (dB)          NF (dB)         gain_5g (dB)
==================  ================  ==============  ================
tt_1p20v_27c        -7.80 / -8.34     4.89 / 4.69     18.58 / 18.90
ss_1p08v_70c        -7.37 / -7.98     5.48 / 5.25     16.48 / 16.78
ss_1p08v_70c_rlow   -7.79 / -8.31     5.45 / 5.24     17.61 / 17.90
ss_1p08v_0c         -7.44 / -8.07     4.86 / 4.65     16.23 / 16.53
ff_1p32v_0c         -8.11 / -8.52     4.48 / 4.30     20.38 / 20.70
ff_1p08v_70c_rhigh  -7.35 / -7.90     5.34 / 5.11     16.41 / 16.74
==================  ================  ==============  ================

At 45 and 55 uA S11 moves by at most 0.002 dB, and its worst is -7.90 dB at
ff_1p08v_70c_rhigh at both ends, against -7.35 dB before. signoff run on
signoff/lna.toml passes with the worst S11 -7.98 dB at ss_1p08v_70c. The
common-mode loop keeps 65.9 degrees at ff_1p32v_0c against 64.5 degrees, the
LNA loop still has no unity crossing, and its loop gain at 100 MHz is -15.9
to -17.4 dB. The detector step at ff_1p08v_70c_rhigh reads 24.53 mV against
24.04 mV. ``make lna-mismatch`` at commit 6e757d7 gives an output offset
sigma of 8.17 mV at ss_1p08v_0c and 9.66 mV at ff_1p32v_0c, and a least
margin of 17.8 mV (xmtb, ss_1p08v_0c, sample 1) against 12.1 mV. The power
bench reads 5.423 mW at typical, as before.

Detector step over mismatch and the reference
---------------------------------------------

Ten mismatch samples of the detector bench at ff_1p08v_70c_rhigh gave steps
of 19.2 to 25.4 mV at code 16, three under 20 mV, against a nominal 22.2 mV
(commit 5831106). The gain stage's gate bias VB came from a pMOS copy of IBG
into its replica, so the copy's own mismatch and that of the tail reference
XMB moved VB by about 16 mV sigma, in the direction that took the pairs'
headroom at the hot corners. The replica now takes four PTAT units straight
from the bias block (IBR), and its device has twice the area.

The squarer current was two PTAT units less one unit mirrored from IBIAS, so
the reference's 10% tolerance reached it amplified, and at 55 uA the step at
ff_1p08v_70c_rhigh fell to 17.2 mV. The unit taken back is now a delta-Vgs
over rsil from a copy of the PTAT core's large device. Its resistor's
3100 ppm/K leaves that current nearly flat, so the squarer current still
rises about as T squared, and none of it comes from the reference. The PTAT
core starts on its own through a weak pull-up that releases once the core
carries a third of its current, and its mirrors are 10 by 2 um rather than
20 by 4 um, which quarters the gate capacitance that the start-up charges.

With the constant-gm LNA feed and the well junctions off the input nodes,
the detector bench at commit 671263b (extracted LNA, schematic blocks) reads:

==================  ==========  ==========  ==========
Corner              45 uA       50 uA       55 uA
==================  ==========  ==========  ==========
tt_1p20v_27c        55.59 mV    55.59 mV    55.59 mV
ss_1p08v_70c        32.83 mV    32.83 mV    32.83 mV
ss_1p08v_70c_rlow   29.73 mV    29.73 mV    29.73 mV
ss_1p08v_0c         39.20 mV    39.20 mV    39.20 mV
ff_1p32v_0c         82.31 mV    82.31 mV    82.31 mV
ff_1p08v_70c_rhigh  32.23 mV    32.23 mV    32.23 mV
==================  ==========  ==========  ==========

The least step is now at ss_1p08v_70c_rlow, with 24% in hand on the 20 mV
row, and the reference moves it by under 0.01 mV. The supply power at
typical rose from 5.37 to 5.43 mW.

Detector step spread over mismatch
----------------------------------

Ten mismatch samples of the detector bench at ff_1p08v_70c_rhigh gave steps
of 19.22 to 25.35 mV (sigma 2.09 mV) against 22.20 mV nominal, and three of
them missed the 20 mV row (commit 3a54530, extracted LNA, schematic blocks).
Operating points of the same ten draws show why. The gain stage's VB ranged
from 0.821 to 0.866 V against 0.842 V nominal, and the least margin of the
four pair devices (Vds less the PSP vdss) from 14 to 94 mV against 58 mV.
Each of the four samples under 20.2 mV had VB above 0.844 V and a pair
margin of 40 mV or less. The squarer's pair current moved by up to 10% and
the LNA's gain by up to 3%, which mattered less.

The table gives the spread of VB with mismatch left on in one group of
devices at a time (operating point, the same ten seeds, commit 3a54530).

=================================  ============
Group with mismatch                VB sigma, mV
=================================  ============
XMN1, the copy of IBG              15.9
XMB, the tail reference            15.8
XMR, the replica (0.1 um2)         10.6
XMP1 and XMP2                      3.1
bias block                         3.4
whole gain stage                   26.1
=================================  ============

XMB's error reached VB through XMN1, which copied IBG into the replica, so a
tail current that came out high also raised VB. Both took headroom from the
pairs, and at ff_1p08v_70c_rhigh the pairs have the least headroom of any
corner. The replica current now comes from the PTAT core through its own
output (IBR, four units) in place of XMN1, XMN1C, XMP1 and XMP2, and XMR has
twice its area at twice the current. With IBR at two units and XMR as before
(commit 3a54530 with only that change), the step at ff_1p08v_70c_rhigh rose
to 25.27 mV and ten samples gave 22.84 to 28.11 mV (sigma 1.67 mV), because
the replica current is about 9% below the copy that XMN1 made and the pairs
gained 33 mV of margin. The spread then came from these groups (detector
deck, ten seeds a group, mismatch in that group alone):

=============================  ===============
Group with mismatch            Step sigma, mV
=============================  ===============
XMR                            0.79
LNA                            0.49
gain pairs and loads           0.44
squarer                        0.36
bias block                     0.24
XMB                            0.22
baseband amplifier and DAC     0.04
=============================  ===============

Tail drains and the pair headroom
---------------------------------

With the replica fed from the core, the step still rose as the replica
resistor XRT was shortened, at every corner, because the output resistance
of the short pairs grows with their drain-source voltage even far from
triode. XMBC
holds XMB's drain at the tails' drain, so the tail current moved by less than
0.5% down to a tail margin of 22 mV. The table gives the step (detector deck,
nominal) and XMT's margin at ss_1p08v_70c_rlow, where it is least, for each
length of XRT at w = 1 um with IBR at two units.

==========  ====  =====  =====  =====  =====  =====  ================
XRT, um     tt    ss 70  rlow   ss 0   ff 0   ffrh   XMT margin, mV
==========  ====  =====  =====  =====  =====  =====  ================
34          49.9  27.96  25.34  35.79  75.91  23.51
31          50.7  28.55  25.82  36.24  76.74  25.27  50
27          51.8  29.43  26.53  36.90  78.03  27.34  35
24          52.8  30.16  27.14  37.48  79.20  28.73  22
==========  ====  =====  =====  =====  =====  =====  ================

27 um was kept, so a VB 3 sigma high still leaves the tails out of triode at
ss_1p08v_70c_rlow. With four units into a twice wider XMR, XRT is 27 um at
w = 2 um. At commit 0a497c7 VB spreads by 5.9 mV sigma at
ss_1p08v_70c_rlow and 8.2 mV at ff_1p08v_70c_rhigh over the ten draws, the
least tail margin there is 15.8 mV (XMT2 at ss_1p08v_70c_rlow, 29.6 mV
nominal), and the least pair margin is 95.8 mV (ff_1p08v_70c_rhigh).

Squarer current without the reference
-------------------------------------

IBS was two PTAT units less one unit mirrored from the reference, so the
reference's 10% tolerance moved the squarer current by 5.6% the other way at
ff_1p08v_70c_rhigh. With the LNA's feed held at 50 uA (a trial copy of the
bias block with its own 50 uA for IBL), the step there read 23.11, 22.20 and
21.08 mV at 45, 50 and 55 uA. With the LNA following the reference as well
it read 24.66, 22.20 and 17.23 mV (detector deck, commit 3a54530).

The subtracted unit now comes from the core. xmn_ibs has its gate on PTA and
is four times xmn_pta, and 6.7 kOhm of rsil degenerates it, so its current
is a delta-Vgs over rsil. rsil's 3100 ppm/K holds that current within 10%
from 0 C to 70 C, so IBS keeps most of its rise with temperature. The table
gives IBS (operating point, nominal) for the old law, for this law with the
squarer as before, and for a law of three units less 8 times xmn_pta over
3.1 kOhm of rsil, which held IBS low when cold but cut it at
ss_1p08v_70c_rlow, where the step is least, so it was not kept.

=============================  =====  =====  =====  =====  =====  =====
IBS, uA                        tt     ss 70  rlow   ss 0   ff 0   ffrh
=============================  =====  =====  =====  =====  =====  =====
2 units less the reference     12.92  11.46  16.09  6.92   15.32  13.67
2 units less rsil current      13.63  13.00  15.22  8.95   14.81  15.26
3 units less rsil current      12.97  12.82  14.05  7.45   13.66  16.05
as built (commit 0a497c7)      13.32  12.63  14.73  8.61   14.56  14.98
=============================  =====  =====  =====  =====  =====  =====

IBS now rises 1.47 times from ss_1p08v_0c to ss_1p08v_70c against 1.66
before and 1.58 for the square of the absolute temperature. The offset at
code 16 of the same 30 draws (operating point, the bias block and gain stage
moved to the end of the netlist so the other blocks keep their draws) rose
from 10.11 to 10.50 mV sigma at tt_1p20v_27c and from 7.41 to 8.82 mV at
ss_1p08v_0c, as the squarer current did. With the LNA's feed held, the step
at commit 0a497c7 reads 29.087, 29.087 and 29.086 mV at 45, 50 and 55 uA at
ff_1p08v_70c_rhigh and 26.559, 26.558 and 26.557 mV at ss_1p08v_70c_rlow.

PTAT core start-up without the reference
----------------------------------------

The core's start-up current (xmp_kick, about 2 uA from PGATE) came from the
reference. With IBIAS stepping on 1 us after the supply ramp, the core sat at
zero current until then, and 2 uA had to charge every PTAT gate on PPT. The
startup bench read 930.6 ns at ss_1p08v_0c in the late case (commit 3a54530),
and the PTAT outputs settled 750 to 840 ns after the step. A start-up branch
now holds SUG at VDD through a 0.5 uA pull-up while the core is off, and
xmn_su then pulls PPT down with about 50 uA. xmn_sus, a fifth of xmn_pta,
pulls SUG to 52 mV or less once the core carries a quarter to half of its
unit current, and xmn_su then leaks at most about 10 nA out of PPT
(ff_1p08v_70c_rhigh), against a 12 uA unit. Without the kick the core's unit
current fell, so xr_pt is 19.75 um in place of 22 um, which holds 11.78 uA at
typical against 11.84 uA.

The first version kept every PTAT pMOS at 20/4 um. IBR added four units, so
PPT carried eleven, and after the supply ramp the core settled with a time
constant near 140 ns. Every PTAT-derived node drifted with it, the squarer
gates' common mode followed the gain stage outputs through their couplings,
and the early case read 616 and 619 ns at ss_1p08v_70c and
ff_1p08v_70c_rhigh (late case at most 386 ns). At 10/2 um the pMOS units
have a quarter of the gate area at the same ratio, and the early case reads
64 to 114 ns.

Squarer current and load
------------------------

With the new laws the step was least at ss_1p08v_70c_rlow (26.41 mV, detector
deck). A narrower gate bias device raises the current of the four squarer
devices at every corner. The table gives the step for three widths of XMD
(detector deck, nominal, 5 kOhm loads).

=========  =====  =====  =====  =====
XMD, um    tt     ss 70  rlow   ffrh
=========  =====  =====  =====  =====
26         44.2   25.47  21.54  22.29
20         54.8   31.53  26.41  28.30
16         62.2   35.74  29.99  30.80
=========  =====  =====  =====  =====

At 17.6 um each squarer device carries about 22 uA at typical and 25 uA at
ff_1p08v_70c_rhigh, where SQ fell to 0.774 V with 5 kOhm, below the 0.8 V of
the headroom budget. The loads are now 4.5 kOhm, which holds SQ at 0.808 V
there and costs about 4% of the step. The LSB follows the load and reads
5.01 mV at ff_1p32v_0c. With xr_pt at 19.4 um and the pMOS units at
L = 2 um the tails carried 1.7% more current, and the power bench read
5.435 mW against 5.367 mW at typical, so xr_pt is 19.75 um and the tails are
back at their earlier current. Squarer devices of 40 um (12 um2) in place of
30 um would cut the squarer offset by about 13% but cut the step at
ff_1p08v_70c_rhigh by 5%, because their gates load the gain stage, so they
were not kept.

Mismatch draws follow the netlist
---------------------------------

ngspice draws a sample's mismatch instance by instance in netlist order, and
xbias comes first in the top level. Any device added to or removed from the
bias block therefore gives every later block a new draw under the same seed.
The offset at code 16 over the 30 seeds at tt_1p20v_27c read 9.90 mV sigma
before this change and 12.75 mV after the first version of it, while with
the bias block and gain stage moved to the end of the netlist, so the other
blocks kept their draws, the same change moved it from 10.11 to 10.50 mV.
Compare designs on the same draws before reading a change in a 30-sample
figure as a change of the design.

Results of the bias rework
--------------------------

Every figure below is from ``signoff sim`` at commit 0a497c7, with the
extracted LNA and schematic blocks. Early and late are the startup bench's
two cases. The LNA's feed still follows the reference, so the step at 45 and
55 uA includes the LNA's share.

==================  ======  ======  ======  ========  ========  ========
Corner              Step,   Step,   Step,   Early,    Late,     Gain at
                    45 uA   50 uA   55 uA   ns        ns        5 GHz, dB
==================  ======  ======  ======  ========  ========  ========
tt_1p20v_27c        52.50   54.68   55.98   79        364       18.44
ss_1p08v_70c        30.82   31.75   31.44   104       348       16.10
ss_1p08v_70c_rlow   25.07   26.56   27.75   72        365       16.65
ss_1p08v_0c         39.38   40.87   41.42   110       372       16.26
ff_1p32v_0c         77.44   80.68   83.23   64        321       20.38
ff_1p08v_70c_rhigh  31.13   29.09   23.62   114       315       16.59
==================  ======  ======  ======  ========  ========  ========

Ten mismatch samples give 24.41 to 28.31 mV (sigma 1.22 mV) at
ss_1p08v_70c_rlow and 27.91 to 30.54 mV (sigma 0.83 mV) at
ff_1p08v_70c_rhigh. At 45 uA the step is least at ss_1p08v_70c_rlow, and at
55 uA at ff_1p08v_70c_rhigh, where the LNA's share brings it to 23.62 mV.
The power bench reads 5.373 mW at typical against 5.367 mW before. The
offset bench at ff_1p32v_0c, where the untrimmed offset is largest, gives
over 30 samples an untrimmed offset of -42.2 to 44.6 mV (mean minus and plus
3 sigma), a trimmed offset of -4.82 to 4.68 mV, a best code of 7.63 to
23.90 and an LSB of 5.01 mV, with a half step of -0.485 LSB. S11 reads
-7.05 dB at ff_1p08v_70c_rhigh, the noise figure 5.73 dB at
ss_1p08v_70c_rlow, and the common-mode loop's phase margin at least
67.6 degrees. The model bench agrees with the chain within 6.57%
(ss_1p08v_70c_rlow).

Power-down of the gain stage
----------------------------

Both pairs' tails are cut at their drains by nMOS switches on RUN, and a copy
of the switch in the VB replica keeps the tails' drain voltage. The tails'
gate TG is cut from IBG while HOLD is high and floats on its own 3.8 pF. The
charge that the tails' channels take when their drains collapse comes back
when they return, so TG ends within about 1 mV of its operating point without
help from the 8 ns reference diode. The coupled gates (both pairs and the
squarer) float the same way, through switches at the bias end of their
resistors, and follow their couplers' driven side through standby and back.
The attempts below were run with the wake deck's stimulus and its internal
nodes probed (a 50 ps maximum step) at tt_1p20v_27c, each against the design
of the commit that adds this section with only the change described.

Load switches on both pairs with floating outputs. With pMOS switches at the
top of both pairs' loads, each pair was meant to float at its operating
point in standby. The top node's own capacitance (the switch's and a dummy's
junctions, about 0.9 pF) came down from VDD into the outputs, which rose by
0.19 V at once. The second pair's gates rode up to 1.03 V, its tail node
charged to 0.6 V from its outputs, and SQ fell to 0.17 V in standby. The
first pair's loads now stay on VDD, and only the second pair's loads hang
from a held level in standby (below).

Loads on VDD for both pairs. With the tails cut alone, OUTP and OUTN rose to
VDD, the floating squarer gates rode 0.38 V up to 0.66 V, and the replica
pair, in strong inversion at VCM, took about 100 fC that had to come back
through the 15 kOhm midpoint. VCM was still 40 to 90 mV above the squarer
gates 1 to 3 ns after EN rose, and OUTP-OUTN read -414 mV at 6 ns.

Squarer sources cut in standby. With switches in the sources of the squarer
and replica pairs, so that the floating gates would not turn them on, the
sources rose to 0.41 V and fell back when HOLD released them. That edge kicked
the squarer gates by -61 mV and VCM by -147 mV, and OUTP-OUTN read 159 mV at
6 ns. The squarer pairs stay as they were.

Second pair loads on a held level. In standby the second pair's loads hang
from VK (XSK2) in place of VDD (XSL2). VK is a replica of their drop (half of
XMB's current into 43 kOhm of rppd) with 5 pF to VDD, and it sits about
28 mV below the operating point of OUTP and OUTN, so the squarer gates ride
25 mV low and the squarer draws 61 uA in standby against 98 uA in use.
XSL2 drops 10 mV at 0.77 mA when hot.

The wake bench at the commit that adds this section reads:

==================  ========  ==========  =====  ========  ========  =====  =====
Corner              wake_ns   step, mV    ratio  standby,  duty,     VB,    VG,
                                                 mW        mW        mV     mV
==================  ========  ==========  =====  ========  ========  =====  =====
tt_1p20v_27c        19.94     55.95       1.038  1.466     2.285     0.67   1.08
ss_1p08v_70c_rlow   6.23      28.70       1.012  1.453     2.280     0.80   0.80
==================  ========  ==========  =====  ========  ========  =====  =====

The LNA stays on in these runs and draws 767 uA of the 1222 uA in standby at
typical. The rest is the bias block (188 uA), the reference (50 uA), the
baseband amplifier (126 uA), the squarer (61 uA), the trim DAC (18 uA) and
the gain stage's VK replica (12 uA), 455 uA or 0.55 mW in all.

wake_ns is missed at typical for two reasons. When STBY falls, XSL2's gate
charge pulls PT2 down by 0.2 V before the switch conducts, and the squarer
gates follow in 0.3 ns, which VCM cannot. OUTP-OUTN reaches 144 mV at 2 ns
and is back by 4.5 ns. After that a tail of 1.9 mV at 10 ns decays over tens
of ns. It comes from the second pair's gates, which ride to 1.30 V in standby
and lose 10 mV through the gate current of XM3 and XM4 (the same with XSB2 at
w = 0.5 um, l = 1 um and at w = 0.3 um, l = 2 um), and from TG, which returns
1.1 mV high. Both move the second pair's output common mode by about 2 mV,
which decays through the squarer's 30 kOhm bias after HOLD falls while VCM
lags it.

In continuous mode at the same commit, the detector step at ss_1p08v_70c_rlow
reads 28.61 mV against 29.73 mV before (10 mismatch samples 25.40 to
31.28 mV), gain_5g at ss_1p08v_0c 15.90 dB, the power bench 5.410 mW at
typical against 5.428 mW, and the supply bench at typical a step ratio of
1.147 (1.14 before, still open) and a ripple ratio of 0.209 against 0.30.

LNA gate bias switch too weak as one pMOS
-----------------------------------------

The first power-down of the LNA freed the gate resistors from VGN with a
single 0.5 um pMOS, whose body sits on VDD. With VGN near 0.83 V it ran at
about 28 kOhm and let VGN sag from 0.827 V to 0.72 V while the gates drew
charge after each wake (scratch wake deck, schematic LNA, tt_1p20v_27c, on
commit c3419b7). VGN is now switched by a complementary pair.

LNA common-mode hold kicked on release
--------------------------------------

With the error amplifier's output left open while HOLD was high, it slewed to
0.13 V during the wake, and joining it to the held compensation capacitor
moved the top gates by 22 mV, which the loop still showed as 11 mV at 10 ns
(same deck and corner). The output now waits on the amplifier's mirror node
while HOLD is high, and the kick is about 5 mV.

Feedback capacitors of the LNA after standby
--------------------------------------------

In standby the core nMOS keeps its gate-source voltage on the couplings, so
each output falls to the core node, about 0.27 V, and the feedback capacitor
follows through Rf within a few ns. On wake it recharges through Rf
(4 kOhm, 1 pF), and its current holds the output common mode low, by 52 mV
at 10 ns (same deck and corner). Two repairs were tried and not kept. A
switch across Rf while HOLD was high, to pull the feedback node back with
the output, left 52 mV at 10 ns, because the output itself had not
recovered when HOLD fell. A transmission gate of 4 um devices in series with
Rf at the output end, open while HOLD was high, held the capacitor, but its
junctions on the outputs cost 0.9 dB of LNA gain in continuous mode (LNA
output step 24.6 mV against 27.2 mV), and the output had still not
recovered when it closed.

LNA output common mode after wake
---------------------------------

The power-down as drawn keeps the gate couplings and the common-mode hold,
but the outputs still fall to the core node in standby, and on wake their
common mode is a high-impedance node that the held top current and the
recharging feedback capacitors bring back only over tens of ns. The
scratch wake deck (schematic LNA, commit 1b29e14) reads the output common
mode 56 mV low 10 ns after EN rises at tt_1p20v_27c, 67 mV at ss_1p08v_70c
and 42 mV at ss_1p08v_70c_rlow. The LNA output step of a pulse 10 ns into
the window is then 0.962, 0.949 and 0.961 of its continuous value, and over
four mismatch samples at typical the differential output is still 0.3 to
1.5 mV off its continuous level at 10 ns. In the wake bench at
tt_1p20v_27c, with the gain stage still always on, the common-mode swing
reaches the gain stage's couplings, VB moves by 46.7 mV, OUTP-OUTN never
settles in the window, and the step reads -37.5 mV against 55.0 mV. This is
open. The outputs must either stay up in standby, which needs the core nMOS
off without losing its coupling charge, or be brought back with real drive
before HOLD falls.

LNA common-mode reference kicked on wake
----------------------------------------

The runs below use a scratch deck that simulates two whole chains side by
side, one with EN toggled as in the wake bench and one with EN held high,
each with VDD through 1 nH and 0.5 ohm, and takes every node's difference
between them (schematic LNA, tt_1p20v_27c, on commit c69e0a0 with only the
change described). The deck reads the chain's own wake time as 19.99 ns and
VB's excursion as 8.29 mV.

Feedback capacitor held at its core side. Rf was moved to the core side of
the feedback branch, with a 4 um nMOS switch on HOLDB between Rf and the
capacitor, whose other plate is now on the output. Both ends of the switch sit
at the core node's 0.22 V, so its gate has 0.86 V of drive at 1.08 V, while
a switch at the output end of Rf would sit near mid-rail, about 0.5 V from
either rail at 1.08 V. The capacitor kept its charge through
standby, and the step ratio rose from 0.861 to 0.939, but the wake time
stayed at 18.76 ns and VB moved by 8.87 mV. The output common mode was still
132 mV low when HOLD fell and 72 mV low at 10 ns.

The late error came from VREF, which has 55 kOhm behind it. With the error
amplifier's tail cut in standby its pair's common source moves, and on wake,
while the sensed common mode is still 0.3 V low, the whole tail runs in the
reference side. Its gate charge pulled VREF 144 mV down at 3 ns, which then
decayed with about 7 ns, and the common-mode loop followed VREF.

Error amplifier kept running, sensing VREF while HOLD is high. With the tail
switch always on and the sensing gate moved from CMS to VREF by transmission
gates while HOLD is high, the pair stays balanced through standby and VREF
holds within 3 mV until HOLD falls. The wake time fell to 12.17 ns, VB's
excursion to 2.63 mV and the output common mode at 10 ns to 16 mV low, at a
cost of 23 uA in standby. What remains is the output common mode when HOLD
falls (126 mV low). The core pMOS sources fall 0.28 V in standby, because the
core nMOS keeps its gate charge and equalises the output with the core node
while the pMOS follows, and on wake the top current must first recharge their
2 pF source capacitors. After release the amplifier then sees the remaining
error and pulls VREF 27 mV down again at 5 ns. Both changes are drawn, as
described in the next section.

LNA output common mode when HOLD falls
---------------------------------------

The runs below use the same two-chain scratch deck (schematic LNA, on commit
c936814 with only the change described), at tt_1p20v_27c unless stated. The
base is the held feedback capacitor and the running error amplifier above.

Reference capacitors on VREF. A 0.9 pF MIM capacitor to VDD and a 1.1 pF one
to VSS, split as the divider, keep VREF within 3 mV through the wake. The
output common mode was then within 5 mV of its continuous level 10 ns after
EN rose, against 16 mV low before, but it was still 126 mV low when HOLD fell
and overshot by 10.8 mV at 8 ns. The chain's wake time rose from 12.17 ns to
18.37 ns and the step ratio fell from 0.924 to 0.875, because VREF's slow dip
had partly cancelled the gain stage's own error at 10 ns. The capacitors were
kept, since the dip was itself an error.

Chain with the LNA held running. With only the LNA kept on (its RUN, STBY,
HOLD and HOLDB tied to the running state) and the rest duty-cycled, the chain
woke in 13.26 ns with a step ratio of 1.042, and OUTP-OUTN was 2.9 mV off at
10 ns. The LNA's own common-mode recovery after HOLD therefore moved the
output by about 19 mV at 10 ns, through the gain stage's couplings, which
are released by the same HOLD. So the output common mode must be nearly back
before HOLD falls, and releasing the LNA's own switches later does not help.

Feedback and gate switches released late. An inverter pair with a slow
falling edge (a 1 um by 4 um nMOS into a 2 um by 4 um gate) released the
feedback and gate-resistor switches about 2.5 ns after HOLD. The common mode
overshot by 19 mV at 8 ns, the step ratio fell to 0.842 and the wake time was
17.13 ns, so this was dropped.

Top gates held harder. When VDDT comes back on wake, the top devices' gate
charge lifted CMG by 98 mV at 0.5 ns, behind the 1 kOhm zero resistor. A
0.5 pF MIM capacitor from CMO to VDD cut this to 31 mV. Alone it gave 120 mV
low at HOLD, a step ratio of 0.893 and a VB excursion of 1.60 mV.

Core pMOS sources boosted on wake. The core pMOS sources fall 0.28 V in
standby and their 2 pF source capacitors take most of the 0.34 mA top current
for the first 2 ns of the wake. A pMOS diode (gate and drain on TOPA, source
on VDD through two series switches on STBY and HOLDB) supplies that charge
while HOLD is high and stops near VDD less a threshold, below the running
level. With the CMO capacitor, the results were as follows.

============================  ===========  ==========  ======  =====  ==========
Boost                         Common mode  Wake time   Step    VB     Corner
                              at HOLD      (ns)        ratio   (mV)
============================  ===========  ==========  ======  =====  ==========
8 um, no CMO capacitor        -108 mV      18.51       0.901   1.43   tt
24 um                         -86 mV       19.24       0.945   0.92   tt
48 um                         -69 mV       15.50       0.975   0.74   tt
24 um                         -139 mV      13.49       0.780   0.60   ss, 70 C
48 um                         -128 mV      13.22       0.780   0.66   ss, 70 C
============================  ===========  ==========  ======  =====  ==========

With the diode on VDD and the HOLDB switch next to TOPA, so that only a
switch drain loads the RF node, the 48 um boost gave 91 mV low at HOLD and a
21 mV overshoot at 4.5 ns (wake 19.98 ns, ratio 0.990 at tt, and 16.58 ns,
0.741 at ss_1p08v_70c), so the diode was kept on TOPA. Releasing the source
return about 1 ns after the top sources, by a slow inverter, gave 101 mV low
at HOLD and a ratio of 0.913, and was dropped.

Common-mode loop with VREF held. The drawn LNA with the boost, the CMO
capacitor and 1 um sensing hold gates gave the common-mode loop 29.7 degrees
of phase margin at ss_1p08v_70c_rlow and 34.1 degrees at ff_1p32v_0c, against
55.6 and 60.0 before. Without the CMO capacitor it gave 31.9 and 37.2 degrees,
so that capacitor was dropped. The 1 um gates put several kOhm in series with
the error amplifier's 0.3 pF sensing gate, so they were widened to 8 um (52.4
and 43.1 degrees). The rest came from the reference capacitors. With VREF
held, its gate no longer follows the amplifier's common source, and the
crossover at ff_1p32v_0c rose from 80 MHz to 125 MHz in the schematic. The
compensation capacitor went from 2.5 pF to 4 pF, which lowers the zero and
leaves the crossover where it is.

Wake bench on the drawn LNA with the boost. At commit 5fbb88e the wake bench
(without its mismatch row) gave the following. A wake time near 19.9 ns means
that OUTP-OUTN had not stayed within 1 mV by the end of the window.

==================  ============  ============
Figure              tt_1p20v_27c  ss_1p08v_70c
==================  ============  ============
wake_ns             19.93         19.93
wake_step_mv        35.5          -22.4
wake_step_ratio     0.946         -1.026
VB excursion (mV)   1.61          1.44
VG excursion (mV)   1.71          0.88
standby_mw          0.656         0.556
duty_power_mw       1.614         1.340
==================  ============  ============

Input match of the drawn repair. Drawn with Rf on the core side, each output
needed a track of its own out to its feedback capacitor, and the extracted
LNA's gain at 4 GHz fell from 10.29 dB to 7.90 dB at ss_1p08v_70c. The hold
switch was then moved between the capacitor and the core node, with Rf back
on the output, which still keeps both of its ends at the core node's 0.22 V.
The gain came back to 10.25 dB, but S11 was -7.24 dB at ss_1p08v_70c and
-7.19 dB at ff_1p08v_70c_rhigh, against -7.5. In the schematic the boost's
diode gate on TOPA cost 0.49 dB of S11 (-10.57 dB without it, -10.08 dB with
it), the diode on VDD with the switch next to TOPA cost the same, and a 24 um
boost cost 0.23 dB. The boost was dropped.

With the switch on the core side and no boost (commit bd782b7), the drawn
LNA's S11 is -7.70 dB at ss_1p08v_70c and -7.61 dB at ff_1p08v_70c_rhigh, its
gain at 4 GHz 10.31 dB and 10.46 dB, and the common-mode loop has 56.0
degrees at ff_1p32v_0c. The wake bench gave the following.

==================  ============  ============
Figure              tt_1p20v_27c  ss_1p08v_70c
==================  ============  ============
wake_ns             19.93         19.94
wake_step_mv        47.0          26.0
wake_step_ratio     0.864         0.815
VB excursion (mV)   2.47          1.71
VG excursion (mV)   1.96          1.08
standby_mw          0.651         0.551
duty_power_mw       1.592         1.323
==================  ============  ============

The standby power missed its budget by 1 uW at typical, because the error
amplifier's 20 uA tail stays on. The tail was halved to 10 uA, which lowers
the loop's crossover and keeps its DC gain, since the pair runs in weak
inversion.

With the 10 uA tail (commit b3dbb9b) the wake bench gave the following.

==================  ============  ============
Figure              tt_1p20v_27c  ss_1p08v_70c
==================  ============  ============
wake_ns             19.94         19.93
wake_step_mv        49.9          25.9
wake_step_ratio     0.918         0.810
VB excursion (mV)   3.34          2.69
VG excursion (mV)   1.88          1.03
standby_mw          0.638         0.540
duty_power_mw       1.576         1.307
==================  ============  ============

The wake time, the bias excursions and the step ratio at ss_1p08v_70c are
still open. The LNA's outputs still fall to the core node in standby, and
in the scratch deck their common mode was still 126 mV low at typical when
HOLD released the gain stage's couplings. The boost showed that charge
supplied at the core pMOS sources shortens this, but it must come from a node
that does not load the input match.

At commit b3dbb9b the drawn LNA draws 72.9 uA from its supply pin in standby
and 752.9 uA running (schematic, tt_1p20v_27c), and the continuous-mode checks
of the drawn LNA read as follows.

==========================================  =======================  =================
Check                                       Corner                   Result
==========================================  =======================  =================
S11 (also at 45 and 55 uA)                  ff_1p08v_70c_rhigh       -7.62 dB
S11                                         ss_1p08v_70c             -7.71 dB
NF, worst and at 4 GHz                      ss_1p08v_70c             5.31 dB, 5.11 dB
NF, worst and at 4 GHz                      ff_1p08v_70c_rhigh       5.18 dB, 4.98 dB
Common-mode loop, phase margin and DC gain  ss_1p08v_70c_rlow        68.3 deg, 47.1 dB
Common-mode loop, phase margin and DC gain  ff_1p32v_0c              64.6 deg, 55.6 dB
LNA loop                                    tt_1p20v_27c             no unity crossing
Start-up                                    ss_1p08v_0c              907.8 ns
Power                                       tt_1p20v_27c             5.39 mW
==========================================  =======================  =================

The NF at 4 GHz was 5.09 dB at ss_1p08v_70c before the repair, so its
stretch row was missed before as well. The start-up took 600 ns before the
repair. The slower common-mode loop and VREF's 2 pF are the likely cause,
but they were not run apart.

Wake of the gain stage and squarer
----------------------------------

Both pairs' loads now hang from VK in standby (XSL1 and XSK1 join XSL2 and
XSK2), so the first pair's outputs stay near their operating point and the
second pair's gates no longer ride above VDD. XMK carries XMB's full current
into 22 kOhm, because the charge that PT1 and PT2 bring to VK at every
standby lifts it by about R times that charge over the 100 ns bit. HOLDB is
now a NOR of ENB and the delayed RUN, two stages ahead of RUN, so the
clamps close before the tails' drains collapse. With HOLD rising after RUN,
as before, TD's fall kicked TG by -57 mV while XSTG still joined it to IBG,
which went 42 mV low, and TG came back 1.5 mV high and took 15 ns to
return. It now returns within 0.2 mV.

The attempts below were run with the scratch wake deck at tt_1p20v_27c unless stated,
each against commit 59f52d2 with only the change described, and with the
LNA held on so that its own wake does not enter the figures.

VK at half current. With XMK at half of XMB and XRK at 43 kOhm, the charge
of PT1 and PT2 lifted VK to 0.761 V in standby, 35 mV above the outputs'
operating point. The squarer gates then fell 31 mV on wake, VCM lagged them
by 2 to 3 ns, and OUTP-OUTN read -120 mV at 3 ns. wake_ns was 9.48 and the
VG excursion 2.04 mV (with the dummies below also in place).

Half-size dummy switches. pMOS dummies of half the load switches' width, on
RUN with source and drain on PT1 and PT2, halved the dip of PT1 and PT2 as
STBY falls (-40 mV against -90 mV). Their channels are on in standby,
though, and their charge lifted VK by 8 mV more. OUTP-OUTN peaked at 88 mV
against 59 mV, and wake_ns read 9.01 against 8.04.

Coupling capacitors from RUN. MIM capacitors of 180 fF from RUN to PT1 and
60 fF to PT2, near the load switches' gate overlap, cancelled the dip, but
PT1 and PT2 then reached VDD before the tails' current, and the outputs'
overshoot grew. wake_ns read 8.75 (8.61 at 0.6 of those values), with a
peak of 79 mV (67 mV).

Slower RUN and STBY edges. Final drivers four and eight times weaker on the
wake edges (xmp_run, xmn_stby) halved the VB excursion at
ff_1p08v_70c_rhigh (0.33 mV against 0.76 mV), because the supply dips
less, but wake_ns there read 10.54 and 10.98 against 10.45.

VK at the outputs' operating point. With XRK at 21 kOhm (l = 82.5 um) the
outputs rested in standby 3.3 mV below their operating point at
tt_1p20v_27c, 5.2 mV above at ss_1p08v_70c and 9.1 mV above at
ff_1p08v_70c_rhigh. Near weak inversion the squarer then moved SQ and REF by
about 40 mV in standby at ff_1p08v_70c_rhigh, and after the wake REF
followed SQ about 2 ns late, which left OUTP-OUTN 20 mV low at 4 ns and
1.5 mV low at 10 ns. wake_ns read 8.48, 9.58 and 10.45 at those corners.
With XRK 1.5%, 2.9% and 6% longer, wake_ns at ff_1p08v_70c_rhigh read
10.15, 9.71 and 7.13, and the last gave 6.69 at tt_1p20v_27c and 7.96 at
ss_1p08v_70c, so XRK is now l = 87.5 um.

On wake RUN's edge also lifts the first pair's tail node by 0.25 V through
XST1's overlap, the first pair's outputs overshoot by 0.1 to 0.17 V for
about 0.3 ns, and the squarer gates' common mode moves 15 to 40 mV for
about 1 ns.

The wake deck with the LNA's RUN, STBY, HOLD and HOLDB tied to their run
levels, so that only the gain stage and squarer power down, reads at the
commit that sets XRK:

==================  ========  ==========  =====  =====  =====
Corner              wake_ns   step, mV    ratio  VB,    VG,
                                                 mV     mV
==================  ========  ==========  =====  =====  =====
tt_1p20v_27c        6.69      53.40       0.999  0.57   0.81
ss_1p08v_70c        7.96      30.67       0.991  0.82   0.47
ss_1p08v_70c_rlow   6.60      27.54       0.994  1.13   0.54
ss_1p08v_0c         8.31      37.42       0.997  0.30   0.38
ff_1p32v_0c         5.26      79.93       1.002  1.05   1.16
ff_1p08v_70c_rhigh  7.13      29.80       0.992  0.76   0.49
==================  ========  ==========  =====  =====  =====

VB follows VDD, which stands 1.8 mV higher in standby because less current
flows in the package. VB moves by 0.42 of that at ss_1p08v_70c_rlow, which
is most of its excursion there. At ff_1p32v_0c VDD dips by 83 mV when the
stages turn on, and VB and VG follow it by about 1 mV.

The wake bench on the whole chain, with the LNA's power-down, reads
19.93 ns, 43.92 mV, a ratio of 0.822, VB 5.62 mV and VG 2.06 mV at
tt_1p20v_27c, and 15.53 ns, 21.85 mV, 0.706, 4.48 mV and 1.24 mV at
ss_1p08v_70c, because the LNA's output common mode is still recovering
(see the LNA's output common mode after wake). Standby reads 0.640 mW and
the average 1.598 mW at typical.

In continuous mode at the same commit, the detector step at
ss_1p08v_70c_rlow reads 27.94 mV (10 mismatch samples 26.77 to 29.63 mV),
gain_5g at ss_1p08v_0c 15.85 dB, the power bench 5.421 mW at typical, the
startup bench 591 ns at ss_1p08v_0c, and the supply bench a step ratio of
1.222 and a ripple ratio of 0.231 at tt_1p20v_27c, and 1.271 and 0.225 at
ff_1p32v_0c.

Over 10 mismatch samples of the same deck at ss_1p08v_0c (the held-high
run skipped, 0.1 ns step), wake_ns reads 6.21 to 19.87 ns and only three
samples meet 10 ns. The step reads 35.4 to 56.6 mV and VG moves by at most
0.96 mV. Three samples keep 1.6 to 6 mV at 10 ns that decays over tens of
ns, which points to a coupled gate whose charge changes in standby, and the
others peak at 20 to 94 mV near 5 ns. This is open.

One switch per coupled gate. With a switch for each gate resistor in place
of one per pair, in both pairs and the squarer, so that the two resistors no
longer join the gates in standby, the same run read 8.64 to 19.92 ns and
four samples kept 1.7 to 3.5 mV at 10 ns. The added devices change every
later block's draw, so the samples are not the same parts, but the slow
tail stayed, and the switches are back to one per pair.

Well junctions and the offset sweep
-----------------------------------

With the power-down devices in the chain, the offset bench's DC sweep of the
trim codes failed at ss_1p08v_0c (commit dc24e81): Newton from one code's
solution did not converge at the next, source stepping failed, and the
transient operating point stopped with "timestep too small" on the kit's
n-well diode (``ddnwpsub``) in ``cells/lna_wells.spice``. The same DC point
run twice in one sweep also fell back to source stepping, so the failure
is in the solver's handling of that diode rather than in the circuit's
state. Without the diodes the sweep converged at every code, and removing
any one of the four diodes inside the kit's subcircuit, or its series
resistances, did not help.

Fix: each well is now its junction capacitance at the operating bias, 42.3 fF
for the core pMOS well and 12.3 fF for the replica's, from an AC run of the
kit's diode of the same size at 0.85 V (within 2.5% from 0.75 to 0.95 V).
Its leakage of a few pA is left out. ``layout/lna.py`` still checks the
drawn well sizes against the file. The offset bench then converged at
tt_1p20v_27c and ss_1p08v_0c with 3 samples each (commit a3ce850).

Duty-cycled wake of the whole chain
-----------------------------------

The wake rows were missed after these recorded attempts, each described
above with its figures: the gain stage's first cut with the LNA always on
(19.9 ns at tt_1p20v_27c), the LNA's first power-down (19.9 ns, ratio 0.884),
the LNA's held feedback capacitors (attempt A, 18.8 ns in a scratch chain),
its running error amplifier with VREF held (attempt B, 12.2 ns), the gain
stage's held loads on VK and clamps closed ahead of the stages (6.6 to
8.3 ns at every corner with the LNA held running, 19.9 ns with the LNA's
power-down), and the drawn LNA with VREF decoupled and its feedback
capacitors held (19.9 ns at tt_1p20v_27c and ss_1p08v_70c). The LNA's
outputs still fall to the core node in standby, and their common mode is
still about 126 mV low when HOLD releases the gain stage's couplings. Two
levers remain untried: a longer HOLD for the gain stage's couplings, so that
the LNA's common mode has recovered before they are released, and a boost
for the core pMOS sources taken from a node that does not load the input
match. Over mismatch, the gain stage and squarer alone leave 1.6 to 6 mV at
10 ns in three of ten samples at ss_1p08v_0c, from a coupled gate whose
charge changes in standby.

Benches and scripts broken by the power-down pins
-------------------------------------------------

The LNA benches load the LNA with the gain stage and the squarer. When those
cells took the power-down pins (commit 36aad33), the four LNA benches stopped
with "Too few parameters" until they were given the pins, held in the
running state (commit c69e0a0). The bit-error sweep (``make ber``) then
failed at its first corner, because the model bench now prints its wake
figures too, and signoff's one-line summary of a bench shortens a long list
of figures ("and 3 more"). The sweep now reads the figures from the model
bench's own log (commit e1d8956). The LNA's operating-point deck listed
switches that had been renamed and missed six new ones; it now prints every
power-down switch as triode, and the mismatch page leaves them out of its
margins (commit 445a5cb).
