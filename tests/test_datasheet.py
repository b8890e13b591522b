"""Tests of the datasheet readers, table and plots."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402

CORNERS = ["tt_1p20v_27c", "ss_1p08v_70c", "ss_1p08v_70c_rlow", "ss_1p08v_0c", "ff_1p32v_0c"]
KNOWN = CORNERS + ["ff_1p08v_70c_rhigh"]
PAIR = ["tt_1p20v_27c", "ss_1p08v_70c_rlow"]
WAKE_NS = {"tt_1p20v_27c": 4.1, "ss_1p08v_70c": 5.0, "ss_1p08v_70c_rlow": 6.2, "ss_1p08v_0c": 3.0,
           "ff_1p32v_0c": 2.0}


def write_wake_logs(folder, wake_ns, step_mv=None):
    """The wake bench's log at every corner, with wake_ns (and wake_step_mv) by corner."""
    text = (CASES / "wake.log").read_text()
    for corner, value in wake_ns.items():
        bench = folder / "spec" / "wake" / corner
        bench.mkdir(parents=True, exist_ok=True)
        log = text.replace("wake_ns = 4.1", f"wake_ns = {value}")
        if step_mv:
            log = log.replace("wake_step_mv = 45.0", f"wake_step_mv = {step_mv[corner]}")
        (bench / "run.log").write_text(log)
        shutil.copy(CASES / "wake_tran.data", bench)
        shutil.copy(CASES / "wake_cont.data", bench)


def wake_values(wake_ns, step_mv=None):
    """The case's values.csv with wake_time (and wake_step) by corner."""
    lines = []
    for line in (CASES / "values.csv").read_text().splitlines():
        row, corner = line.split(",")[:2]
        if row == "wake_time" and corner in wake_ns:
            line = f"wake_time,{corner},{wake_ns[corner]},ns,schematic"
        if row == "wake_step" and step_mv and corner in step_mv:
            line = f"wake_step,{corner},{step_mv[corner]},mV,schematic"
        lines.append(line)
    return "\n".join(lines) + "\n"


def make_run(folder, values_text=None):
    """A run folder as signoff leaves it, with every curve that the plots read."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(values_text if values_text is not None else (CASES / "values.csv").read_text())
    shutil.copy(CASES / "run.commit", folder / "run.commit")
    (folder / "netlists").mkdir()
    (folder / "netlists" / "lna.spice").write_text("* extracted\n")
    (folder / "netlists" / "bias.schematic.spice").write_text("* schematic\n")
    for corner in CORNERS:
        bench = spec / "lna_rf" / corner
        bench.mkdir(parents=True)
        shutil.copy(CASES / "lna_rf_ac.data", bench)
        shutil.copy(CASES / "lna_rf_noise.data", bench)
    for corner in PAIR:
        for bench, name in [("rf_sweep", "rf_sweep.data"), ("detector", "detector_tran.data"),
                            ("step_power", "step_power.data")]:
            (spec / bench / corner).mkdir(parents=True)
            shutil.copy(CASES / name, spec / bench / corner)
    for sample in (1, 2, 3):
        bench = spec / "offset" / f"tt_1p20v_27c_sample_{sample}"
        bench.mkdir(parents=True)
        shutil.copy(CASES / f"offset_sample_{sample}.log", bench / "run.log")
    write_wake_logs(folder, WAKE_NS)
    return folder


def reversed_values():
    lines = (CASES / "values.csv").read_text().splitlines()
    return "\n".join([lines[0]] + lines[:0:-1]) + "\n"


def config_rows():
    return datasheet.read_config("signoff/uwb_rx.toml", ROOT)[1]


def test_values_are_read_exactly(tmp_path):
    values = datasheet.read_values(make_run(tmp_path / "run"), KNOWN)
    s11 = [item for item in values if item["row"] == "s11"]
    assert [item["corner"] for item in s11] == CORNERS
    assert s11[1]["value"] == pytest.approx(-7.6, abs=1e-12)
    trimmed = [item for item in values if item["row"] == "offset_trimmed"]
    assert [item["value"] for item in trimmed] == [-1.0, 5.0]
    assert trimmed[0]["detail"] == "3sigma of 3 samples"


@pytest.mark.parametrize("text", [None, reversed_values()], ids=["in order", "reversed"])
def test_minimum_typical_and_maximum_in_both_orders(tmp_path, text):
    run = datasheet.Run(make_run(tmp_path / "run", text), 1, KNOWN)
    rows = config_rows()
    s11 = datasheet.characterize(datasheet.characteristic_of("s11"), [run], rows, CORNERS, ["tt_1p20v_27c"])
    assert (s11["minimum"], s11["typical"], s11["maximum"]) == (-9.5, -9.5, -7.6)
    assert (s11["minimum_at"], s11["maximum_at"]) == ("tt_1p20v_27c", "ss_1p08v_70c")
    step = datasheet.characterize(datasheet.characteristic_of("detector_step"), [run], rows, CORNERS, ["tt_1p20v_27c"])
    assert (step["minimum"], step["typical"], step["maximum"]) == (25.0, 50.3, 75.9)
    assert (step["minimum_at"], step["maximum_at"]) == ("ss_1p08v_70c_rlow", "ff_1p32v_0c")


@pytest.mark.parametrize("extra", [
    "s11,tt_1p20v_27c ibias=5.5e-05,-3.0,dB,extracted\n",
    "s11,ss_1p08v_70c ibias=4.5e-05,-20.0,dB,extracted\n",
])
def test_rows_at_other_conditions_stay_apart(tmp_path, extra):
    text = (CASES / "values.csv").read_text() + extra
    run = datasheet.Run(make_run(tmp_path / "run", text), 1, KNOWN)
    s11 = datasheet.characterize(datasheet.characteristic_of("s11"), [run], config_rows(), CORNERS, ["tt_1p20v_27c"])
    assert (s11["minimum"], s11["typical"], s11["maximum"]) == (-9.5, -9.5, -7.6)
    corner, _, conditions = extra.split(",")[1].partition(" ")
    found = datasheet.row_values([run], "s11", corner, conditions)[1]
    assert [item["value"] for item in found] == [float(extra.split(",")[2])]


@pytest.mark.parametrize("text", [None, reversed_values()], ids=["in order", "reversed"])
def test_spread_and_magnitude_rows(tmp_path, text):
    run = datasheet.Run(make_run(tmp_path / "run", text), 1, KNOWN)
    rows = config_rows()
    untrimmed = datasheet.characterize(datasheet.characteristic_of("offset_untrimmed"), [run], rows, CORNERS, ["tt_1p20v_27c"])
    assert (untrimmed["minimum"], untrimmed["typical"], untrimmed["maximum"]) == (-30.0, 0.0, 30.0)
    assert untrimmed["samples"] == 3
    trimmed = datasheet.characterize(datasheet.characteristic_of("offset_trimmed"), [run], rows, CORNERS, ["tt_1p20v_27c"])
    assert trimmed["typical"] == 5.0
    code = datasheet.characterize(datasheet.characteristic_of("best_code"), [run], rows, CORNERS, ["tt_1p20v_27c"])
    assert (code["minimum"], code["typical"], code["maximum"]) == (13.0, 16.0, 19.0)


@pytest.mark.parametrize("low, high", [(-5.0, 3.0), (-3.0, 5.0)])
def test_magnitude_takes_the_larger_side(low, high):
    values = [{"value": low}, {"value": high}]
    assert datasheet.corner_figure(datasheet.characteristic_of("offset_trimmed"), values, "tt_1p20v_27c") == (5.0, 5.0, 5.0)
    assert datasheet.corner_figure(datasheet.characteristic_of("best_code"), values[::-1], "tt_1p20v_27c") == (
        min(low, high), (low + high) / 2, max(low, high))


def test_typical_only_row_needs_no_other_corner(tmp_path):
    run = datasheet.Run(make_run(tmp_path / "run"), 1, KNOWN)
    power = datasheet.characterize(datasheet.characteristic_of("power"), [run], config_rows(), CORNERS, ["tt_1p20v_27c"])
    assert power["typical"] == 5.41
    assert power["corners"] == ["tt_1p20v_27c"]


def test_missing_values_file_fails(tmp_path):
    folder = make_run(tmp_path / "run")
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv is missing"):
        datasheet.Run(folder, 1, KNOWN)


@pytest.mark.parametrize("line, message", [
    ("s11,tt_1p20v_27c,abc,dB,schematic", "not a number"),
    ("s11,tt_1p20v_27c,nan,dB,schematic", "not a finite number"),
    ("s11,tt_9p99v_27c,-9.5,dB,schematic", "unknown corner"),
    ("s11,tt_9p99v_27c ibias=5.5e-05,-9.5,dB,schematic", "unknown corner"),
    ("s11,tt_1p20v_27c,-9.5,dB", "4 fields"),
    ("s11,tt_1p20v_27c,-9.5,dB,", "empty field"),
])
def test_garbled_values_fail(tmp_path, line, message):
    text = (CASES / "values.csv").read_text() + line + "\n"
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.Run(make_run(tmp_path / "run", text), 1, KNOWN)


def test_wrong_header_fails(tmp_path):
    text = (CASES / "values.csv").read_text().replace("row,where,value", "row,corner,value", 1)
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.Run(make_run(tmp_path / "run", text), 1, KNOWN)


def test_missing_corner_fails(tmp_path):
    lines = [line for line in (CASES / "values.csv").read_text().splitlines()
             if not line.startswith("s11,ss_1p08v_0c")]
    run = datasheet.Run(make_run(tmp_path / "run", "\n".join(lines) + "\n"), 1, KNOWN)
    with pytest.raises(datasheet.DatasheetError, match="s11 has no value at ss_1p08v_0c"):
        datasheet.characterize(datasheet.characteristic_of("s11"), [run], config_rows(), CORNERS, ["tt_1p20v_27c"])


def test_conflicting_runs_fail(tmp_path):
    first = datasheet.Run(make_run(tmp_path / "first"), 1, KNOWN)
    text = (CASES / "values.csv").read_text().replace("s11,ss_1p08v_70c,-7.6", "s11,ss_1p08v_70c,-7.7")
    second = datasheet.Run(make_run(tmp_path / "second", text), 2, KNOWN)
    with pytest.raises(datasheet.DatasheetError, match="differs between"):
        datasheet.characterize(datasheet.characteristic_of("s11"), [first, second], config_rows(), CORNERS, ["tt_1p20v_27c"])


def test_unit_against_the_configuration(tmp_path):
    text = (CASES / "values.csv").read_text().replace("detector_step,tt_1p20v_27c,50.3,mV",
                                                       "detector_step,tt_1p20v_27c,50.3,V")
    run = datasheet.Run(make_run(tmp_path / "run", text), 1, KNOWN)
    with pytest.raises(datasheet.DatasheetError, match="units"):
        datasheet.characterize(datasheet.characteristic_of("detector_step"), [run], config_rows(), CORNERS, ["tt_1p20v_27c"])


def test_curve_is_read_exactly():
    columns = datasheet.read_columns(CASES / "lna_rf_ac.data", ["s11_db"])
    assert columns["scale"] == [3.1e9, 4.0e9, 5.0e9]
    assert columns["s11_db"][0] == pytest.approx(-9.6003273103, abs=1e-12)
    wave = datasheet.read_columns(CASES / "detector_tran.data", ["vout", "vport"], strict=False)
    assert max(wave["vout"]) == pytest.approx(0.0504, abs=1e-15)


def test_garbled_curves_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="line 3 has 2 values"):
        datasheet.read_columns(CASES / "garbled.data", ["s11_db"])
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_columns(tmp_path / "none.data", ["s11_db"])
    with pytest.raises(datasheet.DatasheetError, match="no column nf_db"):
        datasheet.read_columns(CASES / "lna_rf_ac.data", ["nf_db"])
    falling = tmp_path / "falling.data"
    falling.write_text(" frequency s11_db\n 5e9 -7\n 4e9 -8\n")
    with pytest.raises(datasheet.DatasheetError, match="does not rise"):
        datasheet.read_columns(falling, ["s11_db"])
    text = tmp_path / "text.data"
    text.write_text(" frequency s11_db\n 4e9 -7\n 5e9 x\n")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_columns(text, ["s11_db"])


def test_missing_or_garbled_stamp_fails(tmp_path):
    folder = make_run(tmp_path / "run")
    (folder / "run.commit").write_text("commit 052400c\ntree clean\n")
    with pytest.raises(datasheet.DatasheetError, match="lacks command"):
        datasheet.Run(folder, 1, KNOWN)
    (folder / "run.commit").write_text((CASES / "run.commit").read_text().replace("052400cc", "zz2400cc"))
    with pytest.raises(datasheet.DatasheetError, match="not a commit"):
        datasheet.Run(folder, 1, KNOWN)
    (folder / "run.commit").unlink()
    with pytest.raises(datasheet.DatasheetError, match="run.commit is missing"):
        datasheet.Run(folder, 1, KNOWN)


def test_offset_samples_match_their_row(tmp_path):
    run = datasheet.Run(make_run(tmp_path / "run"), 1, KNOWN)
    _, samples = datasheet.offset_samples([run], "tt_1p20v_27c")
    assert [sample["untrimmed_mv"] for sample in samples] == [-10.0, 0.0, 10.0]
    assert [sample["trimmed_mv"] for sample in samples] == [1.0, 2.0, 3.0]


def test_offset_samples_with_a_gap_or_another_draw_fail(tmp_path):
    folder = make_run(tmp_path / "run")
    log = folder / "spec" / "offset" / "tt_1p20v_27c_sample_3" / "run.log"
    log.write_text(log.read_text().replace("trimmed_mv = 3", "trimmed_mv = 4"))
    run = datasheet.Run(folder, 1, KNOWN)
    with pytest.raises(datasheet.DatasheetError, match="do not give the offset_trimmed row"):
        datasheet.offset_samples([run], "tt_1p20v_27c")
    shutil.rmtree(folder / "spec" / "offset" / "tt_1p20v_27c_sample_2")
    with pytest.raises(datasheet.DatasheetError, match="not numbered 1 to N"):
        datasheet.offset_samples([run], "tt_1p20v_27c")


def build_arguments(tmp_path, folder):
    page = tmp_path / "doc" / "page.rst"
    page.parent.mkdir(exist_ok=True)
    shutil.copy(CASES / "page.rst", page)
    return page, ["build", "--run", str(folder), "--config", str(ROOT / "signoff" / "uwb_rx.toml"),
                  "--page", str(page), "--doc", str(page.parent), "--mismatch-corners", "tt_1p20v_27c"]


def test_build_writes_the_table_and_stamped_plots(tmp_path):
    page, argv = build_arguments(tmp_path, make_run(tmp_path / "run"))
    assert datasheet.main(argv) == 0
    text = page.read_text()
    assert "old lines" not in text
    assert "Generated by scripts/datasheet.py" in text
    assert "   * - Detector step\n" in text
    assert "     - 25.0\n     - 50.3\n     - 75.9\n     - mV\n     - at least 20\n" in text
    assert "     - n/a\n     - 5.41\n     - n/a\n     - mW\n" in text
    assert "run 1, extracted LNA, other blocks schematic" in text
    assert "     - 0.10\n     - 0.60\n     - 6.70\n     - %\n" in text
    assert "run 1, real-number model fitted at each corner" in text
    assert "   * - Supply rejection, output move per VDD move\n" in text
    assert "     - 0.75\n     - 0.98\n     - 1.07\n     - mV/mV\n     - at most 0.1\n" in text
    assert "   * - Wake-up time\n" in text
    assert "     - 2.00\n     - 4.10\n     - 6.20\n     - ns\n     - at most 10\n" in text
    assert "   * - Standby power\n" in text
    assert "     - n/a\n     - 0.610\n     - n/a\n     - mW\n" in text
    from PIL import Image
    image = Image.open(page.parent / "datasheet_step_power.png")
    assert image.info["Software"] == "scripts/datasheet.py"
    assert "commit 052400c" in image.info["Description"]
    wake = Image.open(page.parent / "datasheet_wake.png")
    assert "bench wake, tt_1p20v_27c, ss_1p08v_70c_rlow" in wake.info["Description"]


def test_build_with_a_missing_curve_fails_and_keeps_the_page(tmp_path, capsys):
    folder = make_run(tmp_path / "run")
    (folder / "spec" / "detector" / "ss_1p08v_70c_rlow" / "detector_tran.data").unlink()
    page, argv = build_arguments(tmp_path, folder)
    assert datasheet.main(argv) == 2
    assert "detector_tran.data is missing" in capsys.readouterr().err
    assert "old lines" in page.read_text()


def test_build_with_a_missing_row_fails(tmp_path, capsys):
    lines = [line for line in (CASES / "values.csv").read_text().splitlines() if not line.startswith("startup,")]
    page, argv = build_arguments(tmp_path, make_run(tmp_path / "run", "\n".join(lines) + "\n"))
    assert datasheet.main(argv) == 2
    assert "row startup has no value at tt_1p20v_27c" in capsys.readouterr().err
    assert "old lines" in page.read_text()


def test_build_refuses_a_worst_corner_that_is_not_the_least_step(tmp_path, capsys):
    text = (CASES / "values.csv").read_text().replace("detector_step,ss_1p08v_0c,36.5",
                                                       "detector_step,ss_1p08v_0c,24.5")
    page, argv = build_arguments(tmp_path, make_run(tmp_path / "run", text))
    assert datasheet.main(argv) == 2
    assert "least detector step is at ss_1p08v_0c" in capsys.readouterr().err
    assert "old lines" in page.read_text()


def test_build_refuses_an_unknown_corner(tmp_path, capsys):
    page, argv = build_arguments(tmp_path, make_run(tmp_path / "run"))
    assert datasheet.main(argv + ["--offset-corners", "tt_1p20v_99c"]) == 2
    assert "unknown corner 'tt_1p20v_99c'" in capsys.readouterr().err


def test_wake_windows_known_answer(tmp_path):
    print("finding the EN windows of the wake case")
    run = datasheet.Run(make_run(tmp_path / "run"), 1, KNOWN)
    _, wave = datasheet.wake_wave([run], "tt_1p20v_27c")
    windows = datasheet.wake_windows(wave)
    assert [round(window["rise"] * 1e9, 3) for window in windows] == [190.05, 290.05, 390.05]
    assert [round(window["fall"] * 1e9, 3) for window in windows] == [210.05, 310.05, 410.05]
    assert [window["pulse"] for window in windows] == [False, False, True]
    quiet, pulse = datasheet.pick_windows(windows)
    assert (quiet["rise"], pulse["rise"]) == (windows[1]["rise"], windows[2]["rise"])


@pytest.mark.parametrize("order", [1, -1], ids=["quiet first", "pulse first"])
def test_pick_windows_in_both_orders(order):
    windows = [{"rise": 100e-9, "pulse": False}, {"rise": 200e-9, "pulse": False},
               {"rise": 300e-9, "pulse": True}, {"rise": 500e-9, "pulse": False}][::order]
    quiet, pulse = datasheet.pick_windows(windows)
    assert pulse["rise"] == 300e-9
    assert quiet["rise"] == 200e-9


def test_pick_windows_needs_both_kinds():
    with pytest.raises(datasheet.DatasheetError, match="0 windows with a pulse"):
        datasheet.pick_windows([{"rise": 100e-9, "pulse": False}])
    with pytest.raises(datasheet.DatasheetError, match="and 0 without"):
        datasheet.pick_windows([{"rise": 100e-9, "pulse": True}])


def test_wake_wave_from_one_file_or_two(tmp_path):
    folder = make_run(tmp_path / "run")
    run = datasheet.Run(folder, 1, KNOWN)
    _, wave = datasheet.wake_wave([run], "tt_1p20v_27c")
    assert max(wave["vout_cont"]) == pytest.approx(0.0501, abs=1e-15)
    assert max(wave["vout"]) == pytest.approx(0.0451, abs=1e-15)
    bench = folder / "spec" / "wake" / "tt_1p20v_27c"
    duty = (CASES / "wake_tran.data").read_text().splitlines()
    held = (CASES / "wake_cont.data").read_text().splitlines()
    (bench / "wake_tran.data").write_text("\n".join(" ".join(first.split()[:3] + second.split()[1:])
                                                    for first, second in zip(duty, held)) + "\n")
    (bench / "wake_cont.data").unlink()
    _, single = datasheet.wake_wave([run], "tt_1p20v_27c")
    assert single["vout_cont"] == wave["vout_cont"]
    assert single["vout"] == wave["vout"]
    (bench / "wake_tran.data").write_text("\n".join(" ".join(line.split()[:3]) for line in duty) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="wake_cont.data is missing"):
        datasheet.wake_wave([run], "tt_1p20v_27c")


def test_wake_wave_where_en_never_toggles_fails(tmp_path):
    run = datasheet.Run(make_run(tmp_path / "run"), 1, KNOWN)
    _, wave = datasheet.wake_wave([run], "tt_1p20v_27c")
    wave["en"] = [1.2] * len(wave["en"])
    with pytest.raises(datasheet.DatasheetError, match="never toggles"):
        datasheet.wake_windows(wave)


@pytest.mark.parametrize("slow", ["ss_1p08v_70c", "ff_1p32v_0c"])
def test_wake_worst_in_both_orders(tmp_path, slow):
    wake_ns = {corner: 3.0 for corner in CORNERS}
    wake_ns[slow] = 7.5
    run = datasheet.Run(make_run(tmp_path / "run", wake_values(wake_ns)), 1, KNOWN)
    assert datasheet.wake_worst([run], config_rows(), CORNERS) == slow


def test_wake_worst_tie_takes_the_least_step(tmp_path):
    steps = {corner: 40.0 for corner in CORNERS}
    steps["ss_1p08v_0c"] = 31.0
    text = wake_values({corner: 5.0 for corner in CORNERS}, steps)
    run = datasheet.Run(make_run(tmp_path / "run", text), 1, KNOWN)
    assert datasheet.wake_worst([run], config_rows(), CORNERS) == "ss_1p08v_0c"


def test_wake_figure_missing_from_its_row_fails(tmp_path):
    lines = [line for line in (CASES / "values.csv").read_text().splitlines()
             if not line.startswith("wake_time,ss_1p08v_0c,")]
    run = datasheet.Run(make_run(tmp_path / "run", "\n".join(lines) + "\n"), 1, KNOWN)
    with pytest.raises(datasheet.DatasheetError, match="row wake_time has no value at ss_1p08v_0c"):
        datasheet.characterize(datasheet.characteristic_of("wake.wake_ns"), [run], config_rows(), CORNERS,
                               ["tt_1p20v_27c"])


def test_wake_figure_without_a_row_is_read_from_its_log(tmp_path):
    rows = {name: row for name, row in config_rows().items() if not row["figure"].startswith("wake.")}
    folder = make_run(tmp_path / "run")
    run = datasheet.Run(folder, 1, KNOWN)
    wake = datasheet.characterize(datasheet.characteristic_of("wake.wake_ns"), [run], rows, CORNERS,
                                  ["tt_1p20v_27c"])
    assert (wake["minimum"], wake["typical"], wake["maximum"]) == (2.0, 4.1, 6.2)
    lines = datasheet.characteristics_lines([run], rows, CORNERS, ["tt_1p20v_27c"])
    assert "     - 2.00\n     - 4.10\n     - 6.20\n     - ns\n     - no row, reported\n" in "\n".join(lines)
    log = folder / "spec" / "wake" / "ss_1p08v_0c" / "run.log"
    log.write_text(log.read_text().replace("wake_ns = 3.0\n", "wake: output not settled\n"))
    with pytest.raises(datasheet.DatasheetError, match="has no figure wake_ns"):
        datasheet.characterize(datasheet.characteristic_of("wake.wake_ns"), [run], rows, CORNERS,
                               ["tt_1p20v_27c"])


def test_garbled_wake_wave_fails(tmp_path):
    folder = make_run(tmp_path / "run")
    held = folder / "spec" / "wake" / "tt_1p20v_27c" / "wake_cont.data"
    held.write_text(held.read_text().replace("5.0100000000e-02", "5.01OOe-02"))
    run = datasheet.Run(folder, 1, KNOWN)
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.wake_wave([run], "tt_1p20v_27c")
