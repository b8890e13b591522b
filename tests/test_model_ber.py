"""Tests of the bit-error sweep's arithmetic and its input checks."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_ber  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"


def test_emf_of_a_peak_power():
    assert model_ber.emf_peak(-30.0) == pytest.approx(20e-3)
    assert model_ber.emf_peak(-40.0) == pytest.approx(20e-3 / 10 ** 0.5)
    assert model_ber.emf_peak(-24.0) == pytest.approx(20e-3 * 10 ** 0.3)


def test_crossing_known_answer_in_both_orders():
    print("interpolating a known 1e-3 crossing")
    points = [(-40.0, 1000, 10000), (-38.0, 100, 10000), (-36.0, 1, 10000)]
    assert model_ber.crossing(points) == pytest.approx(-37.0)
    assert model_ber.crossing(list(reversed(points))) == pytest.approx(-37.0)


def test_crossing_onto_an_error_free_power():
    points = [(-40.0, 500, 10000), (-39.0, 0, 100000)]
    assert model_ber.crossing(points) == -39.0


def test_crossing_not_reached():
    assert model_ber.crossing([(-45.0, 4000, 10000), (-44.0, 3000, 10000)]) is None
    assert model_ber.crossing([(-30.0, 0, 10000), (-29.0, 0, 10000)]) is None


def test_sweep_powers():
    assert model_ber.sweep_powers(-45, -25, 1)[0] == -45
    assert model_ber.sweep_powers(-45, -25, 1)[-1] == -25
    assert len(model_ber.sweep_powers(-45, -25, 1)) == 21
    with pytest.raises(model_ber.SweepError):
        model_ber.sweep_powers(-25, -45, 1)


def test_garbled_bench_output_fails():
    with pytest.raises(model_ber.SweepError):
        model_ber.run_bench(CASES / "fake_ber.sh", CASES / "missing.txt", [],
                            ["bits", "errors", "errors_one", "errors_zero", "threshold", "zero_level"])


def test_unknown_configuration_fails(tmp_path, capsys):
    code = model_ber.main(["--config", "signoff/none.toml", "--corners", "tt_1p20v_27c",
                           "--output", str(tmp_path / "ber.rst"), "--plot", str(tmp_path / "ber.png")])
    assert code == 1
    assert "not found" in capsys.readouterr().err


def test_bench_figures_read_the_whole_log(tmp_path):
    print("reading the model bench's figures from its log")
    log = tmp_path / "command.log"
    log.write_text("model: fitting\nerror_pct = 0.33\nchain_step_mv = 54.5\nnot a figure = x\n")
    figures = model_ber.bench_figures(log, "tt_1p20v_27c")
    assert figures == {"error_pct": 0.33, "chain_step_mv": 54.5}
    with pytest.raises(model_ber.SweepError, match="cannot read the model bench's log"):
        model_ber.bench_figures(tmp_path / "missing.log", "tt_1p20v_27c")
