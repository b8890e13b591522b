# waist-band

waist-band is a non-coherent impulse-radio UWB receiver front end in the IHP SG13G2 PDK. It takes on-off-keyed Gaussian monocycles in the 3.1 to 5 GHz band at 10 Mb/s from a 100-ohm differential antenna port and turns each pulse into a positive step on a differential baseband output. It runs from a regulated 1.2 V rail and is built around a cross-coupled current-reuse feedback/common-gate hybrid LNA. Every block is a hand-written SPICE subcircuit under `cells/`, simulated in ngspice. The LNA with its common-mode loop is drawn by `layout/lna.py` from the PDK's PCells, and every bench of the chain simulates its extracted netlist.

```
 INP/INN -> LNA (FB/CG inverters, CM loop) -> gain stage (two pairs) -> squarer + replica -> baseband amp + RC low-pass -> OUTP/OUTN
                                                                          trim DAC (TRIM[4:0], TRIM_HALF) steers into SQ/REF
 IBIAS (50 uA) -> bias (fixed mirrors, PTAT core, constant-gm LNA feed) -> every block
 EN -> enable (inverters, release delay) -> power-down of the LNA and the gain stage between pulses
```

![Drawn LNA](doc/lna_layout.png)

The [datasheet](doc/datasheet.rst) is the user's guide to the IP: its pins, operating conditions, electrical characteristics over the corners, typical curves, the offset calibration and the layout.

## Results

Every figure below comes from `make signoff` (`signoff run signoff/uwb_rx.toml`) at commit a3ce850. That run ended SIGNOFF FAIL, because the planted fault of the second tail switch left on VDD aims at row standby_power, which already fails without it, so signoff counts the fault as unable to catch anything; that fault now stands in `signoff/pending` beside the missed rows. Every continuous-mode row was met, and the duty-cycled rows of the power-down were missed (below). In the chain the LNA is its extracted layout, with its well junctions added as capacitances, and the other blocks are schematics with estimated wire and MIM plate loads. Each figure is the worst over the five locked corners and the project's own corner ff_1p08v_70c_rhigh unless the row says otherwise. Offset rows are over 30 mismatch samples a corner.

| Row | Worst | Corner | Limit | Margin | From |
|---|---|---|---|---|---|
| s11 | -7.63 dB | ff_1p08v_70c_rhigh | at most -7 dB | 0.63 dB | extracted LNA |
| s11_margin (own) | -7.63 dB | ff_1p08v_70c_rhigh | at most -7.5 dB | 0.13 dB | extracted LNA |
| s11_reference (own), IBIAS 45 and 55 uA | -7.63 dB | ff_1p08v_70c_rhigh | at most -7.5 dB | 0.13 dB | extracted LNA |
| gain_5g | 15.86 dB | ss_1p08v_0c | at least 10 dB | 5.86 dB | extracted LNA |
| noise_figure | 5.31 dB | ss_1p08v_70c | at most 6 dB | 0.69 dB | extracted LNA |
| noise_figure_margin (own) | 5.31 dB | ss_1p08v_70c | at most 5.5 dB | 0.19 dB | extracted LNA |
| noise_figure_4g (stretch) | 5.11 dB | ss_1p08v_70c | at most 5 dB | missed, gates nothing | extracted LNA |
| power | 5.41 mW | tt_1p20v_27c | at most 8 mW | 2.59 mW | extracted LNA |
| offset_trimmed | 4.98 mV | tt_1p20v_27c | within 8 mV | 3.02 mV | extracted LNA |
| offset_untrimmed (reported) | -36.1 to 33.6 mV, mean minus and plus 3 sigma | ff_1p32v_0c | none | | extracted LNA |
| detector_step_typical | 54.5 mV | tt_1p20v_27c | at least 30 mV | 24.5 mV | extracted LNA |
| detector_step | 28.73 mV | ss_1p08v_70c_rlow | at least 20 mV | 8.73 mV | extracted LNA |
| detector_step_margin (own) | 28.73 mV | ss_1p08v_70c_rlow | at least 24 mV | 4.73 mV | extracted LNA |
| detector_step_mismatch (own), 10 samples | 24.1 to 30.7 mV | ss_1p08v_70c_rlow | each at least 20 mV | 4.1 mV | extracted LNA |
| detector_step_reference (own), IBIAS 45 and 55 uA | 28.73 mV | ss_1p08v_70c_rlow | at least 24 mV | 4.73 mV | extracted LNA |
| supply_rejection (own) | 0.81 to 1.27 mV per mV | ff_1p32v_0c | at most 0.1 | missed, in `signoff/pending` | extracted LNA |
| supply_ripple (own) | 0.26 mV per mV | ff_1p08v_70c_rhigh | at most 0.5 | 0.24 | extracted LNA |
| cmfb_phase_margin | 61.0 deg | ss_1p08v_0c | at least 45 deg | 16.0 deg | extracted LNA |
| lna_phase_margin | 180 deg, no unity crossing | every corner | at least 45 deg | no crossing | extracted LNA |
| startup | 990 ns | ss_1p08v_0c | at most 1000 ns | 10 ns | extracted LNA |
| model_agreement | 4.85% | ss_1p08v_70c_rlow | at most 15% | 10.15% | model against the chain |
| calibration_bench | 0 failed | | none failed | | logic around the model |
| calibration_reset | 0 unknown outputs | | none | | logic in Icarus |
| flow_setup_slow, flow_setup_fast | 78.27 ns, 79.13 ns | slow, fast Liberty | at least 0 | | routed logic, 5% derate |
| flow_hold_slow, flow_hold_fast | 0.779 ns, 0.179 ns | slow, fast Liberty | at least 0 | | routed logic, 5% derate |
| flow_violations | 0 | | none | | routed logic |
| trim_lsb (own) | 4.87 to 5.03 mV | over the corners | 3 to 6 mV | 0.97 mV | extracted LNA |
| trim_half_step (own) | -0.521 to -0.483 | over the corners | -0.6 to -0.4 | 0.079 | extracted LNA |
| best_code (own) | 9.2 to 23.4 | ff_1p32v_0c | 6 to 26 | 2.6 codes | extracted LNA |
| port_peak (own) | 8.95 to 10.06 mV | over the corners | 7 to 13 mV | 1.95 mV | extracted LNA |
| wake_time (own) | 9.9 to 19.9 ns | ss_1p08v_70c | at most 10 ns | missed, in `signoff/pending` | extracted LNA |
| wake_time_mismatch (own), 10 samples | 14.2 to 19.9 ns | tt_1p20v_27c | each at most 10 ns | missed, in `signoff/pending` | extracted LNA |
| wake_step (own) | -63.7 mV | ss_1p08v_0c | at least 20 mV | missed, in `signoff/pending` | extracted LNA |
| wake_step_ratio (own) | -1.67 to 1.03 | ss_1p08v_0c | 0.9 to 1.1 | missed, in `signoff/pending` | extracted LNA |
| wake_bias_vb, wake_bias_vg (own) | 1.42 mV, 3.56 mV | ff_1p32v_0c | at most 1 mV | missed, in `signoff/pending` | extracted LNA |
| standby_power (own) | 0.655 mW | tt_1p20v_27c | at most 0.65 mW | missed, in `signoff/pending` | extracted LNA |
| duty_power (own) | 1.624 mW | tt_1p20v_27c | at most 1.6 mW | missed, in `signoff/pending` | extracted LNA |

The reference current may lie anywhere from 45 to 55 uA, and over that range S11 and the step move by under 0.01 dB and 0.01 mV. A 30 mV supply step with a 1 ns edge still moves the output by 0.81 to 1.27 mV per mV against the own row's 0.1, because the replica's gates follow the squarer gates through a resistive midpoint that lags them by about 1 ns. That row stays open after five recorded attempts.

Pin EN powers the LNA and the gain stage down between pulses. With EN held high every row above holds. Duty-cycled, the output does not settle within 10 ns of EN rising, because the LNA's outputs fall to its core node in standby and their common mode is still recovering when the gain stage's couplings are released, and standby and average power are just over their targets (design notes, Duty-cycled wake of the whole chain). With the LNA held running, the gain stage and squarer wake in 5.3 to 8.3 ns at every corner (a scratch deck, recorded in the design notes).

A bit-error ratio of 1e-3 needs -37.4 dBm at typical and -35.3 dBm at ss_1p08v_70c_rlow (`make ber` at commit e1d8956, model, continuous mode, page `doc/ber.rst`). The model reads 8 to 10% low at -40 dBm, so these powers are pessimistic by about 0.3 to 0.5 dB. The calibration search co-simulated with the transistor chain (`make cosim` at commit 0e89fad, page `doc/calibration.rst`), the crossings (`make crossings` at commit b4c7cb7, page `doc/crossings.rst`) and the LNA's own mismatch run (`make lna-mismatch` at commit 6e757d7, page `doc/lna_mismatch.rst`) were run on earlier designs and were not run again on this one.

## Second stage

The statement of work names a resistively loaded differential pair as the second stage. The gain stage holds two such pairs in cascade, and the plan took this in at the review of the drawn chain. With one pair the detector step at ss, 1.08 V, 70 C with low resistors stayed near 12.7 mV against the 20 mV limit with every bias law tried (see the design notes), because a pair's gain is its gm/Id times its load drop, and headroom caps that drop near 0.6 V. The second pair keeps the block's nature: resistive loads, no inductors and AC coupling.

## Use

You need `signoff`, ngspice, KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`. Set up, run the whole chain at typical (the main job), and run the tests:

```
make setup
make detector test
```

`make bench BENCH=lna_rf CORNER=ss_1p08v_70c` runs one bench at one corner. `make lvs` checks the drawn LNA with the PDK's KLayout LVS deck, and `make signoff` runs the whole sign-off of the chain. `make model CORNER=ss_1p08v_70c` fits the real-number model at one corner and compares it with the chain. Longer runs stay outside CI and record their results in the docs: `make ber` (the model's bit-error sweeps at typical and at ss_1p08v_70c_rlow, in `doc/ber.rst`), `make crossings` (every bench at the crossings of the supply, temperature, process and resistor ranges, in `doc/crossings.rst`), `make lna-mismatch` (the LNA's operating point over 30 mismatch samples, in `doc/lna_mismatch.rst`), `make cosim` (the calibration search on the transistor chain with the logic co-simulated in Icarus, in `doc/calibration.rst`), and `make output-noise CORNER=tt_1p20v_27c` (the output noise from 1 MHz to 1 GHz with each device's share, whose figures the design notes keep). `make datasheet` runs the datasheet's own curves (RF gain over frequency and the step against input power, at typical and ss_1p08v_70c_rlow), then draws its plots and writes its table of electrical characteristics from the run folders named in `DATASHEET_RUNS`, by default the whole run that `make signoff` leaves and stamps with its commit.

## Sign-off

`signoff` is the project's sign-off tool and must be installed on the machine. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. `.ci/run` sets up, runs the tests, draws the LNA and checks it with the PDK's LVS deck, and runs `signoff run` on every configuration in `signoff/`: `signoff/uwb_rx.toml` for the chain and `signoff/lna.toml` for the drawn LNA on its own.

The `lna_phase_margin` row prints 180 degrees because the LNA's differential loop gain never reaches unity; the `lna_loop` bench prints the peak loop gain and its frequency beside it. The design notes (`doc/design_notes.rst`) keep every design failure with its cause and fix, and `doc/design_review.rst` the review findings with the test or run that covers each.
