"""Tests of the shared readers of signoff's output and of wrdata files."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import signoff_output  # noqa: E402


def printer(text, exit_code=0):
    return [sys.executable, "-c", f"import sys; print({text!r}); sys.exit({exit_code})"]


def test_measured_rows_known_answer():
    rows = signoff_output.measured_rows(printer("row power, met: 5.41 mW (at most 8) at tt_1p20v_27c"), "test")
    assert rows == [("power", "met", "5.41 mW (at most 8) at tt_1p20v_27c")]


def test_measured_rows_keeps_a_missed_row():
    text = "row detector_step, missed: 19 mV (at least 20) at ss_1p08v_70c"
    rows = signoff_output.measured_rows(printer(text, 1), "test")
    assert rows[0][:2] == ("detector_step", "missed")


def test_measured_rows_refuses_a_row_not_measured():
    text = "row detector_step, not measured: the run failed at ss_1p08v_70c"
    with pytest.raises(ValueError, match="row detector_step not measured"):
        signoff_output.measured_rows(printer(text, 1), "test", ValueError)


def test_measured_rows_refuses_a_crash():
    with pytest.raises(signoff_output.OutputError, match="exit code 2"):
        signoff_output.measured_rows(printer("SIGNOFF ERROR", 2), "test")


def test_read_columns_known_answer(tmp_path):
    path = tmp_path / "curve.data"
    path.write_text(" frequency gain\n 1e9 2.5\n 2e9 -1.25\n")
    header, columns = signoff_output.read_columns(path, ["gain"])
    assert header == ["frequency", "gain"]
    assert columns["gain"] == [2.5, -1.25]


@pytest.mark.parametrize("text, message", [
    ("", "fewer than two points"),
    (" frequency gain\n 1e9 2.5\n 2e9\n", "line 3 has 1 values"),
    (" frequency gain\n 1e9 2.5\n 2e9 nan\n", "not a finite number"),
    (" frequency loss\n 1e9 2.5\n 2e9 1\n", "no column gain"),
])
def test_read_columns_refuses_bad_files(tmp_path, text, message):
    path = tmp_path / "curve.data"
    path.write_text(text)
    with pytest.raises(signoff_output.OutputError, match=message):
        signoff_output.read_columns(path, ["gain"])


def test_read_columns_refuses_a_missing_file(tmp_path):
    with pytest.raises(signoff_output.OutputError, match="missing"):
        signoff_output.read_columns(tmp_path / "none.data", ["gain"])


def test_source_commit_marks_changes_under_its_paths_only(tmp_path):
    def git(*words):
        subprocess.run(["git", *words], cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "a.spice").write_text("* a\n")
    (tmp_path / "notes.txt").write_text("n\n")
    git("add", ".")
    git("-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", "c")
    commit = signoff_output.source_commit(tmp_path, ("cells",))
    assert commit and " " not in commit
    (tmp_path / "notes.txt").write_text("changed\n")
    assert signoff_output.source_commit(tmp_path, ("cells",)) == commit
    (tmp_path / "cells" / "a.spice").write_text("* b\n")
    assert signoff_output.source_commit(tmp_path, ("cells",)) == f"{commit} with uncommitted changes to cells"


def test_source_commit_outside_git(tmp_path):
    assert signoff_output.source_commit(tmp_path, ("cells",)) == "outside git"
