#!/usr/bin/env python3
"""Calibration search on the transistor chain, with the logic co-simulated."""

import argparse
import datetime
import json
import subprocess
import sys
from pathlib import Path

from signoff_output import OutputError, log_figures, measured_rows, rst_table, source_commit

VVP = "build/cosim/offset_cal_cosim.vvp"
SOURCES = ["rtl/offset_cal.sv", "tb/offset_cal_cosim.sv"]
CORNER = "tt_1p20v_27c"
SETTLE_CORNERS = ["ss_1p08v_70c", "ss_1p08v_0c"]
SAMPLES = 4
SEARCH_FIGURES = ["code", "residual_mv", "bound_mv", "margin_mv", "lsb_mv", "half_step_ratio",
                  "untrimmed_mv", "search_ns", "miss"]

PAGE = """\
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
"""


class CosimError(Exception):
    """A co-simulation run is missing, incomplete or not understood."""


def read_run(folder, names):
    """Figures of one run's log, every name required."""
    log = Path(folder) / "run.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise CosimError(f"cannot read {log}: {error.strerror}") from None
    figures = log_figures(text)
    missing = [name for name in names if name not in figures]
    if missing:
        raise CosimError(f"{log} has no figure {', '.join(missing)}")
    return {name: figures[name] for name in names}


def search_runs(runs, corner, samples):
    """Search figures of the nominal run and of each mismatch sample, in that order."""
    results = [("nominal", read_run(Path(runs["nominal"]) / corner, SEARCH_FIGURES))]
    for sample in range(1, samples + 1):
        folder = Path(runs["mismatch"]) / f"{corner}_sample_{sample}"
        if not folder.is_dir():
            raise CosimError(f"no run folder {folder}")
        results.append((f"sample {sample}", read_run(folder, SEARCH_FIGURES)))
    return results


def settle_runs(runs, corners):
    return [(corner, read_run(Path(runs) / corner, ["settle_ns", "lsb_mv", "half_step_ratio"])) for corner in corners]


def misses(results):
    """Runs whose residual lies beyond the bound, or that the deck itself marked missed."""
    return [name for name, figures in results if figures["miss"] != 0 or figures["margin_mv"] < 0]


def page_lines(search, settle, rows, run_note):
    lines = PAGE.splitlines() + [""]
    lines += ["Results", "-------", ""]
    lines += [f"Run of {run_note['date']}, commit {run_note['commit']} (``make cosim``), extracted LNA and "
              "schematic blocks.", ""]
    missed = misses(search)
    if missed:
        lines += [f"The search missed the bound in {len(missed)} of {len(search)} runs ({', '.join(missed)}).", ""]
    else:
        lines += [f"The search landed within the bound in every one of {len(search)} runs.", ""]
    table = []
    for name, figures in search:
        table.append([name, f"{figures['untrimmed_mv']:.2f}", f"{figures['code']:.0f}",
                      f"{figures['residual_mv']:.3f}", f"{figures['bound_mv']:.3f}", f"{figures['lsb_mv']:.3f}",
                      f"{figures['half_step_ratio']:.3f}", f"{figures['search_ns']:.0f}",
                      "miss" if name in missed else "pass"])
    lines += rst_table(["Run at " + CORNER, "Untrimmed (mV)", "Code", "Residual (mV)", "Bound (mV)", "LSB (mV)",
                        "Half step (LSB)", "Search (ns)", "Verdict"], table)
    lines += ["Settling of OUTP-OUTN into 0.1 mV after a trim step (trim_settle bench, the worst of a step",
              "from code 15 to 16, 16 to 0, 0 to 31 and the release of TRIM_HALF at code 31), nominal:", ""]
    lines += rst_table(["Corner", "Settling (ns)", "LSB (mV)", "Half step (LSB)"],
                       [[corner, f"{figures['settle_ns']:.2f}", f"{figures['lsb_mv']:.3f}",
                         f"{figures['half_step_ratio']:.3f}"] for corner, figures in settle])
    if rows:
        lines += ["signoff's verdicts on the rows of the co-simulation configuration follow. signoff calls a",
                  "run on the schematic when any block in it is a schematic.", ""]
        lines += rst_table(["Row", "Verdict", "Figure"], [list(row) for row in rows])
    return lines


def run_bench(signoff, config, bench, corners, out, jobs=2):
    """One bench through signoff sim, which runs the nominal draw and the samples that its rows ask for."""
    command = [signoff, "sim", config, bench, "--corner", ",".join(corners), "--out", out, "-j", str(jobs)]
    return measured_rows(command, "calibration_cosim", CosimError)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="benches/calibration_cosim.toml")
    parser.add_argument("--output", default="doc/calibration.rst")
    parser.add_argument("--out", default="build/cosim", help="folder for the compiled logic and signoff's runs")
    parser.add_argument("--signoff", default="signoff", help="signoff command")
    parser.add_argument("--runs", action="store_true", help="read the runs already in --out instead of running signoff")
    args = parser.parse_args(argv)
    out = Path(args.out)

    try:
        rows = []
        if not args.runs:
            # compile the logic for d_cosim
            out.mkdir(parents=True, exist_ok=True)
            for source in SOURCES:
                if not Path(source).is_file():
                    raise CosimError(f"missing file {source}")
            print(f"calibration_cosim: compiling {VVP}", flush=True)
            compiled = subprocess.run(["iverilog", "-g2012", "-o", VVP] + SOURCES, capture_output=True, text=True)
            if compiled.returncode != 0:
                raise CosimError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

            # settling at the slow corners, then the search nominal and under mismatch
            rows += run_bench(args.signoff, args.config, "trim_settle", SETTLE_CORNERS, str(out / "settle"))
            rows += run_bench(args.signoff, args.config, "calibration_cosim", [CORNER], str(out / "search"))
            (out / "rows.json").write_text(json.dumps(rows))
        else:
            try:
                rows = [tuple(row) for row in json.loads((out / "rows.json").read_text())]
            except (OSError, json.JSONDecodeError) as error:
                raise CosimError(f"cannot read the row verdicts of the earlier run: {error}") from None
        settle = settle_runs(out / "settle" / "spec" / "trim_settle", SETTLE_CORNERS)
        folder = out / "search" / "spec" / "calibration_cosim"
        search = search_runs({"nominal": folder, "mismatch": folder}, CORNER, SAMPLES)
    except (CosimError, OutputError) as error:
        print(f"calibration_cosim: {error}", file=sys.stderr)
        return 1

    # date the page by the nominal run's log
    stamp = (out / "search" / "spec" / "calibration_cosim" / CORNER / "run.log").stat().st_mtime
    run_note = {
        "date": datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "commit": source_commit(Path.cwd(), ("cells", "benches", "rtl", "tb")),
    }
    Path(args.output).write_text("\n".join(page_lines(search, settle, rows, run_note)).rstrip() + "\n")
    missed = misses(search)
    for name, figures in search:
        print(f"calibration_cosim {name}: code {figures['code']:.0f}, residual {figures['residual_mv']:.3f} mV, "
              f"bound {figures['bound_mv']:.3f} mV")
    print(f"calibration_cosim: {len(missed)} of {len(search)} runs missed the bound; wrote {args.output}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
