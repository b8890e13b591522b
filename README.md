# waist-band

waist-band is a non-coherent impulse-radio UWB receiver front end in the IHP SG13G2 PDK. It takes on-off-keyed Gaussian monocycles in the 3.1 to 5 GHz band at 10 Mb/s from a 100-ohm differential antenna port and turns each pulse into a positive step on a differential baseband output. It runs from a regulated 1.2 V rail and is built around a cross-coupled current-reuse feedback/common-gate hybrid LNA. Every block is a hand-written SPICE subcircuit under `cells/`, simulated in ngspice. The LNA with its common-mode loop is drawn by `layout/lna.py` from the PDK's PCells, and every bench of the chain simulates its extracted netlist.

```
 INP/INN -> LNA (FB/CG inverters, CM loop) -> gain stage (two pairs) -> squarer + replica -> baseband amp + RC low-pass -> OUTP/OUTN
                                                                          trim DAC (TRIM[4:0], TRIM_HALF) steers into SQ/REF
 IBIAS (50 uA) -> bias (fixed mirrors, PTAT core) -> every block
```

![Drawn LNA](doc/lna_layout.png)

## Results

RESULTS_TABLE

## Departure from the statement of work

The statement of work names a resistively loaded differential pair as the second stage. The gain stage here holds two such pairs in cascade, because with one pair the detector step at ss, 1.08 V, 70 C with low resistors stayed near 12.7 mV against the 20 mV limit with every bias law tried (see the design notes). This departure stands until the statement of work takes it in.

## Use

You need `signoff`, ngspice, KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`. Set up, run the whole chain at typical (the main job), and run the tests:

```
make setup
make detector test
```

`make bench BENCH=lna_rf CORNER=ss_1p08v_70c` runs one bench at one corner. `make lvs` checks the drawn LNA with the PDK's KLayout LVS deck, and `make signoff` runs the whole sign-off of the chain. Two longer runs stay outside CI and record their results in the docs: `make crossings` (every bench at the crossings of the supply, temperature, process and resistor ranges, in `doc/crossings.rst`) and `make lna-mismatch` (the LNA's operating point over 30 mismatch samples, in `doc/lna_mismatch.rst`).

## Sign-off

`signoff` is the project's sign-off tool and must be installed on the machine. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. `.ci/run` sets up, runs the tests, draws the LNA and checks it with the PDK's LVS deck, and runs `signoff run` on every configuration in `signoff/`: `signoff/uwb_rx.toml` for the chain and `signoff/lna.toml` for the drawn LNA on its own.

The `lna_phase_margin` row prints 180 degrees because the LNA's differential loop gain never reaches unity; the `lna_loop` bench prints the peak loop gain and its frequency beside it. The design notes (`doc/design_notes.rst`) keep every design failure with its cause and fix, and `doc/design_review.rst` the review findings with the test or run that covers each.
