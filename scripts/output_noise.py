#!/usr/bin/env python3
"""Output noise by device."""

import csv
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import signoff_output  # noqa: E402

SPECTRA = "output_noise.raw"
TABLE = "output_noise_by_device.csv"
SHOWN = 12

# The device spectra must add up to the total within this share, or the ranking is refused.
SUM_TOLERANCE = 0.01

# ngspice's own total and the integral here must agree within this share.
TOTAL_TOLERANCE = 0.01

# blocks of the top level, by instance
BLOCKS = {
    "x1.xlna": "lna",
    "x1.xgain": "gain_stage",
    "x1.xsquarer": "squarer",
    "x1.xbaseband": "baseband_amp",
    "x1.xtrim": "trim_dac",
    "x1.xbias": "bias",
}


class NoiseError(Exception):
    """Spectra that are missing, malformed or inconsistent."""


def read_raw(path):
    """Names and rows of values of an ASCII ngspice raw file holding one real plot."""
    try:
        lines = Path(path).read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError):
        raise NoiseError(f"{path} is missing or unreadable") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise NoiseError(f"{path} has no variable or value section") from None
    names = [line.split()[1] for line in lines[start:start + count]]
    words = " ".join(lines[values_at:]).split()
    if len(words) != points * (count + 1):
        raise NoiseError(f"{path} holds {len(words)} values, not {points * (count + 1)}")
    rows = []
    for point in range(points):
        chunk = words[point * (count + 1):(point + 1) * (count + 1)]
        if int(chunk[0]) != point:
            raise NoiseError(f"{path} point {point} is out of order")
        rows.append([signoff_output.number(word) for word in chunk[1:]])
    return names, rows


def device_label(name):
    """Instance path of a device from its noise vector name (onoise_n.x1.xgain.xmt2.nsg13_lv_nmos)."""
    path = name[len("onoise_"):]
    parts = path.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:-1]
    return ".".join(parts)


def device_columns(names):
    """Column of each device's own spectrum, leaving out its separate generators."""
    noise_names = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    unique = set(noise_names)
    columns = {}
    for index, name in enumerate(names):
        if name not in unique or device_label(name) in columns:
            continue
        cut = name.rfind("_")
        generator = False
        while cut > len("onoise_"):
            if name[:cut] in unique:
                generator = True
                break
            cut = name.rfind("_", 0, cut)
        if not generator:
            columns[device_label(name)] = index
    return columns


def integrate(frequency, density):
    """Integral of a power density, taken as a power law between neighbouring points as ngspice does."""
    total = 0.0
    for index in range(1, len(frequency)):
        low, high = frequency[index - 1], frequency[index]
        first, last = density[index - 1], density[index]
        if first <= 0 or last <= 0:
            total += 0.5 * (first + last) * (high - low)
            continue
        slope = math.log(last / first) / math.log(high / low)
        if abs(slope + 1) < 1e-9:
            total += first * low * math.log(high / low)
        else:
            total += first * low / (slope + 1) * ((high / low) ** (slope + 1) - 1)
    return total


def block_of(device):
    for prefix, block in BLOCKS.items():
        if device == prefix or device.startswith(prefix + "."):
            return block
    return "bench"


def rank(names, rows):
    """Total output noise power and each device's share of it, largest first."""
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise NoiseError("the spectra hold no frequency or onoise_spectrum vector")
    frequency = [row[names.index("frequency")] for row in rows]
    total_density = [row[names.index("onoise_spectrum")] ** 2 for row in rows]
    columns = device_columns(names)
    if not columns:
        raise NoiseError("the spectra hold no device vectors")

    # check that the devices add up to the total at every frequency
    for point, row in enumerate(rows):
        summed = sum(row[index] ** 2 for index in columns.values())
        if abs(summed - total_density[point]) > SUM_TOLERANCE * total_density[point]:
            raise NoiseError(f"device spectra add to {summed:.4g} V2/Hz against {total_density[point]:.4g} "
                             f"at {frequency[point]:.4g} Hz")

    total = integrate(frequency, total_density)
    shares = []
    for device, index in columns.items():
        power = integrate(frequency, [row[index] ** 2 for row in rows])
        shares.append((device, power))
    shares.sort(key=lambda item: item[1], reverse=True)
    return frequency, total, shares


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        names, rows = read_raw(folder / SPECTRA)
        frequency, total, shares = rank(names, rows)
        log = (folder / "run.log").read_text(encoding="ascii", errors="replace")
        reported = signoff_output.log_figures(log).get("total_uv_rms")
        if reported is None:
            raise NoiseError("the deck printed no total_uv_rms")
        integrated = math.sqrt(total) * 1e6
        if abs(integrated - reported) > TOTAL_TOLERANCE * reported:
            raise NoiseError(f"integral {integrated:.1f} uV against ngspice's {reported:.1f} uV")
    except (NoiseError, signoff_output.OutputError, OSError) as failure:
        print(f"output_noise: {failure}", file=sys.stderr)
        return 1

    # write every device
    with open(folder / TABLE, "w", newline="", encoding="ascii") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "block", "uv_rms", "share"])
        for device, power in shares:
            writer.writerow([device, block_of(device), f"{math.sqrt(power) * 1e6:.3f}", f"{power / total:.5f}"])

    # show the largest devices and the blocks
    print(f"output noise {frequency[0]:.3g} to {frequency[-1]:.3g} Hz: {integrated:.1f} uV rms")
    for place, (device, power) in enumerate(shares[:SHOWN], start=1):
        print(f"{place:3d}  {device:32s} {block_of(device):13s} {math.sqrt(power) * 1e6:8.1f} uV"
              f"  {100 * power / total:5.1f} %")
    blocks = {}
    for device, power in shares:
        blocks[block_of(device)] = blocks.get(block_of(device), 0.0) + power
    print(f"output_noise_uv_rms = {integrated:.6g}")
    for block, power in sorted(blocks.items(), key=lambda item: item[1], reverse=True):
        print(f"share_{block} = {power / total:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
