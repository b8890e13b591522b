# waist-band

waist-band is a non-coherent impulse-radio UWB receiver front end in the IHP SG13G2 PDK. It takes on-off-keyed Gaussian monocycles in the 3.1 to 5 GHz band at 10 Mb/s from a 100-ohm differential antenna port and turns each pulse into a positive step on a differential baseband output. It runs from a regulated 1.2 V rail and is built around a cross-coupled current-reuse feedback/common-gate hybrid LNA. Every block is a hand-written SPICE subcircuit under `cells/`, simulated in ngspice.

```
 INP/INN -> LNA (FB/CG inverters, CM loop) -> gain stage -> squarer + replica -> baseband amp + RC low-pass -> OUTP/OUTN
                                                              trim DAC (TRIM[4:0], TRIM_HALF) steers into SQ/REF
 IBIAS (50 uA) -> bias mirrors -> every block
```

## Results

Every figure below is from the schematic (no block is drawn yet), from `signoff run signoff/uwb_rx.toml`, worst over the corners tt_1p20v_27c, ss_1p08v_70c, ss_1p08v_0c and ff_1p32v_0c unless a corner is named. The run writes every figure to `build/signoff/uwb_rx/report.json`.

| Row | Limit | Status |
|---|---|---|
| s11, gain_5g, noise_figure | -7 dB, 10 dB, 6 dB | met on the schematic at every corner |
| power (tt_1p20v_27c) | 8 mW | met |
| offset_trimmed (30 samples a corner) | 8 mV | met |
| detector_step_typical, detector_step | 30 mV, 20 mV | met |
| cmfb_phase_margin, lna_phase_margin, startup | 45 deg, 45 deg, 1000 ns | met |
| model, calibration and flow rows | | pending, see `signoff/pending` |

## Use

You need `signoff`, ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. Set up, run the whole chain at typical (the main job), and run the tests:

```
make setup
make detector test
```

`make bench BENCH=lna_rf CORNER=ss_1p08v_70c` runs one bench at one corner. `make signoff` runs the whole sign-off.

## Sign-off

`signoff` is the project's sign-off tool and must be installed on the machine. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. `.ci/run` sets up, runs the tests and runs `signoff run` on every configuration in `signoff/`.
