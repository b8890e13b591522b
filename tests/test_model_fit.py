"""Tests of the receiver model's fits and the model bench's input checks."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"
TAU = 1.0 / (2.0 * math.pi * 4e9)


def two_pole(frequency, gain, slow, fast):
    return gain / ((1 + 1j * frequency / slow) * (1 + 1j * frequency / fast))


def test_two_poles_known_answer():
    print("fitting a synthetic two-pole transfer")
    frequency = np.logspace(6, 10, 161)
    fit = model_fit.fit_two_poles(frequency, two_pole(frequency, 9000.0, 150e6, 420e6), 3e8)
    assert fit["gain"] == pytest.approx(9000.0, rel=1e-3)
    assert fit["pole1"] == pytest.approx(150e6, rel=1e-2)
    assert fit["pole2"] == pytest.approx(420e6, rel=1e-2)


def test_two_poles_nearly_equal():
    frequency = np.logspace(6, 10, 161)
    fit = model_fit.fit_two_poles(frequency, two_pole(frequency, 1.0, 230e6, 236e6), 3e8)
    assert fit["pole1"] * fit["pole2"] == pytest.approx(230e6 * 236e6, rel=1e-2)
    assert fit["pole1"] <= fit["pole2"]


def test_two_poles_reject_complex_pair():
    frequency = np.logspace(6, 10, 161)
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * 300e6
    resonant = w0 ** 2 / (s * s + 0.4 * w0 * s + w0 ** 2)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_two_poles(frequency, resonant, 3e8)


def test_bandpass_known_answer():
    print("fitting a synthetic band-pass")
    frequency = np.linspace(0.25e9, 12e9, 236)
    weight = np.abs(model_fit.monocycle_spectrum(frequency, TAU)) ** 2
    response = model_fit.bandpass_response(frequency, 60.0, 0.9e9, 0.5, 3e9)
    fit = model_fit.fit_bandpass(frequency, response, weight)
    assert fit["centre"] == pytest.approx(0.9e9, rel=0.02)
    assert fit["quality"] == pytest.approx(0.5, rel=0.02)
    assert fit["pole"] == pytest.approx(3e9, rel=0.02)
    assert fit["gain"] == pytest.approx(60.0, rel=0.02)


def test_bandpass_rejects_empty_weight():
    frequency = np.linspace(1e9, 8e9, 20)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_bandpass(frequency, np.ones(20), np.zeros(20))


def test_monocycle_spectrum_peaks_at_centre():
    frequency = np.linspace(0.5e9, 10e9, 191)
    energy = np.abs(model_fit.monocycle_spectrum(frequency, TAU)) ** 2
    assert frequency[int(np.argmax(energy))] == pytest.approx(4e9, abs=0.05e9)


def test_law_known_answer_and_sign():
    print("fitting a known quadratic law")
    gate = np.linspace(-0.3, 0.3, 121)
    output = 11.0 * gate ** 2 - 40.0 * gate ** 4 + 0.2 * gate + 0.004
    fit = model_fit.fit_law(gate, output, 0.3)
    assert fit["k2"] == pytest.approx(11.0, rel=1e-3)
    assert fit["k4"] == pytest.approx(-40.0, rel=1e-2)
    falling = model_fit.fit_law(gate, -output, 0.3)
    assert falling["k2"] == pytest.approx(-11.0, rel=1e-3)


def test_law_needs_its_range():
    gate = np.linspace(-0.1, 0.1, 41)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_law(gate, gate ** 2, 0.3)


def test_port_noise_density_known_answer():
    frequency = np.linspace(0.25e9, 12e9, 236)
    transfer = model_fit.bandpass_response(frequency, 60.0, 0.9e9, 0.5, 3e9)
    density = model_fit.port_noise_density(frequency, 1.3e-9 * np.abs(transfer), transfer, 1e9, 8e9)
    assert density == pytest.approx(1.3e-9, rel=1e-6)


def test_signed_step_in_both_orders():
    assert model_fit.signed_step(0.001, 0.051, -0.003) == pytest.approx(0.050)
    assert model_fit.signed_step(0.001, 0.004, -0.049) == pytest.approx(-0.050)


def test_read_columns(tmp_path):
    table = model_fit.read_columns(CASES / "baseband_ac.txt", ["frequency", "out_re", "out_im"])
    assert table["frequency"][0] == pytest.approx(1e6)
    assert table["out_re"].size == 4


@pytest.mark.parametrize("name", ["empty.txt", "garbled_ac.txt", "missing.txt"])
def test_read_columns_rejects(name):
    with pytest.raises(model_fit.FitError):
        model_fit.read_columns(CASES / name, ["frequency", "out_re", "out_im"])


def test_read_columns_rejects_missing_column():
    with pytest.raises(model_fit.FitError):
        model_fit.read_columns(CASES / "baseband_ac.txt", ["frequency", "gate_re"])


def test_read_figures():
    text = (CASES / "offset_good.log").read_text()
    figures = model_fit.read_figures(text, ["lsb_mv", "half_step_ratio", "untrimmed_mv"])
    assert figures["lsb_mv"] == pytest.approx(5.546)
    assert figures["half_step_ratio"] == pytest.approx(-0.4971)


def test_read_figures_rejects_log_without_lines():
    text = (CASES / "offset_failed.log").read_text()
    with pytest.raises(model_fit.FitError):
        model_fit.read_figures(text, ["lsb_mv", "half_step_ratio", "untrimmed_mv"])


def test_read_figures_rejects_garbled_value():
    with pytest.raises(model_fit.FitError):
        model_fit.read_figures("lsb_mv = 5.5.1\n", ["lsb_mv"])


def test_read_figures_rejects_value_that_is_not_finite():
    with pytest.raises(model_fit.FitError, match="finite"):
        model_fit.read_figures("lsb_mv = nan\n", ["lsb_mv"])


def test_write_parameters(tmp_path):
    values = {name: float(index + 1) for index, name in enumerate(model_fit.PARAMETERS)}
    path = tmp_path / "params.txt"
    model_fit.write_parameters(path, values)
    names = [line.split()[0] for line in path.read_text().splitlines()]
    assert names == list(model_fit.PARAMETERS)
    del values["lsb_v"]
    with pytest.raises(model_fit.FitError):
        model_fit.write_parameters(path, values)


def test_deck_log_checks():
    model_bench.check_log("rf", "bb_noise_v_rms = 0.0014\n", 0)
    with pytest.raises(model_bench.BenchError):
        model_bench.check_log("offset", (CASES / "offset_failed.log").read_text(), 0)
    with pytest.raises(model_bench.BenchError):
        model_bench.check_log("chain", "doAnalyses: TRAN:  Timestep too small\n", 0)
    with pytest.raises(model_bench.BenchError):
        model_bench.check_log("law", "", 0)
    with pytest.raises(model_bench.BenchError):
        model_bench.check_log("law", "fine\n", 1)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert "not run by signoff" in capsys.readouterr().err


def wake_run(kick=12e-3, tau=2e-9, standby=-5e-3, step=40e-3, wake_step=30e-3, baseline=2e-3,
             edges=(40e-9, 120e-9, 140e-9, 220e-9), stop=250e-9):
    """Waveform of the wake run with a known answer, EN edges 100 ps long."""
    time = np.arange(0.0, stop, 10e-12)
    enable = np.full(time.size, 1.2)
    vout = np.full(time.size, baseline)
    for fall, rise in zip(edges[::2], edges[1::2]):
        enable -= 1.2 * np.clip((time - fall) / 0.1e-9, 0, 1)
        enable += 1.2 * np.clip((time - rise) / 0.1e-9, 0, 1)
        vout += standby * ((time >= fall + 0.05e-9) & (time < rise + 0.05e-9))
        since = time - rise - 0.05e-9
        vout += np.where(since >= 0, kick * np.exp(-np.maximum(since, 0) / tau), 0.0)
    for centre, size in ((20e-9, step), (130e-9, wake_step)):
        vout += size * np.exp(-(((time - centre - 1e-9) / 0.5e-9) ** 2))
    return time, enable, vout


def test_wake_figures_known_answer():
    print("measuring a synthetic wake")
    figures = model_fit.wake_figures(*wake_run(), pulse=20e-9, wake_pulse=130e-9)
    assert figures["wake_s"] == pytest.approx(2e-9 * math.log(12), abs=0.02e-9)
    assert figures["kick_v"] == pytest.approx(12e-3, rel=0.01)
    assert figures["tau_s"] == pytest.approx(2e-9, rel=0.01)
    assert figures["standby_offset_v"] == pytest.approx(-5e-3, abs=1e-6)
    assert figures["baseline_v"] == pytest.approx(2e-3, abs=1e-9)
    assert figures["continuous_step_v"] == pytest.approx(40e-3, rel=1e-4)
    assert figures["pulse_ratio"] == pytest.approx(0.75, abs=1e-3)
    residual = 12e-3 * math.exp(-10.95 / 2)
    assert figures["wake_step_ratio"] == pytest.approx((30e-3 + residual) / 40e-3, abs=1e-3)
    assert figures["window_s"] == pytest.approx(20e-9, abs=1e-12)


def test_wake_figures_keep_the_kick_sign():
    figures = model_fit.wake_figures(*wake_run(kick=-12e-3), pulse=20e-9, wake_pulse=130e-9)
    assert figures["kick_v"] == pytest.approx(-12e-3, rel=0.01)
    assert figures["wake_s"] == pytest.approx(2e-9 * math.log(12), abs=0.02e-9)


def test_wake_inside_the_band_is_zero():
    figures = model_fit.wake_figures(*wake_run(kick=0.6e-3), pulse=20e-9, wake_pulse=130e-9)
    assert figures["wake_s"] == 0.0
    assert figures["tau_s"] == 0.0


def test_wake_time_constant():
    assert model_fit.wake_time_constant(-20e-3, 6e-9) == pytest.approx(6e-9 / math.log(20))
    assert model_fit.wake_time_constant(0.5e-3, 6e-9) == 0.0
    with pytest.raises(model_fit.FitError):
        model_fit.wake_time_constant(5e-3, -1e-9)


@pytest.mark.parametrize("high, low", [(0.03, -0.01), (0.01, -0.03)])
def test_extreme_in_both_orders(high, low):
    time = np.linspace(0.0, 10e-9, 11)
    values = np.zeros(11)
    values[3], values[7] = high, low
    step, when = model_fit.extreme(time, values, 0.0, 0.0, 10e-9)
    larger = high if abs(high) > abs(low) else low
    assert step == larger
    assert when == pytest.approx(3e-9 if larger == high else 7e-9)


def test_wake_that_outlasts_the_run_fails():
    with pytest.raises(model_fit.FitError, match="when the run ends"):
        model_fit.wake_figures(*wake_run(tau=20e-9), pulse=20e-9, wake_pulse=130e-9)


def test_wake_with_a_falling_pulse_fails():
    with pytest.raises(model_fit.FitError, match="no rise"):
        model_fit.wake_figures(*wake_run(step=-40e-3), pulse=20e-9, wake_pulse=130e-9)


@pytest.mark.parametrize("edges", [(40e-9, 120e-9, 140e-9, 220e-9, 230e-9, 240e-9), (40e-9, 120e-9)])
def test_wake_with_other_edges_fails(edges):
    with pytest.raises(model_fit.FitError, match="not twice each"):
        model_fit.wake_figures(*wake_run(edges=edges, kick=0.0), pulse=20e-9, wake_pulse=130e-9)


def test_wake_with_en_that_never_toggles_fails():
    time, _, vout = wake_run()
    with pytest.raises(model_fit.FitError, match="never toggled"):
        model_fit.wake_figures(time, np.full(time.size, 1.2), vout, pulse=20e-9, wake_pulse=130e-9)


def test_wake_file_without_en_fails(tmp_path):
    path = tmp_path / "wake_tran.txt"
    path.write_text(" time vout\n 0 1e-3\n 1e-9 1e-3\n 2e-9 1e-3\n")
    with pytest.raises(model_fit.FitError, match="no column en"):
        model_fit.read_columns(path, ["time", "en", "vout"])


def test_wake_stimulus_edges(tmp_path):
    print("writing the wake run's stimulus")
    model_bench.write_wake_stimulus(tmp_path)
    changes = [line.split() for line in (tmp_path / "wake_enable.txt").read_text().splitlines()]
    assert [float(level) for _, level in changes] == [1, 0, 1, 0, 1]
    assert float(changes[1][0]) == pytest.approx(40.05e-9)
    time = np.array([point[0] for point in model_bench.enable_points()])
    level = np.array([point[1] for point in model_bench.enable_points()])
    rises, falls = model_fit.enable_edges(time, 1.2 * level)
    assert rises == pytest.approx([120.05e-9, 220.05e-9])
    assert falls == pytest.approx([40.05e-9, 140.05e-9])
    deck = (tmp_path / "wake.inc").read_text()
    assert ".csparam wake_stop = 2.500000e-07" in deck
    assert "+ 4.010000e-08 {0 * vdd}" in deck


def model_parameters(path, **changes):
    values = {name: 0.0 for name in model_fit.PARAMETERS}
    values.update(divider=0.5, rf_gain=8.0, rf_center_hz=4e9, rf_q=1.0, rf_pole_hz=1e12, law_k2=20.0,
                  law_vmax=0.3, bb_pole1_hz=200e6, bb_pole2_hz=300e6, lsb_v=5e-3, wake_step_ratio=1.0,
                  wake_window_s=20e-9)
    values.update(changes)
    model_fit.write_parameters(path, values)
    return path


@pytest.mark.parametrize("kick", [8e-3, -8e-3])
def test_model_wake_run_gives_back_its_figures(tmp_path, kick):
    print(f"running the model through the wake run with a {kick * 1e3:+.0f} mV kick")
    model_bench.write_wake_stimulus(tmp_path)
    parameters = model_parameters(tmp_path / "params.txt", standby_offset_v=2e-3, wake_kick_v=kick,
                                  wake_tau_s=2e-9, wake_step_ratio=0.8)
    figures = model_bench.run_model_wake(tmp_path, parameters)
    assert figures["wake_s"] == pytest.approx(2e-9 * math.log(8), abs=0.02e-9)
    assert figures["kick_v"] == pytest.approx(kick, rel=0.01)
    assert figures["standby_offset_v"] == pytest.approx(2e-3, abs=1e-9)
    assert figures["pulse_ratio"] == pytest.approx(0.8, abs=0.005)


def test_model_wake_run_without_its_enable_file_fails(tmp_path):
    model_bench.write_wake_stimulus(tmp_path)
    (tmp_path / "wake_enable.txt").unlink()
    with pytest.raises(model_bench.BenchError, match="model wake run failed"):
        model_bench.run_model_wake(tmp_path, model_parameters(tmp_path / "params.txt"))
