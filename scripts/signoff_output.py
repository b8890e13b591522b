"""Reading what signoff sim prints and leaves behind."""

import math
import re
import subprocess
import sys
import tomllib

BENCH_LINE = re.compile(r"^(?P<bench>\w+) (?P<where>\w+)(?P<mismatch> mismatch)?: (?P<rest>.*)$")
ROW_LINE = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<detail>.*)$")
SUMMARY_FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")
LOG_FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*) = (?P<value>\S+)\s*$")


class OutputError(Exception):
    """signoff's output is missing, incomplete or not understood."""


def read_toml(path, error=OutputError):
    """A TOML file as a dict, or the caller's error naming the file."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}") from None
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path} is not valid TOML: {failure}") from None


def number(text):
    """Parse a printed figure, refusing anything that is not a finite number."""
    try:
        value = float(text)
    except ValueError:
        raise OutputError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise OutputError(f"'{text}' is not a finite number")
    return value


def read_columns(path, names, error=OutputError):
    """Every column of an ngspice wrdata file with vector names, as lists of floats."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except (OSError, UnicodeDecodeError):
        raise error(f"{path} is missing or unreadable") from None
    if len(lines) < 3:
        raise error(f"{path} holds fewer than two points")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise error(f"{path} has no column {', '.join(missing)}")
    columns = {name: [] for name in header}
    for line_number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise error(f"{path} line {line_number} has {len(words)} values, not {len(header)}")
        for name, word in zip(header, words):
            try:
                columns[name].append(number(word))
            except OutputError as failure:
                raise error(f"{path} line {line_number}: {failure}") from None
    return header, columns


def summary_figures(rest):
    """Figures of one bench line ('a=1, b=2'), or None when the line reports a failure."""
    figures = {}
    for item in rest.split(", "):
        match = SUMMARY_FIGURE.match(item)
        if not match:
            return None
        try:
            figures[match["name"]] = number(match["value"])
        except OutputError:
            return None
    return figures or None


def parse_sim_output(text):
    """Bench lines and row verdicts of one signoff sim run.

    Returns (benches, rows): benches maps (bench, where) to a dict of figures
    or to the failure text that signoff printed, and rows is a list of
    (row, status, detail) in the printed order.
    """
    benches = {}
    rows = []
    for line in text.splitlines():
        line = line.rstrip()
        row = ROW_LINE.match(line)
        if row:
            rows.append((row["row"], row["status"].strip(), row["detail"].strip()))
            continue
        bench = BENCH_LINE.match(line)
        if bench:
            figures = summary_figures(bench["rest"])
            benches[(bench["bench"], bench["where"])] = figures if figures is not None else bench["rest"]
    return benches, rows


def log_figures(text):
    """Figures printed as 'name = number' in an ngspice log; a repeated name keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = LOG_FIGURE.match(line)
        if match:
            try:
                figures[match["name"]] = number(match["value"])
            except OutputError:
                continue
    return figures


def source_commit(root, paths):
    """Short commit of HEAD, marked when a file under paths differs from it; 'outside git' without one."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside git"
    return f"{commit} with uncommitted changes to {', '.join(paths)}" if dirty else commit


def run_signoff(command, prefix):
    """Run a signoff command, echo its output with a prefix, and return (exit code, output)."""
    print(f"{prefix}: {' '.join(command)}", flush=True)
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise OutputError(f"cannot start {command[0]}: {error}") from None
    lines = []
    for line in process.stdout:
        lines.append(line)
        sys.stdout.write(f"{prefix}: {line}")
        sys.stdout.flush()
    return process.wait(), "".join(lines)


def measured_rows(command, prefix, error=OutputError):
    """Rows of a signoff sim run that ended with a verdict and measured every row."""
    exit_code, output = run_signoff(command, prefix)
    if exit_code not in (0, 1):
        raise error(f"signoff sim ended with exit code {exit_code}")
    _, rows = parse_sim_output(output)
    for row, status, detail in rows:
        if status == "not measured":
            raise error(f"row {row} not measured: {detail}")
    return rows


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    lines.append("")
    return lines
