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

Every figure below comes from `make signoff` (`signoff run signoff/uwb_rx.toml`) at commit cc5b9a6, which ended SIGNOFF OPEN with 29 of 30 spec items met and all four of its planted faults caught. The one open row, supply_rejection, stands in `signoff/pending` with its best figure. In the chain the LNA is its extracted layout, with the core pMOS well junctions that the extraction leaves out added from the PDK's diode model, and the other blocks are schematics with estimated wire and MIM plate loads. Each figure is the worst over the five locked corners (tt_1p20v_27c, ss_1p08v_70c, ss_1p08v_70c_rlow, ss_1p08v_0c, ff_1p32v_0c) and the project's own corner ff_1p08v_70c_rhigh, unless the row says otherwise. Offset rows are over 30 mismatch samples a corner. `signoff run signoff/lna.toml` on the drawn LNA ends SIGNOFF PASS, and `make lvs` matches it with the PDK's KLayout deck.

| Row | Worst | Corner | Limit | Margin | From |
|---|---|---|---|---|---|
| s11 | -7.89 dB | ff_1p08v_70c_rhigh | at most -7 dB | 0.89 dB | extracted LNA |
| s11_margin (own) | -7.89 dB | ff_1p08v_70c_rhigh | at most -7.5 dB | 0.39 dB | extracted LNA |
| s11_reference (own), IBIAS 45 and 55 uA | -7.89 dB | ff_1p08v_70c_rhigh | at most -7.5 dB | 0.39 dB | extracted LNA |
| gain_5g | 16.01 dB | ss_1p08v_0c | at least 10 dB | 6.01 dB | extracted LNA |
| noise_figure | 5.25 dB | ss_1p08v_70c | at most 6 dB | 0.75 dB | extracted LNA |
| noise_figure_margin (own) | 5.25 dB | ss_1p08v_70c | at most 5.5 dB | 0.25 dB | extracted LNA |
| noise_figure_4g (stretch) | 5.07 dB | ss_1p08v_70c_rlow | at most 5 dB | missed, gates nothing | extracted LNA |
| power | 5.43 mW | tt_1p20v_27c | at most 8 mW | 2.57 mW | extracted LNA |
| offset_trimmed | 4.42 mV | ss_1p08v_70c_rlow | within 8 mV | 3.58 mV | extracted LNA |
| offset_untrimmed (reported) | -30.0 to 26.2 mV, mean minus and plus 3 sigma | over the corners | none | | extracted LNA |
| detector_step_typical | 55.6 mV | tt_1p20v_27c | at least 30 mV | 25.6 mV | extracted LNA |
| detector_step | 29.73 mV | ss_1p08v_70c_rlow | at least 20 mV | 9.73 mV | extracted LNA |
| detector_step_margin (own) | 29.73 mV | ss_1p08v_70c_rlow | at least 24 mV | 5.73 mV | extracted LNA |
| detector_step_mismatch (own), 10 samples | 28.62 to 32.93 mV | ss_1p08v_70c_rlow | each at least 20 mV | 8.62 mV | extracted LNA |
| detector_step_reference (own), IBIAS 45 and 55 uA | 29.73 mV | ss_1p08v_70c_rlow | at least 24 mV | 5.73 mV | extracted LNA |
| supply_rejection (own) | 0.76 to 1.17 mV per mV | ff_1p32v_0c | at most 0.1 | missed, in `signoff/pending` | extracted LNA |
| supply_ripple (own) | 0.32 mV per mV | ff_1p08v_70c_rhigh | at most 0.5 | 0.18 | extracted LNA |
| cmfb_phase_margin | 66.4 deg | ff_1p32v_0c | at least 45 deg | 21.4 deg | extracted LNA |
| lna_phase_margin | 180 deg, no unity crossing | every corner | at least 45 deg | no crossing | extracted LNA |
| startup | 544 ns | ss_1p08v_0c | at most 1000 ns | 456 ns | extracted LNA |
| model_agreement | 4.96% | ss_1p08v_70c_rlow | at most 15% | 10.04% | model against the chain |
| calibration_bench | 0 failed of 112 cases | | none failed | | logic around the model |
| calibration_reset | 0 unknown outputs | | none | | logic in Icarus |
| flow_setup_slow, flow_setup_fast | 78.27 ns, 79.13 ns | slow, fast Liberty | at least 0 | | routed logic, 5% derate |
| flow_hold_slow, flow_hold_fast | 0.779 ns, 0.179 ns | slow, fast Liberty | at least 0 | | routed logic, 5% derate |
| flow_violations | 0 | | none | | routed logic |
| trim_lsb (own) | 4.87 to 5.03 mV | over the corners | 3 to 6 mV | 0.97 mV | extracted LNA |
| trim_half_step (own) | -0.521 to -0.483 | ss_1p08v_0c, over the corners | -0.6 to -0.4 | 0.079 | extracted LNA |
| best_code (own) | 10.8 to 21.9 | ff_1p32v_0c | 6 to 26 | 4.1 codes | extracted LNA |
| port_peak (own) | 9.00 to 10.15 mV | ff_1p32v_0c | 7 to 13 mV | 2.00 mV | extracted LNA |

The reference current may lie anywhere from 45 to 55 uA. The LNA is fed from a constant-gm generator against rppd, and the gain stage, squarer and baseband amplifier from the PTAT core, so over that range S11 and the step move by under 0.01 dB and 0.01 mV. A 20 mV, 10 MHz ripple on VDD moves OUTP-OUTN by 0.15 to 0.32 mV per mV, but a 30 mV supply step with a 1 ns edge still moves it by 0.76 to 1.17 mV per mV against the own row's 0.1, because the replica's gates follow the squarer gates through a resistive midpoint that lags them by about 1 ns (design notes, Supply steps read through the squarer gates' common mode). That row stays open after five recorded attempts.

The model meets its row at -30 dBm, but it reads 8 to 10% low at -40 dBm (design notes, Real-number model), so the bit-error powers in `doc/ber.rst` are pessimistic by about 0.3 to 0.5 dB. A bit-error ratio of 1e-3 needs -37.5 dBm at typical and -35.5 dBm at ss_1p08v_70c_rlow, the corner of the least step (`make ber` started at commit cc5b9a6 before the supply rows of commit e01c241 were committed, model). The calibration search co-simulated with the transistor chain (`make cosim` at commit 0e89fad, extracted LNA and schematic blocks, page `doc/calibration.rst`) landed within its residual bound at typical and at four mismatch samples. It was not run again on this design.

The crossings of the ranges (`make crossings` at commit b4c7cb7, outside CI, page `doc/crossings.rst`) were run on an earlier design and were not run again on this one. The LNA's own mismatch run (`make lna-mismatch` at commit 6e757d7, outside CI, LNA schematic, page `doc/lna_mismatch.rst`) keeps every device saturated, with a least drain-source margin of 17.8 mV, and holds its differential output offset to a sigma of 9.66 mV at ff_1p32v_0c, under the 11.1 mV that 50 mV at 4.5 sigma allows. `signoff/pending` holds the duty-cycled power-down between pulses, which is not built, and the own row supply_rejection.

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
