#!/usr/bin/env python3
"""Datasheet plots and electrical characteristics."""

import argparse
import copy
import csv
import datetime
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

from signoff_output import OutputError, log_figures, number, rst_table
from signoff_output import read_columns as read_wrdata
from signoff_output import read_toml as read_config_file

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/uwb_rx.toml"
TYPICAL = "tt_1p20v_27c"
WORST = "ss_1p08v_70c_rlow"
STAMP = "run.commit"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>[1-9][0-9]*)$")
SAMPLES_TEXT = re.compile(r"\b(?P<statistic>\w+) of (?P<count>[0-9]+) samples\b")
BEGIN_MARK = ".. begin generated characteristics"
END_MARK = ".. end generated characteristics"
TOOL = "scripts/datasheet.py"


class DatasheetError(Exception):
    """An input of the datasheet is missing, incomplete or not understood."""


class Characteristic:
    """One line of the electrical characteristics and the sign-off row it is read from.

    kind is "value" (one figure a corner), "spread" (a 3sigma row, mean minus and
    plus three sigma a corner) or "magnitude" (a 3sigma row given as |mean| plus
    three sigma). typical_only rows are set at typical alone by the specification.
    A characteristic given by figure (BENCH.NAME) takes the configuration's row on that
    figure, and where there is none, the figure from each corner's log of the bench.
    """

    def __init__(self, parameter, conditions, row, digits, kind="value", typical_only=False, origin=None,
                 figure=None, unit=""):
        self.parameter = parameter
        self.origin = origin
        self.conditions = conditions
        self.row = row
        self.digits = digits
        self.kind = kind
        self.typical_only = typical_only
        self.figure = figure
        self.unit = unit


CHARACTERISTICS = [
    Characteristic("Input match, differential S11", "3.1 to 5 GHz, worst point, 100 ohm", "s11", 2),
    Characteristic("Noise figure", "3.1 to 5 GHz, worst point, source at 290 K", "noise_figure", 2),
    Characteristic("Noise figure at 4 GHz (stretch)", "4 GHz", "noise_figure_4g", 2),
    Characteristic("RF gain, port to squarer input", "5 GHz", "gain_5g", 2),
    Characteristic("Detector step", "1011 burst, -30 dBm peak, smallest of three pulses", "detector_step", 1),
    Characteristic("Port peak voltage", "first monocycle, -30 dBm", "port_peak", 2),
    Characteristic("Supply power", "idle, 1.2 V, 27 C", "power", 2, typical_only=True),
    Characteristic("Output offset before trim", "code 16, mean and 3 sigma", "offset_untrimmed", 1, "spread"),
    Characteristic("Output offset after trim", "best code, abs(mean) plus 3 sigma", "offset_trimmed", 1,
                   "magnitude"),
    Characteristic("Best trim code", "mean and 3 sigma", "best_code", 1, "spread"),
    Characteristic("Trim LSB", "output step per code", "trim_lsb", 2),
    Characteristic("TRIM_HALF step", "at the best code, share of the LSB", "trim_half_step", 3),
    Characteristic("Common-mode loop phase margin", "port terminated, floating or shorted", "cmfb_phase_margin", 1),
    Characteristic("LNA loop phase margin", "180 means no unity crossing", "lna_phase_margin", 1),
    Characteristic("Supply rejection, output move per VDD move", "30 mV step with a 1 ns edge, or 20 mV at 10 MHz",
                   "supply_rejection", 2),
    Characteristic("Supply ripple rejection, output move per VDD move", "20 mV at 10 MHz", "supply_ripple", 2),
    Characteristic("Start-up settling", "after a 1 us supply ramp, IBIAS on time or 1 us late", "startup", 0),
    Characteristic("Model step against the chain", "one -30 dBm monocycle, absolute difference", "model_agreement", 2,
                   origin="real-number model fitted at each corner, against the chain with the extracted LNA"),
    Characteristic("Wake-up time", "from EN rising until OUTP-OUTN stays within 1 mV of its continuous baseline",
                   None, 2, figure="wake.wake_ns", unit="ns"),
    Characteristic("Detector step after wake-up", "-30 dBm pulse 10 ns after EN rises", None, 1,
                   figure="wake.wake_step_mv", unit="mV"),
    Characteristic("Step after wake-up against continuous", "same pulse with EN held high", None, 3,
                   figure="wake.wake_step_ratio"),
    Characteristic("Standby power", "EN low, settled", None, 3, typical_only=True, figure="wake.standby_mw",
                   unit="mW"),
    Characteristic("Average power, duty-cycled", "EN high 20 ns of each 100 ns bit", None, 3, typical_only=True,
                   figure="wake.duty_power_mw", unit="mW"),
]

MISMATCH_ROWS = {"offset_untrimmed", "offset_trimmed", "best_code"}


def characteristic_of(name):
    """The characteristic of a row, or of a figure (BENCH.NAME)."""
    return next(item for item in CHARACTERISTICS if name in (item.row, item.figure))


def row_on_figure(rows, figure):
    """Name of the configuration's row on figure at the corners alone, or None."""
    for name, row in rows.items():
        if row["figure"] == figure and "samples" not in row and "at" not in row:
            return name
    return None


def resolved(characteristic, rows):
    """The characteristic with the row that judges its figure, if the configuration has one."""
    if characteristic.figure is None:
        return characteristic
    name = row_on_figure(rows, characteristic.figure)
    if name is None:
        return characteristic
    found = copy.copy(characteristic)
    found.row = name
    return found


# configuration

def read_toml(path):
    return read_config_file(path, DatasheetError)


def read_config(path, root=ROOT):
    """Corners in order and rows by name of a configuration with its includes."""
    corners = []
    rows = {}
    pending = [Path(path)]
    seen = set()
    while pending:
        current = pending.pop(0)
        if current in seen:
            continue
        seen.add(current)
        data = read_toml(current if current.is_absolute() else root / current)
        included = data.get("include", [])
        if isinstance(included, str):
            included = [included]
        pending.extend(Path(item) for item in included)
        for corner in data.get("corner", []):
            if "name" not in corner:
                raise DatasheetError(f"{current}: a corner has no name")
            corners.append(corner)
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise DatasheetError(f"{current}: a row has no name or figure")
            rows[row["name"]] = row
    if not corners:
        raise DatasheetError(f"{path} and its includes hold no corner")
    return corners, rows


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "none, reported"
    if row.get("stretch") and (low is not None or high is not None):
        text += " (stretch)"
    return text


# run folders

def git_state(root=ROOT):
    """Commit of the worktree and whether its design files have uncommitted changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True,
                                check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "layout", "signoff"],
                                 cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise DatasheetError("cannot read the commit from git") from None
    return commit, "modified" if changes else "clean"


def write_stamp(folder, commit, tree, command, exit_code):
    folder = Path(folder)
    if not (folder / "spec").is_dir():
        raise DatasheetError(f"{folder} holds no spec folder, so it is no signoff run")
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [f"commit {commit}", f"tree {tree}", f"command {command}", f"exit {exit_code}", f"date {date}"]
    (folder / STAMP).write_text("\n".join(lines) + "\n")
    print(f"datasheet: stamped {folder} with commit {commit[:7]}, tree {tree}")


def read_stamp(folder):
    """The commit, tree state, command, exit code and date recorded beside a run."""
    path = Path(folder) / STAMP
    try:
        text = path.read_text()
    except OSError:
        raise DatasheetError(f"{path} is missing: record the run with '{TOOL} record' or "
                             f"'{TOOL} stamp'") from None
    stamp = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        key, _, value = line.partition(" ")
        if key not in ("commit", "tree", "command", "exit", "date") or not value.strip():
            raise DatasheetError(f"{path}: line '{line}' is not understood")
        stamp[key] = value.strip()
    missing = [key for key in ("commit", "tree", "command", "exit", "date") if key not in stamp]
    if missing:
        raise DatasheetError(f"{path} lacks {', '.join(missing)}")
    if not re.fullmatch(r"[0-9a-f]{7,40}", stamp["commit"]):
        raise DatasheetError(f"{path}: '{stamp['commit']}' is not a commit")
    if stamp["tree"] not in ("clean", "modified"):
        raise DatasheetError(f"{path}: tree '{stamp['tree']}' is neither clean nor modified")
    return stamp


def command_config(command):
    """The configuration that a signoff command names."""
    words = command.split()
    for word in words:
        if word.endswith(".toml"):
            return word
    raise DatasheetError(f"command '{command}' names no configuration")


def read_netlists(folder):
    """Cells simulated from their layout and from their schematic in one run."""
    netlists = Path(folder) / "netlists"
    if not netlists.is_dir():
        raise DatasheetError(f"{netlists} is missing, so the run does not say what it simulated")
    extracted, schematic = [], []
    for path in sorted(netlists.glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            schematic.append(path.name[:-len(".schematic.spice")])
        else:
            extracted.append(path.stem)
    if not extracted and not schematic:
        raise DatasheetError(f"{netlists} holds no netlist")
    return extracted, schematic


def netlist_note(extracted, schematic):
    if not extracted:
        return "schematic"
    if not schematic:
        return "extracted"
    names = ", ".join(name.upper() if name == "lna" else name for name in extracted)
    return f"extracted {names}, other blocks schematic"


def read_values(folder, corners):
    """Rows of a run's values.csv as dicts with row, corner, conditions, detail, value, unit and netlist.

    A row run at more conditions than its corner (an at = {...} row) names them after the corner,
    as in "tt_1p20v_27c ibias=5.5e-05", and keeps them in conditions.
    """
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError:
        raise DatasheetError(f"{path} is missing") from None
    except csv.Error as error:
        raise DatasheetError(f"{path} is not valid CSV: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    values = []
    for line_number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {line_number} has {len(line)} fields, not {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = line
        if not row or not where or not netlist:
            raise DatasheetError(f"{path} line {line_number} has an empty field")
        head, _, detail = where.partition(",")
        corner, _, conditions = head.strip().partition(" ")
        if corner not in corners:
            raise DatasheetError(f"{path} line {line_number}: unknown corner '{corner}'")
        try:
            value = number(text)
        except OutputError as error:
            raise DatasheetError(f"{path} line {line_number}: {error}") from None
        values.append({"row": row, "corner": corner, "conditions": " ".join(conditions.split()),
                       "detail": detail.strip(), "value": value, "unit": unit, "netlist": netlist})
    return values


class Run:
    """One folder that signoff sim or signoff run left, with the stamp recorded beside it."""

    def __init__(self, folder, index, corners):
        self.folder = Path(folder)
        self.number = index
        if not (self.folder / "spec").is_dir():
            raise DatasheetError(f"{self.folder} holds no spec folder, so it is no signoff run")
        self.stamp = read_stamp(self.folder)
        self.config = command_config(self.stamp["command"])
        self.extracted, self.schematic = read_netlists(self.folder)
        self.values = read_values(self.folder, corners)

    @property
    def label(self):
        return f"run {self.number}"

    @property
    def netlist(self):
        return netlist_note(self.extracted, self.schematic)

    @property
    def commit(self):
        short = self.stamp["commit"][:7]
        return short if self.stamp["tree"] == "clean" else f"{short} with modified design files"

    def bench_folder(self, bench, name):
        return self.folder / "spec" / bench / name

    def corners_of(self, bench):
        folder = self.folder / "spec" / bench
        if not folder.is_dir():
            return []
        return sorted(path.name for path in folder.iterdir() if path.is_dir())


def find_bench(runs, bench, name):
    """The first run, in the order given, that holds a run of bench at name (a corner or sample)."""
    for run in runs:
        folder = run.bench_folder(bench, name)
        if folder.is_dir():
            return run, folder
    raise DatasheetError(f"no run of {bench} at {name} in {', '.join(str(run.folder) for run in runs)}")


def stamp_text(run, bench, corners):
    return (f"Generated by {TOOL} from {run.label}: {run.config}, bench {bench}, {', '.join(corners)}, "
            f"commit {run.commit}, {run.netlist}")


def stamp_lines(entries):
    """One stamp for each run and bench of (run, bench, corner) entries, corners in their order."""
    grouped = {}
    for run, bench, corner in entries:
        grouped.setdefault((run, bench), []).append(corner)
    return [stamp_text(run, bench, corners) for (run, bench), corners in grouped.items()]


# characteristics

def row_values(runs, row, corner, conditions=""):
    """Values of one row at one corner and conditions, with the run that gave them.

    The same row and corner in two runs must carry the same values, so that a
    table never mixes two runs silently. Without conditions only the corner's
    own figures are taken, never those at other deck parameters.
    """
    found = None
    for run in runs:
        values = [item for item in run.values
                  if item["row"] == row and item["corner"] == corner and item["conditions"] == conditions]
        if not values:
            continue
        if found is None:
            found = (run, values)
            continue
        first = [item["value"] for item in found[1]]
        other = [item["value"] for item in values]
        if len(first) != len(other) or any(not math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-12)
                                           for a, b in zip(first, other)):
            raise DatasheetError(f"row {row} at {corner} differs between {found[0].folder} and {run.folder}")
    if found is None:
        raise DatasheetError(f"row {row} has no value at {corner} in any run's values.csv")
    return found


def sample_count(values, row, corner):
    counts = set()
    for item in values:
        match = SAMPLES_TEXT.search(item["detail"])
        if not match or match["statistic"] != "3sigma":
            raise DatasheetError(f"row {row} at {corner} is not a 3sigma figure of mismatch samples")
        counts.add(int(match["count"]))
    if len(counts) != 1:
        raise DatasheetError(f"row {row} at {corner} gives more than one sample count")
    return counts.pop()


def corner_figure(characteristic, values, corner):
    """One corner's (low, centre, high) of a characteristic from its values.csv lines."""
    row = characteristic.row
    numbers = [item["value"] for item in values]
    if characteristic.kind == "value":
        if len(numbers) != 1:
            raise DatasheetError(f"row {row} has {len(numbers)} values at {corner}, not one")
        return numbers[0], numbers[0], numbers[0]
    if len(numbers) != 2:
        raise DatasheetError(f"row {row} has {len(numbers)} values at {corner}, not mean minus and plus "
                             "three sigma")
    low, high = sorted(numbers)
    if characteristic.kind == "spread":
        return low, (low + high) / 2, high
    if characteristic.kind == "magnitude":
        worst = max(abs(low), abs(high))
        return worst, worst, worst
    raise DatasheetError(f"unknown kind {characteristic.kind} for row {row}")


def logged_figure(runs, figure, corner):
    """A figure (BENCH.NAME) from the log of the first run that holds the bench at corner."""
    bench, _, name = figure.partition(".")
    run, folder = find_bench(runs, bench, corner)
    log = folder / "run.log"
    try:
        figures = log_figures(log.read_text())
    except OSError:
        raise DatasheetError(f"{log} is missing") from None
    if name not in figures:
        raise DatasheetError(f"{log} has no figure {name}")
    return run, figures[name]


def characterize_logged(characteristic, runs, corners, typical=TYPICAL):
    """Minimum, typical and maximum of a figure that no row judges, from the bench's logs."""
    wanted = [typical] if characteristic.typical_only else list(corners)
    if typical not in wanted:
        raise DatasheetError(f"figure {characteristic.figure} is not taken at the typical corner {typical}")
    figures = {}
    used = []
    for corner in wanted:
        run, figures[corner] = logged_figure(runs, characteristic.figure, corner)
        if run not in used:
            used.append(run)
    low_corner = min(figures, key=figures.get)
    high_corner = max(figures, key=figures.get)
    return {
        "minimum": figures[low_corner],
        "typical": figures[typical],
        "maximum": figures[high_corner],
        "minimum_at": low_corner,
        "maximum_at": high_corner,
        "corners": wanted,
        "runs": used,
        "unit": characteristic.unit,
        "samples": None,
    }


def characterize(characteristic, runs, rows, corners, mismatch_corners, typical=TYPICAL):
    """Minimum, typical and maximum of one characteristic, with the runs and corners used."""
    characteristic = resolved(characteristic, rows)
    if characteristic.row is None:
        return characterize_logged(characteristic, runs, corners, typical)
    row = characteristic.row
    if row not in rows:
        raise DatasheetError(f"the configuration has no row {row}")
    if characteristic.typical_only:
        wanted = [typical]
    elif row in MISMATCH_ROWS:
        wanted = list(mismatch_corners)
    else:
        wanted = list(corners)
    if typical not in wanted:
        raise DatasheetError(f"row {row} is not taken at the typical corner {typical}")
    figures = {}
    used = []
    units = set()
    samples = set()
    for corner in wanted:
        run, values = row_values(runs, row, corner)
        figures[corner] = corner_figure(characteristic, values, corner)
        if characteristic.kind != "value":
            samples.add(sample_count(values, row, corner))
        units.update(item["unit"] for item in values)
        if run not in used:
            used.append(run)
    if len(units) != 1:
        raise DatasheetError(f"row {row} comes with units {', '.join(sorted(units)) or 'none'}")
    unit = units.pop()
    expected = rows[row].get("unit", "")
    if unit != expected:
        raise DatasheetError(f"row {row} is given in '{unit}', while the configuration says '{expected}'")
    low = min(figures.values(), key=lambda figure: figure[0])[0]
    high = max(figures.values(), key=lambda figure: figure[2])[2]
    low_corner = min(figures, key=lambda corner: figures[corner][0])
    high_corner = max(figures, key=lambda corner: figures[corner][2])
    return {
        "minimum": low,
        "typical": figures[typical][1],
        "maximum": high,
        "minimum_at": low_corner,
        "maximum_at": high_corner,
        "corners": wanted,
        "runs": used,
        "unit": unit,
        "samples": samples.pop() if samples else None,
    }


def format_number(value, digits):
    text = f"{value:.{digits}f}"
    return "0" if float(text) == 0 else text


def characteristics_lines(runs, rows, corners, mismatch_corners, typical=TYPICAL):
    """The generated part of the datasheet: the characteristics table and the runs behind it."""
    table = []
    for characteristic in CHARACTERISTICS:
        result = characterize(characteristic, runs, rows, corners, mismatch_corners, typical)
        characteristic = resolved(characteristic, rows)
        digits = characteristic.digits
        if characteristic.typical_only:
            minimum = maximum = "n/a"
            where = f"{typical} only"
        else:
            minimum = format_number(result["minimum"], digits)
            maximum = format_number(result["maximum"], digits)
            where = (f"{len(result['corners'])} corners" if len(result["corners"]) > 1 else result["corners"][0])
        if result["samples"]:
            where += f", {result['samples']} samples"
        conditions = f"{characteristic.conditions}, {where}" if characteristic.conditions else where
        origin = characteristic.origin
        source = "; ".join(f"{run.label}, {origin or run.netlist}" for run in result["runs"])
        limit = limit_text(rows[characteristic.row]) if characteristic.row else "no row, reported"
        table.append([characteristic.parameter, conditions, minimum,
                      format_number(result["typical"], digits), maximum, result["unit"] or "-", limit, source])
        print(f"datasheet: {characteristic.row or characteristic.figure}: {table[-1][2]} / {table[-1][3]} / {table[-1][4]} "
              f"{result['unit']}", flush=True)

    lines = [BEGIN_MARK, "", f"   Generated by {TOOL} (make datasheet) from the runs listed below.",
             "   Edit the script or rerun it, never these lines.", ""]
    lines += rst_table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source"], table)
    lines += ["The runs behind the table and the plots:", ""]
    run_table = []
    for run in runs:
        run_table.append([run.label, run.config, f"``{run.stamp['command']}``", run.commit, run.netlist,
                          run.stamp["date"]])
    lines += rst_table(["Run", "Configuration", "Command", "Commit", "Netlists", "Recorded"], run_table)
    lines += [END_MARK]
    return lines


def splice(page, generated):
    """Replace the generated part of a page, which must hold both marks once."""
    try:
        text = Path(page).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {page}: {error.strerror}") from None
    lines = text.splitlines()
    begins = [index for index, line in enumerate(lines) if line.startswith(BEGIN_MARK)]
    ends = [index for index, line in enumerate(lines) if line.startswith(END_MARK)]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise DatasheetError(f"{page} must hold '{BEGIN_MARK}' and then '{END_MARK}', once each")
    return "\n".join(lines[:begins[0]] + generated + lines[ends[0] + 1:]) + "\n"


def page_figures(text, page):
    """Image files that a page's figure and image directives name, relative to the page."""
    names = re.findall(r"^\.\. (?:figure|image):: (\S+)\s*$", text, re.MULTILINE)
    return [Path(page).parent / name for name in names]


# curves

def read_columns(path, names, strict=True):
    """Columns of a wrdata file with vector names, scale first, as lists of floats."""
    path = Path(path)
    header, columns = read_wrdata(path, names, DatasheetError)
    scale = columns[header[0]]
    steps = [later - earlier for earlier, later in zip(scale, scale[1:])]
    if (strict and min(steps) <= 0) or min(steps) < 0:
        raise DatasheetError(f"{path}: its {header[0]} does not rise")
    return {"scale": scale, **{name: columns[name] for name in names}}


def curve(runs, bench, corner, filename, names, strict=True):
    run, folder = find_bench(runs, bench, corner)
    return run, read_columns(folder / filename, names, strict)


def offset_samples(runs, corner):
    """Offsets before and after trim of every mismatch sample at one corner."""
    for run in runs:
        folders = {}
        for name in run.corners_of("offset"):
            match = SAMPLE_FOLDER.match(name)
            if match and match["corner"] == corner:
                folders[int(match["sample"])] = run.bench_folder("offset", name)
        if folders:
            break
    else:
        raise DatasheetError(f"no mismatch samples of the offset bench at {corner} in any run")
    count = max(folders)
    if sorted(folders) != list(range(1, count + 1)) or count < 2:
        raise DatasheetError(f"the offset samples at {corner} in {run.folder} are not numbered 1 to N")
    samples = []
    for index in range(1, count + 1):
        log = folders[index] / "run.log"
        try:
            figures = log_figures(log.read_text())
        except OSError:
            raise DatasheetError(f"{log} is missing") from None
        missing = [name for name in ("untrimmed_mv", "trimmed_mv", "best_code") if name not in figures]
        if missing:
            raise DatasheetError(f"{log} has no figure {', '.join(missing)}")
        samples.append(figures)

    # hold the samples to the row that signoff judged from them
    trimmed = [sample["trimmed_mv"] for sample in samples]
    mean, sigma = statistics.mean(trimmed), statistics.stdev(trimmed)
    _, values = row_values([run], "offset_trimmed", corner)
    judged = sorted(item["value"] for item in values)
    if len(judged) != 2 or not all(math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-6)
                                   for a, b in zip(judged, [mean - 3 * sigma, mean + 3 * sigma])):
        raise DatasheetError(f"the offset samples at {corner} in {run.folder} do not give the offset_trimmed "
                             "row of its values.csv")
    return run, samples


# wake waveforms

PULSE_FLOOR = 5e-3
WAKE_BAND_MV = 1.0


def crossings(scale, values, level, rising):
    """Times at which values cross level upwards (or downwards), by linear interpolation."""
    found = []
    for index in range(len(values) - 1):
        before, after = values[index], values[index + 1]
        if (before <= level < after) if rising else (before >= level > after):
            share = (level - before) / (after - before)
            found.append(scale[index] + share * (scale[index + 1] - scale[index]))
    return found


def interpolate(scale, values, when):
    """values at time when, by linear interpolation over a rising scale."""
    if not scale[0] <= when <= scale[-1]:
        raise DatasheetError(f"time {when * 1e9:.2f} ns lies outside the waveform")
    for index in range(len(scale) - 1):
        if scale[index] <= when <= scale[index + 1]:
            span = scale[index + 1] - scale[index]
            share = (when - scale[index]) / span if span > 0 else 0.0
            return values[index] + share * (values[index + 1] - values[index])
    return values[-1]


def wake_windows(wave):
    """EN windows of a wake waveform as dicts with rise, fall and whether the held-high run shows a pulse.

    A window runs from a rising edge of EN to the next falling edge, or to the end of the run.
    """
    scale, enable = wave["scale"], wave["en"]
    level = (min(enable) + max(enable)) / 2
    if max(enable) - min(enable) < 0.5:
        raise DatasheetError("EN never toggles in the wake waveform")
    rises = crossings(scale, enable, level, rising=True)
    falls = crossings(scale, enable, level, rising=False)
    windows = []
    for rise in rises:
        fall = next((when for when in falls if when > rise), scale[-1])
        start = interpolate(wave["continuous_scale"], wave["vout_cont"], rise)
        inside = [value for when, value in zip(wave["continuous_scale"], wave["vout_cont"]) if rise <= when <= fall]
        pulse = max((abs(value - start) for value in inside), default=0.0) > PULSE_FLOOR
        windows.append({"rise": rise, "fall": fall, "pulse": pulse})
    return windows


def pick_windows(windows):
    """The first window with a pulse, and the window without one nearest to it (the earlier on a tie)."""
    pulsed = [window for window in windows if window["pulse"]]
    quiet = [window for window in windows if not window["pulse"]]
    if not pulsed or not quiet:
        raise DatasheetError(f"the wake waveform has {len(pulsed)} windows with a pulse and {len(quiet)} without,"
                             " and needs at least one of each")
    pulse = pulsed[0]
    nearest = min(quiet, key=lambda window: (abs(window["rise"] - pulse["rise"]), window["rise"]))
    return nearest, pulse


def wake_wave(runs, corner):
    """EN and OUTP-OUTN of the duty-cycled run, and OUTP-OUTN with EN held high, at one corner.

    The held-high run's vout_cont is read from wake_tran.data, or from wake_cont.data beside it
    where the bench writes the two runs apart.
    """
    run, folder = find_bench(runs, "wake", corner)
    wave = read_columns(folder / "wake_tran.data", ["en", "vout"], strict=False)
    with open(folder / "wake_tran.data", encoding="ascii") as handle:
        header = handle.readline().split()
    if "vout_cont" in header:
        continuous = read_columns(folder / "wake_tran.data", ["vout_cont"], strict=False)
    else:
        continuous = read_columns(folder / "wake_cont.data", ["vout_cont"], strict=False)
    wave["continuous_scale"] = continuous["scale"]
    wave["vout_cont"] = continuous["vout_cont"]
    return run, wave


def figure_at(runs, rows, figure, corner):
    """One corner's value of a figure (BENCH.NAME), from its row where there is one, else from the log."""
    characteristic = resolved(characteristic_of(figure), rows)
    if characteristic.row is None:
        return logged_figure(runs, figure, corner)[1]
    _, values = row_values(runs, characteristic.row, corner)
    return corner_figure(characteristic, values, corner)[1]


def wake_worst(runs, rows, corners, typical=TYPICAL):
    """The corner beside typical with the longest wake, and on a tie the least step after it."""
    others = [corner for corner in corners if corner != typical]
    if not others:
        raise DatasheetError("the wake plot needs a corner beside typical")
    ranks = {corner: (figure_at(runs, rows, "wake.wake_ns", corner),
                      -figure_at(runs, rows, "wake.wake_step_mv", corner)) for corner in others}
    return max(others, key=lambda corner: ranks[corner])


# plots

def plotting():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is missing: run make setup") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2})
    return pyplot


def save(pyplot, figure, path, stamps):
    text = "\n".join(stamps)
    figure.text(0.005, 0.005, text, fontsize=5, color="0.35", va="bottom", ha="left", wrap=True)
    figure.savefig(path, dpi=110, metadata={"Software": TOOL, "Description": text})
    pyplot.close(figure)
    print(f"datasheet: wrote {path}", flush=True)


def plot_match_noise(pyplot, runs, corners, rows, path):
    figure, (match_axes, noise_axes) = pyplot.subplots(1, 2, figsize=(7, 3.1))
    figure.subplots_adjust(left=0.08, right=0.98, top=0.9, bottom=0.3, wspace=0.28)
    entries = []
    for corner in corners:
        run, match = curve(runs, "lna_rf", corner, "lna_rf_ac.data", ["s11_db"])
        _, noise = curve(runs, "lna_rf", corner, "lna_rf_noise.data", ["nf_db"])
        match_axes.plot([hz / 1e9 for hz in match["scale"]], match["s11_db"], label=corner)
        noise_axes.plot([hz / 1e9 for hz in noise["scale"]], noise["nf_db"], label=corner)
        entries.append((run, "lna_rf", corner))
    match_axes.axhline(rows["s11"]["max"], color="k", linestyle="--", linewidth=0.8)
    noise_axes.axhline(rows["noise_figure"]["max"], color="k", linestyle="--", linewidth=0.8)
    match_axes.set(xlabel="Frequency (GHz)", ylabel="S11 (dB)", title="Differential input match")
    noise_axes.set(xlabel="Frequency (GHz)", ylabel="NF (dB)", title="Noise figure")
    noise_axes.legend(fontsize=6)
    save(pyplot, figure, path, stamp_lines(entries))


def plot_rf_gain(pyplot, runs, corners, rows, path):
    figure, axes = pyplot.subplots(figsize=(5.5, 3.2))
    figure.subplots_adjust(left=0.11, right=0.97, top=0.9, bottom=0.27)
    axes.axvspan(3.1, 5.0, color="0.9", label="3.1 to 5 GHz")
    entries = []
    for corner in corners:
        run, gain = curve(runs, "rf_sweep", corner, "rf_sweep.data", ["gain_db"])
        line, = axes.semilogx([hz / 1e9 for hz in gain["scale"]], gain["gain_db"], label=corner)
        bench_run, values = row_values(runs, "gain_5g", corner)
        axes.plot([5.0], [values[0]["value"]], "o", color=line.get_color(), markersize=4)
        entries += [(run, "rf_sweep", corner), (bench_run, "rf_gain (dots, row gain_5g)", corner)]
    axes.axhline(rows["gain_5g"]["min"], color="k", linestyle="--", linewidth=0.8)
    axes.set(xlabel="Frequency (GHz)", ylabel="Gain (dB)", title="RF gain, antenna port to squarer input")
    axes.legend(fontsize=6)
    save(pyplot, figure, path, stamp_lines(entries))


def plot_detector(pyplot, runs, corners, path):
    figure, (burst_axes, pulse_axes) = pyplot.subplots(1, 2, figsize=(7, 3.1),
                                                       gridspec_kw={"width_ratios": [2, 1]})
    figure.subplots_adjust(left=0.08, right=0.98, top=0.9, bottom=0.3, wspace=0.22)
    entries = []
    for corner in corners:
        run, wave = curve(runs, "detector", corner, "detector_tran.data", ["vout", "vport"], strict=False)
        time_ns = [seconds * 1e9 for seconds in wave["scale"]]
        output_mv = [volts * 1e3 for volts in wave["vout"]]
        burst_axes.plot(time_ns, output_mv, label=corner, linewidth=0.8)
        window = [(t, v) for t, v in zip(time_ns, output_mv) if 98 <= t <= 112]
        if not window:
            raise DatasheetError(f"the detector waveform at {corner} does not cover the first pulse")
        pulse_axes.plot(*zip(*window), label=corner)
        entries.append((run, "detector", corner))
    burst_axes.set(xlabel="Time (ns)", ylabel="OUTP-OUTN (mV)", title="Bits 1011 at -30 dBm")
    pulse_axes.set(xlabel="Time (ns)", title="First pulse")
    burst_axes.legend(fontsize=6)
    save(pyplot, figure, path, stamp_lines(entries))


def plot_step_power(pyplot, runs, corners, rows, path):
    figure, axes = pyplot.subplots(figsize=(5.5, 3.2))
    figure.subplots_adjust(left=0.11, right=0.97, top=0.9, bottom=0.27)
    entries = []
    for corner in corners:
        run, sweep = curve(runs, "step_power", corner, "step_power.data", ["step_mv"])
        if min(sweep["step_mv"]) <= 0:
            raise DatasheetError(f"the step at {corner} is not positive at every level")
        line, = axes.semilogy(sweep["scale"], sweep["step_mv"], "o-", markersize=3, label=corner)
        bench_run, values = row_values(runs, "detector_step", corner)
        axes.plot([-30], [values[0]["value"]], "s", color=line.get_color(), markersize=5, fillstyle="none")
        entries += [(run, "step_power", corner), (bench_run, "detector (squares, row detector_step)", corner)]
    axes.axhline(rows["detector_step"]["min"], color="k", linestyle="--", linewidth=0.8)
    axes.set(xlabel="Available peak power (dBm)", ylabel="Step (mV)", title="Detector step, first pulse")
    axes.legend(fontsize=6)
    save(pyplot, figure, path, stamp_lines(entries))


def plot_offset(pyplot, runs, corners, rows, path):
    figure, axes = pyplot.subplots(figsize=(5.5, 3.2))
    figure.subplots_adjust(left=0.11, right=0.97, top=0.9, bottom=0.27)
    entries = []
    for corner in corners:
        run, samples = offset_samples(runs, corner)
        numbers = list(range(1, len(samples) + 1))
        axes.plot(numbers, [sample["untrimmed_mv"] for sample in samples], "o", markersize=3,
                  label=f"before trim, {corner}")
        axes.plot(numbers, [sample["trimmed_mv"] for sample in samples], "s", markersize=3,
                  label=f"after trim, {corner}")
        entries.append((run, "offset", f"{corner}, {len(samples)} samples"))
    for limit in (rows["offset_trimmed"]["min"], rows["offset_trimmed"]["max"]):
        axes.axhline(limit, color="k", linestyle="--", linewidth=0.8)
    axes.set(xlabel="Mismatch sample", ylabel="OUTP-OUTN (mV)", title="Output offset, no input")
    axes.legend(fontsize=6)
    save(pyplot, figure, path, stamp_lines(entries))


def plot_wake(pyplot, runs, corners, path):
    figure, axes = pyplot.subplots(2, 2, figsize=(7, 3.6), sharex="col", gridspec_kw={"height_ratios": [1, 3]})
    figure.subplots_adjust(left=0.09, right=0.98, top=0.92, bottom=0.25, wspace=0.22, hspace=0.1)
    entries = []
    for corner in corners:
        run, wave = wake_wave(runs, corner)
        quiet, pulse = pick_windows(wake_windows(wave))
        for column, window in enumerate((quiet, pulse)):
            start, stop = window["rise"] - 5e-9, window["fall"] + 5e-9

            def shown(scale, values):
                kept = [(when, value) for when, value in zip(scale, values) if start <= when <= stop]
                if not kept:
                    raise DatasheetError(f"the wake waveform at {corner} does not cover its window")
                return [(when - window["rise"]) * 1e9 for when, _ in kept], [value for _, value in kept]

            time_ns, enable = shown(wave["scale"], wave["en"])
            axes[0][column].plot(time_ns, enable, linewidth=0.8)
            time_ns, output = shown(wave["scale"], wave["vout"])
            line, = axes[1][column].plot(time_ns, [volts * 1e3 for volts in output], label=f"{corner}, duty-cycled")
            time_ns, output = shown(wave["continuous_scale"], wave["vout_cont"])
            axes[1][column].plot(time_ns, [volts * 1e3 for volts in output], linestyle="--", linewidth=0.8,
                                 color=line.get_color(), label=f"{corner}, EN held high")
            if column == 0:
                baseline = interpolate(wave["continuous_scale"], wave["vout_cont"], window["rise"]) * 1e3
                for edge in (baseline - WAKE_BAND_MV, baseline + WAKE_BAND_MV):
                    axes[1][0].axhline(edge, color=line.get_color(), linestyle=":", linewidth=0.6)
        entries.append((run, "wake", corner))
    axes[0][0].set(ylabel="EN (V)", title="Window without a pulse, 1 mV band dotted")
    axes[0][1].set(title="Pulse 10 ns after EN rises")
    axes[1][0].set(xlabel="Time from EN rising (ns)", ylabel="OUTP-OUTN (mV)")
    axes[1][1].set(xlabel="Time from EN rising (ns)")
    axes[1][1].legend(fontsize=5)
    save(pyplot, figure, path, stamp_lines(entries))


# commands

def record(args):
    """Run a signoff command and stamp its folder with the commit it ran at."""
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        raise DatasheetError("record needs a command after --")
    commit, tree = git_state()
    print(f"datasheet: {' '.join(command)}", flush=True)
    try:
        exit_code = subprocess.run(command).returncode
    except OSError as error:
        raise DatasheetError(f"cannot start {command[0]}: {error.strerror}") from None
    if exit_code not in (0, 1):
        print(f"datasheet: {command[0]} ended with exit code {exit_code}, so {args.out} is not stamped",
              file=sys.stderr)
        return exit_code
    write_stamp(args.out, commit, tree, " ".join(command), exit_code)
    return exit_code


def stamp(args):
    if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
        raise DatasheetError(f"'{args.commit}' is not a commit")
    write_stamp(args.folder, args.commit, "clean" if args.clean else "modified", args.command, args.exit)
    return 0


def build(args):
    corners_all, rows = read_config(args.config)
    known = [corner["name"] for corner in corners_all]
    for name in args.corners + args.mismatch_corners + args.offset_corners + [args.typical, args.worst]:
        if name not in known:
            raise DatasheetError(f"unknown corner '{name}'")

    # read every run before writing anything
    runs = [Run(folder, index, known) for index, folder in enumerate(args.run, start=1)]
    for run in runs:
        print(f"datasheet: {run.label} is {run.folder}, {run.config}, commit {run.commit}, {run.netlist}",
              flush=True)
    generated = characteristics_lines(runs, rows, args.corners, args.mismatch_corners, args.typical)
    page_text = splice(args.page, generated)

    # the page draws the corner with the least step beside typical
    step = characterize(characteristic_of("detector_step"), runs, rows, args.corners, args.mismatch_corners,
                        args.typical)
    if step["minimum_at"] != args.worst:
        raise DatasheetError(f"the least detector step is at {step['minimum_at']}, not at {args.worst}: "
                             "run the curves there and give it as --worst")

    # draw the curves
    pyplot = plotting()
    doc = Path(args.doc)
    pair = [args.typical, args.worst]
    plot_match_noise(pyplot, runs, args.corners, rows, doc / "datasheet_match_noise.png")
    plot_rf_gain(pyplot, runs, pair, rows, doc / "datasheet_rf_gain.png")
    plot_detector(pyplot, runs, pair, doc / "datasheet_detector.png")
    plot_step_power(pyplot, runs, pair, rows, doc / "datasheet_step_power.png")
    plot_offset(pyplot, runs, args.offset_corners, rows, doc / "datasheet_offset.png")
    plot_wake(pyplot, runs, [args.typical, wake_worst(runs, rows, args.corners, args.typical)],
              doc / "datasheet_wake.png")

    # write the page once every figure it names is there
    missing = [str(path) for path in page_figures(page_text, args.page) if not path.is_file()]
    if missing:
        raise DatasheetError(f"{args.page} names figures that do not exist: {', '.join(missing)}")
    Path(args.page).write_text(page_text)
    print(f"datasheet: wrote {args.page} from {len(runs)} runs")
    return 0


def corner_list(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    if not names:
        raise argparse.ArgumentTypeError("give at least one corner")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="action", required=True)

    parser_record = commands.add_parser("record", help="run a signoff command and stamp its run folder")
    parser_record.add_argument("--out", required=True, help="the run folder that the command leaves")
    parser_record.add_argument("command", nargs=argparse.REMAINDER)
    parser_record.set_defaults(handler=record)

    parser_stamp = commands.add_parser("stamp", help="stamp a run folder that was made without record")
    parser_stamp.add_argument("folder")
    parser_stamp.add_argument("--commit", required=True)
    parser_stamp.add_argument("--command", required=True, help="the signoff command that made the folder")
    parser_stamp.add_argument("--exit", type=int, default=0)
    parser_stamp.add_argument("--clean", action="store_true", help="the design files were committed")
    parser_stamp.set_defaults(handler=stamp)

    parser_build = commands.add_parser("build", help="draw the plots and write the characteristics")
    parser_build.add_argument("--run", action="append", required=True,
                              help="run folder; where several hold a bench, the first given is used")
    parser_build.add_argument("--config", default=CONFIG)
    parser_build.add_argument("--page", default="doc/datasheet.rst")
    parser_build.add_argument("--doc", default="doc", help="folder for the plots")
    parser_build.add_argument("--corners", type=corner_list,
                              default=corner_list("tt_1p20v_27c,ss_1p08v_70c,ss_1p08v_70c_rlow,ss_1p08v_0c,"
                                                  "ff_1p32v_0c"))
    parser_build.add_argument("--mismatch-corners", type=corner_list,
                              default=corner_list("tt_1p20v_27c,ss_1p08v_70c,ss_1p08v_70c_rlow,ss_1p08v_0c,"
                                                  "ff_1p32v_0c"))
    parser_build.add_argument("--offset-corners", type=corner_list, default=[TYPICAL],
                              help="corners of the offset plot")
    parser_build.add_argument("--typical", default=TYPICAL)
    parser_build.add_argument("--worst", default=WORST, help="corner drawn beside typical")
    parser_build.set_defaults(handler=build)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
