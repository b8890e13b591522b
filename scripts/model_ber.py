#!/usr/bin/env python3
"""Bit-error sweeps of the receiver model over input power."""

import argparse
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402
from signoff_output import OutputError, log_figures, parse_sim_output, rst_table, source_commit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "model" / "ber_tb.sv"
MODEL = ROOT / "rtl" / "uwb_rx_model.sv"
# the files that the sweep depends on, for the stamp of its page
SOURCES = ("cells", "benches", "rtl", "scripts", "signoff")

# -30 dBm peak is 10 mV peak across the matched 100-ohm port, 20 mV of differential EMF
EMF_AT_MINUS_30_DBM = 20e-3
TARGET_BER = 1e-3
STEP_PS = 10
WINDOW_PS = 8000
PREAMBLE = 200
SEED_BASE = 1000


class SweepError(Exception):
    """A model run or a result of the sweep that cannot be used."""


def emf_peak(power_dbm):
    """Differential EMF peak of a monocycle of the given peak power at the port."""
    return EMF_AT_MINUS_30_DBM * 10 ** ((power_dbm + 30.0) / 20.0)


def crossing(points, target=TARGET_BER):
    """Power at which the bit-error ratio first falls through target, by log interpolation.

    points are (power_dbm, errors, bits) in rising power. None when the ratio never
    crosses target between two measured points that both have errors or bound it.
    """
    ordered = sorted(points)
    for (low_power, low_errors, low_bits), (high_power, high_errors, high_bits) in zip(ordered, ordered[1:]):
        low_ratio = low_errors / low_bits
        high_ratio = high_errors / high_bits
        if low_ratio >= target > high_ratio:
            if high_errors == 0:
                # no error above: the crossing lies at or below the higher power
                return high_power
            low_log = math.log10(low_ratio)
            high_log = math.log10(high_ratio)
            share = (low_log - math.log10(target)) / (low_log - high_log)
            return low_power + share * (high_power - low_power)
    return None


def sweep_powers(low, high, step):
    if step <= 0 or high < low:
        raise SweepError("power range must rise with a positive step")
    count = int(round((high - low) / step))
    return [round(low + index * step, 6) for index in range(count + 1)]


def bench_figures(log, corner):
    """Figures that the model bench printed as 'name = number' in its log."""
    try:
        text = log.read_text(encoding="utf-8")
    except OSError as error:
        raise SweepError(f"cannot read the model bench's log at {corner}: {error.strerror}") from None
    return log_figures(text)


def run_corner_bench(config, corner, folder):
    """Run the model bench at corner and copy its parameter file into folder."""
    print(f"ber: {corner}: running the model bench", flush=True)
    result = subprocess.run(["signoff", "sim", str(config), "model", "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    (folder / "model_bench.log").write_text(result.stdout + result.stderr, encoding="utf-8")
    if result.returncode != 0:
        print(f"ber: {corner}: signoff sim exited with {result.returncode}", flush=True)
    try:
        benches, _ = parse_sim_output(result.stdout)
    except OutputError as error:
        raise SweepError(f"model bench output at {corner}: {error}") from error
    if ("model", corner) not in benches:
        raise SweepError(f"model bench printed no line at {corner}")
    source = ROOT / "build" / "signoff" / f"{Path(config).stem}.sim.model" / "spec" / "model" / corner / "model_params.txt"
    if not source.is_file():
        raise SweepError(f"model bench left no parameter file at {source}")

    # read the figures from the bench's own log, since signoff's summary line
    # shortens a long list of figures
    figures = bench_figures(source.parent / "command.log", corner)
    shutil.copy(source, folder / "model_params.txt")
    for name in ("error_pct", "chain_step_mv", "model_step_mv", "bb_noise_mv_rms", "rf_noise_nv_rthz"):
        if name not in figures:
            raise SweepError(f"model bench printed no {name} at {corner}")
    return figures


def compile_bench(folder):
    print("ber: compiling the model and its bit-error bench in Verilator", flush=True)
    build = folder / "verilator"
    result = subprocess.run(["verilator", "--binary", "--timing", "-O3", "-Wno-fatal", "-Wno-lint",
                             "-Wno-style", "--Mdir", str(build), "-o", "ber_tb", "--top-module",
                             "ber_tb", str(BENCH), str(MODEL)],
                            capture_output=True, text=True, check=False)
    (folder / "verilator.log").write_text(result.stdout + result.stderr, encoding="utf-8")
    if result.returncode != 0:
        raise SweepError(f"Verilator failed, see {folder / 'verilator.log'}")
    return build / "ber_tb"


def run_bench(binary, parameters, arguments, names):
    result = subprocess.run([str(binary), f"+model_params={parameters}",
                             f"+model_step_ps={STEP_PS}", f"+window_ps={WINDOW_PS}", *arguments],
                            capture_output=True, text=True, check=False)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise SweepError(f"bit-error bench failed: {(result.stdout + result.stderr).strip()[-300:]}")
    try:
        return model_fit.read_figures(result.stdout, names)
    except model_fit.FitError as error:
        raise SweepError(f"bit-error bench output: {error}") from error


def sweep_corner(binary, parameters, powers, max_bits, max_errors):
    """Bit errors at each power, stopping two powers after the last error-free one."""
    rows = []
    clean = 0
    for index, power in enumerate(powers):
        if clean >= 2:
            rows.append({"power": power, "skipped": True})
            continue
        peak = emf_peak(power)
        level = run_bench(binary, parameters, [f"+emf_peak={peak:.6e}", "+find_peak"],
                          ["zero_level", "peak_level", "peak_delay_ps"])
        step_v = level["peak_level"] - level["zero_level"]
        if step_v <= 0:
            raise SweepError(f"no rise at {power} dBm")
        counts = run_bench(binary, parameters,
                           [f"+emf_peak={peak:.6e}", f"+delay_ps={int(level['peak_delay_ps'])}",
                            f"+step_v={step_v:.6e}", f"+preamble={PREAMBLE}",
                            f"+max_bits={max_bits}", f"+max_errors={max_errors}",
                            f"+model_noise_seed={SEED_BASE + index}"],
                           ["bits", "errors", "errors_one", "errors_zero", "threshold", "zero_level"])
        row = {"power": power, "skipped": False, "step_v": step_v, **counts}
        rows.append(row)
        print(f"ber: {power:+.1f} dBm, step {step_v * 1e3:.3f} mV, {int(counts['errors'])} errors"
              f" in {int(counts['bits'])} bits", flush=True)
        clean = clean + 1 if counts["errors"] == 0 else 0
    return rows


def ratio_text(row, max_bits):
    if row["skipped"]:
        return f"< {1.0 / max_bits:.0e} (not run)"
    if row["errors"] == 0:
        return f"< {1.0 / row['bits']:.0e}"
    return f"{row['errors'] / row['bits']:.3e}"


def write_page(path, corners, results, sensitivity, arguments, commit):
    lines = [
        "Bit-error ratio",
        "===============",
        "",
        f"This page is generated by ``make ber`` (scripts/model_ber.py) at commit {commit}."
        " Every figure on it comes from the real-number model, not from transistors.",
        "",
        "The model runs with its noise on, with parameters that a model bench run fitted at each"
        " corner (``signoff sim signoff/uwb_rx.toml model --corner NAME``). Each bit is a -30 dBm"
        " monocycle scaled to the listed peak power at the port, or no pulse, in PRBS7 order.",
        "",
        "The decision is taken once a bit, at the noise-free peak delay after the pulse centre."
        " The slicer is taken as calibrated on a preamble of 200 zero bits. Its threshold sits"
        " above the preamble's mean output by half of the noise-free detector step at that power,"
        " midway between the zero and one levels. The trim is at code 16 with TRIM_HALF low.",
        "",
        f"Each power runs until {arguments.max_errors} errors or {arguments.max_bits} bits, with"
        f" seed {SEED_BASE} plus the power's index. A power with no error is given as below one"
        " over its bit count. Once two successive powers give no error, higher powers are not run"
        " and are listed below the same floor. The model runs at a 10 ps step, and each bit is"
        " simulated over 8 ns, because the baseband impulse response has decayed to 0.03% of its"
        " peak by then and the rest of the 100 ns bit period adds nothing to the decision.",
        "",
        "Sensitivity",
        "-----------",
        "",
    ]
    rows = []
    for corner in corners:
        figures = results[corner]["bench"]
        value = sensitivity[corner]
        rows.append([corner, "not reached" if value is None else f"{value:.2f}",
                     f"{figures['chain_step_mv']:.2f}", f"{figures['model_step_mv']:.2f}",
                     f"{figures['bb_noise_mv_rms']:.3f}", f"{figures['rf_noise_nv_rthz']:.3f}"])
    lines += rst_table(["Corner", "Power at BER 1e-3, dBm", "Chain step, mV", "Model step, mV",
                        "Baseband noise, mV rms", "Port noise, nV/rtHz"], rows)
    lines += [
        "",
        "The steps are those of a single -30 dBm monocycle, and the noise figures those that the"
        " model bench took from .noise. ff_1p08v_70c_rhigh stands for the worst corner, because"
        " of the six corners of the chain's configuration it has the least detector step and the"
        " least ratio of step to baseband noise in the model bench. At -40 dBm the model's step falls"
        " short of the chain's by 7.6% at tt_1p20v_27c and 10.2% at ff_1p08v_70c_rhigh (design"
        " notes, section Model step against the chain below -30 dBm), so the powers above are"
        " pessimistic by about 0.3 to 0.5 dB.",
        "",
    ]
    lines += ["Curves", "------", ""]
    header = ["Power, dBm"]
    for corner in corners:
        header += [f"{corner} step, mV", f"{corner} errors", f"{corner} bits", f"{corner} BER"]
    table = []
    for index in range(len(results[corners[0]]["rows"])):
        row = [f"{results[corners[0]]['rows'][index]['power']:+.1f}"]
        for corner in corners:
            entry = results[corner]["rows"][index]
            if entry["skipped"]:
                row += ["", "", "", ratio_text(entry, arguments.max_bits)]
            else:
                row += [f"{entry['step_v'] * 1e3:.3f}", f"{int(entry['errors'])}",
                        f"{int(entry['bits'])}", ratio_text(entry, arguments.max_bits)]
        table.append(row)
    lines += rst_table(header, table)
    lines += ["", ".. image:: ber.png", ""]
    path.write_text("\n".join(lines), encoding="utf-8")


def write_plot(path, corners, results, arguments, commit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    figure, axes = plot.subplots(figsize=(6, 4), dpi=100)
    for corner in corners:
        measured = [row for row in results[corner]["rows"] if not row["skipped"] and row["errors"] > 0]
        axes.semilogy([row["power"] for row in measured],
                      [row["errors"] / row["bits"] for row in measured], marker="o", label=corner)
    axes.axhline(TARGET_BER, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(1.0 / arguments.max_bits, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("Peak power at the port, dBm")
    axes.set_ylabel("Bit-error ratio")
    axes.set_xlim(arguments.low, arguments.high)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    axes.set_title("Real-number model, generated by make ber", fontsize=9)
    figure.text(0.01, 0.01, f"scripts/model_ber.py at {commit}; floor {1.0 / arguments.max_bits:.0e}",
                fontsize=6)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "scripts/model_ber.py (make ber)"})
    plot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/uwb_rx.toml")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--low", type=float, default=-45.0)
    parser.add_argument("--high", type=float, default=-25.0)
    parser.add_argument("--step", type=float, default=1.0)
    parser.add_argument("--max-bits", type=int, default=100000)
    parser.add_argument("--max-errors", type=int, default=100)
    parser.add_argument("--output", required=True)
    parser.add_argument("--plot", required=True)
    arguments = parser.parse_args(argv)

    try:
        if arguments.max_bits <= 0 or arguments.max_errors <= 0:
            raise SweepError("bit and error counts must be positive")
        config = ROOT / arguments.config
        if not config.is_file():
            raise SweepError(f"configuration {config} not found")
        powers = sweep_powers(arguments.low, arguments.high, arguments.step)
        commit = source_commit(ROOT, SOURCES)
        if commit == "outside git":
            raise SweepError("no git commit to name the run by")
        folder = ROOT / "build" / "ber"
        folder.mkdir(parents=True, exist_ok=True)
        binary = compile_bench(folder)

        # sweep each corner on its own parameters
        results = {}
        sensitivity = {}
        for corner in arguments.corners:
            corner_folder = folder / corner
            corner_folder.mkdir(exist_ok=True)
            bench = run_corner_bench(arguments.config, corner, corner_folder)
            rows = sweep_corner(binary, corner_folder / "model_params.txt", powers,
                                arguments.max_bits, arguments.max_errors)
            results[corner] = {"bench": bench, "rows": rows}
            measured = [(row["power"], row["errors"], row["bits"]) for row in rows if not row["skipped"]]
            sensitivity[corner] = crossing(measured)
            text = "not reached" if sensitivity[corner] is None else f"{sensitivity[corner]:.2f} dBm"
            print(f"ber: {corner}: BER 1e-3 at {text}", flush=True)

        (folder / "results.json").write_text(json.dumps({"results": results, "sensitivity": sensitivity},
                                                        indent=1), encoding="utf-8")
        write_page(Path(arguments.output), arguments.corners, results, sensitivity, arguments, commit)
        write_plot(Path(arguments.plot), arguments.corners, results, arguments, commit)
    except (SweepError, OSError) as error:
        print(f"ber: {error}", file=sys.stderr)
        return 1
    print(f"ber: wrote {arguments.output} and {arguments.plot}")
    missing = [corner for corner in arguments.corners if sensitivity[corner] is None]
    if missing:
        print(f"ber: no 1e-3 crossing at {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
