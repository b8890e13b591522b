"""Tests of the output noise ranking."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import output_noise  # noqa: E402

FREQUENCY = [1e6, 1e7, 1e8, 1e9]

# two MOS devices with their generators, a kit resistor and a bench resistor, in V/rtHz
DEVICES = {
    "onoise_n.x1.xgain.xmt2.nsg13_lv_nmos": [4e-8, 4e-8, 4e-8, 4e-8],
    "onoise_n.x1.xgain.xmt2.nsg13_lv_nmos_flicker": [3e-8, 1e-8, 3e-9, 1e-9],
    "onoise_n.x1.xsquarer.xm1.nsg13_lv_nmos": [2e-8, 2e-8, 2e-8, 2e-8],
    "onoise_n.x1.xsquarer.xm1.nsg13_lv_nmos_idid": [2e-8, 2e-8, 2e-8, 2e-8],
    "onoise_n.x1.xsquarer.xrcp.nr1": [1e-8, 1e-8, 1e-8, 1e-8],
    "onoise_n.x1.xsquarer.xrcp.nr1_body": [1e-8, 1e-8, 1e-8, 1e-8],
    "onoise_rsp": [0.0, 0.0, 0.0, 0.0],
    "onoise_rsp_thermal": [0.0, 0.0, 0.0, 0.0],
}


def write_raw(path, vectors):
    """An ASCII raw file as ngspice writes one noise plot."""
    names = ["frequency", "inoise_spectrum"] + list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCY)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(FREQUENCY):
        values = [frequency, 1e-9] + [vectors[name][point] for name in vectors]
        lines.append(f" {point}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n", encoding="ascii")


TOTALS = ["onoise_n.x1.xgain.xmt2.nsg13_lv_nmos", "onoise_n.x1.xsquarer.xm1.nsg13_lv_nmos",
          "onoise_n.x1.xsquarer.xrcp.nr1", "onoise_rsp"]


def consistent_vectors():
    """The device vectors with a total spectrum that they add up to."""
    vectors = dict(DEVICES)
    vectors["onoise_spectrum"] = [
        math.sqrt(sum(DEVICES[name][point] ** 2 for name in TOTALS)) for point in range(len(FREQUENCY))]
    return vectors


def test_device_labels():
    assert output_noise.device_label("onoise_n.x1.xgain.xmt2.nsg13_lv_nmos") == "x1.xgain.xmt2"
    assert output_noise.device_label("onoise_n.x1.xsquarer.xrcp.nr1") == "x1.xsquarer.xrcp"
    assert output_noise.device_label("onoise_rsp") == "rsp"


def test_generators_are_left_out():
    columns = output_noise.device_columns(["frequency", "onoise_spectrum"] + list(DEVICES))
    assert sorted(columns) == ["rsp", "x1.xgain.xmt2", "x1.xsquarer.xm1", "x1.xsquarer.xrcp"]


def test_integral_of_a_flat_density():
    assert output_noise.integrate(FREQUENCY, [2.0] * 4) == pytest.approx(2.0 * (1e9 - 1e6))


def test_ranking_known_answer(tmp_path):
    write_raw(tmp_path / "noise.raw", consistent_vectors())
    names, rows = output_noise.read_raw(tmp_path / "noise.raw")
    _, total, shares = output_noise.rank(names, rows)
    assert [device for device, _ in shares][:3] == ["x1.xgain.xmt2", "x1.xsquarer.xm1", "x1.xsquarer.xrcp"]
    assert sum(power for _, power in shares) == pytest.approx(total)
    assert shares[0][1] / total == pytest.approx(16 / 21)


def test_ranking_refuses_spectra_that_do_not_add_up(tmp_path):
    vectors = consistent_vectors()
    vectors["onoise_spectrum"] = [2 * value for value in vectors["onoise_spectrum"]]
    write_raw(tmp_path / "noise.raw", vectors)
    names, rows = output_noise.read_raw(tmp_path / "noise.raw")
    with pytest.raises(output_noise.NoiseError, match="add to"):
        output_noise.rank(names, rows)


def test_truncated_raw_is_refused(tmp_path):
    write_raw(tmp_path / "noise.raw", consistent_vectors())
    text = (tmp_path / "noise.raw").read_text().splitlines()
    (tmp_path / "noise.raw").write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(output_noise.NoiseError, match="holds"):
        output_noise.read_raw(tmp_path / "noise.raw")


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    vectors = consistent_vectors()
    write_raw(tmp_path / output_noise.SPECTRA, vectors)
    density = [value ** 2 for value in vectors["onoise_spectrum"]]
    total = math.sqrt(output_noise.integrate(FREQUENCY, density)) * 1e6
    (tmp_path / "run.log").write_text(f"total_uv_rms = {total}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert output_noise.main() == 0
    printed = capsys.readouterr().out
    assert f"output_noise_uv_rms = {total:.6g}" in printed
    assert "share_gain_stage = 0.7619" in printed
    assert (tmp_path / output_noise.TABLE).is_file()


def test_main_refuses_a_total_that_differs(tmp_path, monkeypatch):
    write_raw(tmp_path / output_noise.SPECTRA, consistent_vectors())
    (tmp_path / "run.log").write_text("total_uv_rms = 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert output_noise.main() == 1


def test_integral_of_a_power_law():
    density = [1.0 / frequency for frequency in FREQUENCY]
    assert output_noise.integrate(FREQUENCY, density) == pytest.approx(math.log(1e3))
