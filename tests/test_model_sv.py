"""Tests of the real-number receiver model in Icarus."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_fit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "model" / "model_tb.sv"
MODEL = ROOT / "rtl" / "uwb_rx_model.sv"

BASE = {
    "divider": 0.5, "rf_gain": 8.0, "rf_center_hz": 4e9, "rf_q": 1.0, "rf_pole_hz": 1e12,
    "law_k2": 20.0, "law_k4": 0.0, "law_k6": 0.0, "law_k8": 0.0, "law_vmax": 0.3,
    "bb_pole1_hz": 200e6, "bb_pole2_hz": 300e6,
    "offset_v": 0.0031, "lsb_v": 0.0055, "half_step_ratio": -0.49,
    "rf_noise_v_rthz": 0.0, "bb_noise_v_rms": 0.0,
    "standby_offset_v": 0.0, "wake_kick_v": 0.0, "wake_tau_s": 0.0, "wake_step_ratio": 1.0,
    "wake_window_s": 0.0,
}


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    print("compiling the model in Icarus")
    path = tmp_path_factory.mktemp("model") / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), str(BENCH), str(MODEL)], check=True)
    return path


def run(binary, folder, arguments, **changes):
    values = dict(BASE, **changes)
    parameters = folder / "params.txt"
    model_fit.write_parameters(parameters, values)
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={parameters}", *arguments],
                            capture_output=True, text=True, check=False)
    return result


def figures(result, names):
    assert result.returncode == 0, result.stdout + result.stderr
    return model_fit.read_figures(result.stdout, names)


@pytest.mark.parametrize("code", [0, 16, 20, 31])
def test_dc_path_exact_at_a_coarse_step(binary, tmp_path, code):
    result = run(binary, tmp_path, [f"+code={code}", "+model_step_ps=10000"])
    levels = figures(result, ["level_low", "level_high"])
    low = BASE["offset_v"] + (code - 16) * BASE["lsb_v"]
    assert levels["level_low"] == pytest.approx(low, abs=1e-12)
    assert levels["level_high"] - levels["level_low"] == pytest.approx(-0.49 * 0.0055, abs=1e-12)


def test_tone_gives_k2_times_mean_square(binary, tmp_path):
    print("driving a 4 GHz tone through the RF path and the law")
    result = run(binary, tmp_path, ["+amplitude=0.01", "+steps=20000", "+model_step_ps=2"])
    mean = figures(result, ["mean"])["mean"]
    gate = 0.01 * 0.5 * 8.0
    assert mean - BASE["offset_v"] == pytest.approx(20.0 * gate ** 2 / 2, rel=0.01)


def test_baseband_noise_rms(binary, tmp_path):
    print("checking the baseband noise against its rms")
    arguments = ["+steps=200000", "+model_step_ps=20", "+model_noise_seed=7"]
    first = figures(run(binary, tmp_path, arguments, bb_noise_v_rms=1e-3), ["rms"])["rms"]
    again = figures(run(binary, tmp_path, arguments, bb_noise_v_rms=1e-3), ["rms"])["rms"]
    assert first == pytest.approx(1e-3, rel=0.1)
    assert again == first
    quiet = figures(run(binary, tmp_path, ["+steps=2000"], bb_noise_v_rms=1e-3), ["rms"])["rms"]
    assert quiet < 1e-8


def test_rf_noise_power_through_the_law(binary, tmp_path):
    print("checking the RF noise power through the band-pass and the law")
    density = 2e-9
    arguments = ["+steps=400000", "+model_step_ps=5", "+model_noise_seed=3"]
    mean = figures(run(binary, tmp_path, arguments, rf_noise_v_rthz=density), ["mean"])["mean"]
    variance = density ** 2 * 8.0 ** 2 * math.pi / 2 * 4e9 / 1.0
    assert mean - BASE["offset_v"] == pytest.approx(20.0 * variance, rel=0.08)


def samples(result):
    """(time in ps, vout, en) of every printed sample."""
    assert result.returncode == 0, result.stdout + result.stderr
    rows = []
    for line in result.stdout.splitlines():
        if line.startswith("sample "):
            _, time, value, enable = line.split()
            rows.append((float(time), float(value), int(enable)))
    assert rows, result.stdout
    return rows


def first_rise(rows):
    """Index of the first sample with EN high after EN was low."""
    low = next(index for index, row in enumerate(rows) if row[2] == 0)
    return next(index for index in range(low, len(rows)) if rows[index][2] == 1)


@pytest.mark.parametrize("kick", [-8e-3, 6e-3])
def test_wake_offset_decays_from_its_kick(binary, tmp_path, kick):
    print(f"waking the model with a {kick * 1e3:+.0f} mV kick")
    arguments = ["+fall_ps=2000", "+rise_ps=10000", "+steps=4000", "+model_step_ps=10"]
    rows = samples(run(binary, tmp_path, arguments, standby_offset_v=3e-3, wake_kick_v=kick,
                       wake_tau_s=2e-9, wake_window_s=20e-9))
    rise = first_rise(rows)
    offset = BASE["offset_v"]
    assert rows[rise - 1][1] == pytest.approx(offset + 3e-3, abs=1e-12)
    assert rows[rise][1] == pytest.approx(offset + kick, abs=1e-12)
    assert rows[rise + 400][1] == pytest.approx(offset + kick * math.exp(-2.0), abs=1e-12)
    assert rows[1][1] == pytest.approx(offset, abs=1e-12)


def test_standby_gates_the_rf_path(binary, tmp_path):
    print("driving a tone through standby and the wake window")
    arguments = ["+fall_ps=20000", "+rise_ps=40000", "+steps=30000", "+model_step_ps=2",
                 "+amplitude=0.01"]
    rows = samples(run(binary, tmp_path, arguments, wake_step_ratio=0.5, wake_window_s=10e-9))
    gate = 0.01 * 0.5 * 8.0
    full = 20.0 * gate ** 2 / 2

    def mean(start_ns, stop_ns):
        values = [value for time, value, _ in rows if start_ns * 1e3 <= time < stop_ns * 1e3]
        return sum(values) / len(values) - BASE["offset_v"]

    assert mean(10, 20) == pytest.approx(full, rel=0.02)
    assert abs(mean(30, 40)) < 1e-3 * full
    assert mean(44, 50) == pytest.approx(0.5 * full, rel=0.02)
    assert mean(54, 60) == pytest.approx(full, rel=0.02)


def test_en_held_high_matches_the_continuous_model(binary, tmp_path):
    print("comparing EN held high with wake figures set against none")
    arguments = ["+amplitude=0.01", "+steps=4000", "+model_step_ps=2"]
    plain = figures(run(binary, tmp_path, arguments), ["mean", "rms"])
    wake = {"standby_offset_v": 0.02, "wake_kick_v": -0.05, "wake_tau_s": 3e-9,
            "wake_step_ratio": 0.7, "wake_window_s": 20e-9}
    held = figures(run(binary, tmp_path, arguments, **wake), ["mean", "rms"])
    assert held == plain


def test_undriven_en_is_fatal(binary, tmp_path):
    result = run(binary, tmp_path, ["+float_en"])
    assert result.returncode != 0
    assert "not driven" in result.stdout + result.stderr


@pytest.mark.parametrize("name", ["wake_tau_s", "wake_window_s"])
def test_negative_wake_time_is_fatal(binary, tmp_path, name):
    result = run(binary, tmp_path, ["+code=16"], **{name: -1e-9})
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


@pytest.mark.parametrize("change", ["unknown", "missing", "missing_wake", "garbled", "absent"])
def test_bad_parameter_file_is_fatal(binary, tmp_path, change):
    parameters = tmp_path / "params.txt"
    model_fit.write_parameters(parameters, BASE)
    lines = parameters.read_text().splitlines()
    if change == "unknown":
        lines.append("rf_gain_db 18")
    elif change == "missing":
        lines = [line for line in lines if not line.startswith("lsb_v ")]
    elif change == "missing_wake":
        lines = [line for line in lines if not line.startswith("wake_step_ratio ")]
    elif change == "garbled":
        lines.append("rf_q")
    else:
        parameters = tmp_path / "none.txt"
    if change != "absent":
        parameters.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={parameters}", "+code=16"],
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
