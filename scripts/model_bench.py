#!/usr/bin/env python3
"""Model bench: fit the receiver model at one corner and compare its step with the chain's."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402
import monocycle  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
OFFSET_DECK = ROOT / "benches" / "offset.sp"
MODEL = ROOT / "rtl" / "uwb_rx_model.sv"
PULSE_BENCH = DECKS / "pulse_tb.sv"
WAKE_BENCH = DECKS / "wake_tb.sv"

# stimulus of the detector bench
EMF_PEAK = 20e-3
CENTRE_HZ = 4e9
PULSE_STEP = 2e-12
PULSE_SPAN = 240e-12

# wake run: a continuous pulse, then EN low for 80 ns before each of two windows
# The first window holds a pulse 10 ns after EN rises and the second none. EN stays
# high to the end of the run, 30 ns into the second window, so that a wake longer
# than the 20 ns window is still measured.
WAKE_PULSE = 20e-9
WAKE_EDGES = (40e-9, 120e-9, 140e-9, 220e-9)
WAKE_DELAY = 10e-9
WAKE_STOP = 250e-9
EN_EDGE = 0.1e-9

# fit bands
RF_LOW = 1e9
RF_HIGH = 8e9
BASEBAND_TOP = 3e8
LAW_VMAX = 0.3

# A singular matrix warning is left out, because ngspice recovers from it by gmin stepping.
FAILURE = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small|no such vector"
                     r"|could not find", re.IGNORECASE)
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class BenchError(Exception):
    """A simulation or a fit of the model bench that failed."""


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    paths = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(paths[name]).is_file():
            raise BenchError(f"{name} names no file: {paths[name]}")
    return paths


def write_spiceinit(folder):
    """Start-up file for the decks run here: one thread and the kit's compiled models."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (kit / name).is_file():
            raise BenchError(f"kit model {kit / name} not found (PDK_ROOT)")
        lines.append(f"osdi {kit / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n", encoding="ascii")


def write_deck(source, target, header, netlist):
    """Copy a deck with the header and netlist included after its title line."""
    text = source.read_text(encoding="ascii").splitlines()
    if not text:
        raise BenchError(f"{source} is empty")
    body = [line.replace("$ROOT", str(ROOT)) for line in text[1:]]
    lines = [text[0], f".include {header}", f".include {netlist}"] + body
    target.write_text("\n".join(lines) + "\n", encoding="ascii")


def run_deck(folder, name):
    """Run one deck in folder and return its log."""
    log_path = folder / f"{name}.log"
    with open(log_path, "w", encoding="ascii", errors="replace") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    text = log_path.read_text(encoding="ascii", errors="replace")
    check_log(name, text, result.returncode)
    return text


def check_log(name, text, returncode):
    """Raise on a deck that exited badly or whose log shows an ngspice failure."""
    if returncode != 0:
        raise BenchError(f"{name} deck exited with {returncode}")
    if not text.strip():
        raise BenchError(f"{name} deck wrote no log")
    for line in text.splitlines():
        if FAILURE.search(line):
            raise BenchError(f"{name} deck failed: {line.strip()}")


def complex_column(table, real, imag):
    return table[real] + 1j * table[imag]


def fit_rf(folder):
    """Divider, band-pass, pole and port noise from the RF deck."""
    ac = model_fit.read_columns(folder / "rf_ac.txt",
                                ["frequency", "port_re", "port_im", "gate_re", "gate_im"])
    noise = model_fit.read_columns(folder / "rf_noise.txt", ["frequency", "gate_noise"])
    frequency = ac["frequency"]
    if noise["frequency"].size != frequency.size or np.any(noise["frequency"] != frequency):
        raise BenchError("RF noise and transfer grids differ")
    port = complex_column(ac, "port_re", "port_im")
    gate = complex_column(ac, "gate_re", "gate_im")
    tau = 1.0 / (2.0 * math.pi * CENTRE_HZ)
    weight = np.abs(model_fit.monocycle_spectrum(frequency, tau)) ** 2

    # divider as the spectrum-weighted port share of the EMF
    divider = float(np.sum(weight * np.abs(port)) / np.sum(weight))

    # band-pass to the port-to-gate transfer, held to the energy of the EMF-to-gate transfer
    band = model_fit.fit_bandpass(frequency, gate / divider, weight)
    density = model_fit.port_noise_density(frequency, noise["gate_noise"], gate / port,
                                           RF_LOW, RF_HIGH)
    return {"divider": divider, "band": band, "density": density}


def fit_baseband(folder):
    table = model_fit.read_columns(folder / "baseband_ac.txt",
                                   ["frequency", "load_re", "load_im", "out_re", "out_im"])
    load = complex_column(table, "load_re", "load_im")
    out = complex_column(table, "out_re", "out_im")
    poles = model_fit.fit_two_poles(table["frequency"], out, BASEBAND_TOP)
    gain = float(np.real(out[0] / load[0]))
    if gain <= 0:
        raise BenchError(f"baseband DC gain is not positive ({gain:.4g})")
    return {"poles": poles, "gain": gain}


def fit_law(folder, baseband_gain):
    table = model_fit.read_columns(folder / "law_dc.txt", ["v-sweep", "load_v"])
    law = model_fit.fit_law(table["v-sweep"], table["load_v"], LAW_VMAX)
    if law["k2"] <= 0:
        raise BenchError(f"detection law has k2 {law['k2']:.4g}, a pulse would lower the output")
    for name in ("k2", "k4", "k6", "k8"):
        law[name] *= baseband_gain
    return law


def pulse_points(centres, tau):
    """(time, value) pairs of unit-peak monocycles at centres, zero between them."""
    count = int(round(PULSE_SPAN / PULSE_STEP))
    points = [(0.0, 0.0)]
    for centre in centres:
        for index in range(-count, count + 1):
            offset = index * PULSE_STEP
            value = 0.0 if abs(index) == count else monocycle.monocycle(offset, tau)
            points.append((centre + offset, value))
    return points


def enable_points():
    """(time, level) pairs of EN in units of the rail, with 100 ps edges."""
    points = [(0.0, 1.0)]
    level = 1.0
    for edge in WAKE_EDGES:
        points += [(edge, level), (edge + EN_EDGE, 1.0 - level)]
        level = 1.0 - level
    return points


def write_wake_stimulus(folder):
    """Pulses and EN of the wake run, for the chain's deck and for the model."""
    tau = 1.0 / (2.0 * math.pi * CENTRE_HZ)
    pulses = pulse_points([WAKE_PULSE, WAKE_EDGES[1] + WAKE_DELAY], tau)
    enable = enable_points()
    lines = ["* Generated by scripts/model_bench.py: the wake run's pulses and EN",
             f".csparam wake_stop = {WAKE_STOP:.6e}"]
    lines += monocycle.pwl_lines("Vburst", "burst", pulses)
    lines += ["VEN en_drive 0 PWL("] + [f"+ {time:.6e} {{{level:g} * vdd}}" for time, level in enable] + ["+ )"]
    (folder / "wake.inc").write_text("\n".join(lines) + "\n", encoding="ascii")
    (folder / "wake_pulse.txt").write_text("".join(f"{time:.6e} {value:.6e}\n" for time, value in pulses),
                                           encoding="ascii")
    changes = [(0.0, 1.0)] + [(edge + EN_EDGE / 2, index % 2) for index, edge in enumerate(WAKE_EDGES)]
    (folder / "wake_enable.txt").write_text("".join(f"{time:.6e} {level:g}\n" for time, level in changes),
                                            encoding="ascii")


def wake_of(path):
    """Wake figures of a run's waveform with columns time, en and vout."""
    table = model_fit.read_columns(path, ["time", "en", "vout"])
    return model_fit.wake_figures(table["time"], table["en"], table["vout"], WAKE_PULSE,
                                  WAKE_EDGES[1] + WAKE_DELAY)


def compile_model(folder, bench, name):
    binary = folder / f"{name}.vvp"
    compile_log = folder / f"{name}_compile.log"
    with open(compile_log, "w", encoding="ascii") as log:
        result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench), str(MODEL)],
                                stdout=log, stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        raise BenchError(f"model did not compile, see {compile_log}")
    return binary


def run_model_wake(folder, parameters):
    """Run the model through the wake run and return its wake figures."""
    binary = compile_model(folder, WAKE_BENCH, "wake_tb")
    wave = folder / "model_wake.txt"
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={parameters}",
                             f"+stimulus={folder / 'wake_pulse.txt'}", f"+enable={folder / 'wake_enable.txt'}",
                             f"+emf_peak={EMF_PEAK}", f"+stop_ps={WAKE_STOP * 1e12:.0f}", f"+wave={wave}"],
                            capture_output=True, text=True, check=False)
    (folder / "model_wake.log").write_text(result.stdout + result.stderr, encoding="ascii")
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"model wake run failed, see {folder / 'model_wake.log'}")
    return wake_of(wave)


def run_model(folder, parameters):
    """Compile and run the model on the single monocycle and return its step in V."""
    stimulus = folder / "pulse.txt"
    tau = 1.0 / (2.0 * math.pi * CENTRE_HZ)
    points = monocycle.burst_points("1", tau, PULSE_STEP, PULSE_SPAN)
    stimulus.write_text("".join(f"{time:.6e} {value:.6e}\n" for time, value in points),
                        encoding="ascii")
    binary = compile_model(folder, PULSE_BENCH, "pulse_tb")
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={parameters}",
                             f"+stimulus={stimulus}", f"+emf_peak={EMF_PEAK}"],
                            capture_output=True, text=True, check=False)
    (folder / "model_run.log").write_text(result.stdout + result.stderr, encoding="ascii")
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"model run failed, see {folder / 'model_run.log'}")
    figures = model_fit.read_figures(result.stdout, ["model_baseline", "model_high", "model_low"])
    return model_fit.signed_step(figures["model_baseline"], figures["model_high"],
                                 figures["model_low"])


def main():
    try:
        paths = environment()
        folder = Path(paths["SIGNOFF_DIR"])
        corner = paths["SIGNOFF_CORNER"]
        write_spiceinit(folder)

        # write every deck
        sources = {"rf": DECKS / "rf.sp", "law": DECKS / "law.sp",
                   "baseband": DECKS / "baseband.sp", "offset": OFFSET_DECK,
                   "chain": DECKS / "chain.sp", "wake": DECKS / "wake.sp"}
        for name, source in sources.items():
            write_deck(source, folder / f"{name}.sp", paths["SIGNOFF_HEADER"],
                       paths["SIGNOFF_NETLIST"])
        if monocycle.main(["--bits", "1", "--output", str(folder / "pulse.inc")]) != 0:
            raise BenchError("monocycle stimulus not written")
        write_wake_stimulus(folder)

        # run the block decks and the chain
        logs = {}
        for name in sources:
            print(f"model: {corner}: running the {name} deck", flush=True)
            before = os.times()
            logs[name] = run_deck(folder, name)
            after = os.times()
            seconds = after.children_user + after.children_system - before.children_user - before.children_system
            print(f"model: {corner}: {name} deck took {seconds:.1f} s of CPU", flush=True)

        # fit the blocks
        rf = fit_rf(folder)
        baseband = fit_baseband(folder)
        law = fit_law(folder, baseband["gain"])
        offset = model_fit.read_figures(logs["offset"], ["untrimmed_mv", "lsb_mv", "half_step_ratio"])
        noise = model_fit.read_figures(logs["rf"], ["bb_noise_v_rms"])
        chain = model_fit.read_figures(logs["chain"], ["chain_baseline", "chain_high", "chain_low",
                                                       "chain_port_peak"])
        wake = wake_of(folder / "wake_tran.txt")
        band = rf["band"]
        poles = baseband["poles"]
        values = {
            "divider": rf["divider"],
            "rf_gain": band["gain"],
            "rf_center_hz": band["centre"],
            "rf_q": band["quality"],
            "rf_pole_hz": band["pole"],
            "law_k2": law["k2"],
            "law_k4": law["k4"],
            "law_k6": law["k6"],
            "law_k8": law["k8"],
            "law_vmax": law["vmax"],
            "bb_pole1_hz": poles["pole1"],
            "bb_pole2_hz": poles["pole2"],
            "offset_v": offset["untrimmed_mv"] * 1e-3,
            "lsb_v": offset["lsb_mv"] * 1e-3,
            "half_step_ratio": offset["half_step_ratio"],
            "rf_noise_v_rthz": rf["density"],
            "bb_noise_v_rms": noise["bb_noise_v_rms"],
            "standby_offset_v": wake["standby_offset_v"],
            "wake_kick_v": wake["kick_v"],
            "wake_tau_s": wake["tau_s"],
            "wake_step_ratio": wake["pulse_ratio"],
            "wake_window_s": wake["window_s"],
        }
        parameters = folder / "model_params.txt"
        model_fit.write_parameters(parameters, values)
        print(f"model: {corner}: parameters written to {parameters}", flush=True)

        # compare the steps
        chain_step = model_fit.signed_step(chain["chain_baseline"], chain["chain_high"],
                                           chain["chain_low"])
        if chain_step <= 0:
            raise BenchError(f"chain step is {chain_step * 1e3:.3f} mV, no rise to compare")
        model_step = run_model(folder, parameters)
        error_pct = abs(model_step - chain_step) / chain_step * 100.0
        print(f"model: {corner}: running the model through the wake run", flush=True)
        model_wake = run_model_wake(folder, parameters)
    except (BenchError, model_fit.FitError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # report
    figures = [
        ("error_pct", error_pct),
        ("chain_step_mv", chain_step * 1e3),
        ("model_step_mv", model_step * 1e3),
        ("chain_port_peak_mv", chain["chain_port_peak"] * 1e3),
        ("divider", values["divider"]),
        ("rf_gain", values["rf_gain"]),
        ("rf_center_ghz", values["rf_center_hz"] * 1e-9),
        ("rf_q", values["rf_q"]),
        ("rf_pole_ghz", values["rf_pole_hz"] * 1e-9),
        ("rf_fit_rms_log_error", band["rms_log_error"]),
        ("law_k2", values["law_k2"]),
        ("law_k4", values["law_k4"]),
        ("law_k6", values["law_k6"]),
        ("law_k8", values["law_k8"]),
        ("law_fit_error", law["max_error"]),
        ("bb_gain", baseband["gain"]),
        ("bb_pole1_mhz", values["bb_pole1_hz"] * 1e-6),
        ("bb_pole2_mhz", values["bb_pole2_hz"] * 1e-6),
        ("bb_fit_error", poles["max_error"]),
        ("offset_mv", values["offset_v"] * 1e3),
        ("lsb_mv", values["lsb_v"] * 1e3),
        ("half_step_ratio", values["half_step_ratio"]),
        ("rf_noise_nv_rthz", values["rf_noise_v_rthz"] * 1e9),
        ("bb_noise_mv_rms", values["bb_noise_v_rms"] * 1e3),
        ("chain_wake_ns", wake["wake_s"] * 1e9),
        ("chain_wake_step_mv", wake["wake_step_v"] * 1e3),
        ("chain_wake_step_ratio", wake["wake_step_ratio"]),
        ("chain_standby_offset_mv", wake["standby_offset_v"] * 1e3),
        ("chain_wake_kick_mv", wake["kick_v"] * 1e3),
        ("wake_pulse_ratio", wake["pulse_ratio"]),
        ("wake_tau_ns", wake["tau_s"] * 1e9),
        ("model_wake_ns", model_wake["wake_s"] * 1e9),
        ("model_wake_step_ratio", model_wake["wake_step_ratio"]),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
