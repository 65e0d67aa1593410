import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import convergence  # noqa: E402


def write_log(folder, bench, where, text):
    path = folder / "spec" / bench / where / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def test_figures_reads_names_and_fails_on_garbled_lines(tmp_path):
    log = write_log(tmp_path, "offset", "tt", "note: a remark\noffset_pct = 1.25\ncode = 24\n")
    assert convergence.figures(log) == {"offset_pct": 1.25, "code": 24.0}
    log.write_text("offset_pct = 1.25\noffset_pct is high\n")
    with pytest.raises(ValueError):
        convergence.figures(log)
    with pytest.raises(FileNotFoundError):
        convergence.figures(tmp_path / "missing.log")


def test_calibrate_holds_half_a_code_and_fc_within_0p3_percent():
    ci = {"code": 24, "half": 1, "fc_hz": 4100.0}
    rows = convergence.compare("calibrate", ci, {"code": 24, "half": 0, "fc_hz": 4090.0})
    assert [row[0] for row in rows] == ["setting", "fc_hz"]
    assert rows[0][3] == pytest.approx(0.5) and rows[0][-1]
    assert rows[1][3] == pytest.approx(10 / 4090) and rows[1][-1]
    rows = convergence.compare("calibrate", ci, {"code": 23, "half": 1, "fc_hz": 4000.0})
    assert not rows[0][-1] and not rows[1][-1]
    # the same pair in the other order gives the same verdicts
    rows = convergence.compare("calibrate", {"code": 23, "half": 1, "fc_hz": 4000.0}, ci)
    assert rows[0][3] == pytest.approx(-1.0) and not rows[0][-1] and not rows[1][-1]


def test_offset_holds_one_trim_unit():
    assert convergence.compare("offset", {"offset_pct": 1.6}, {"offset_pct": 1.0})[0][-1]
    assert not convergence.compare("offset", {"offset_pct": 2.6}, {"offset_pct": 1.0})[0][-1]
    assert not convergence.compare("offset", {"offset_pct": 1.0}, {"offset_pct": 2.6})[0][-1]


def test_main_needs_both_folders(tmp_path, capsys):
    ci, reference = tmp_path / "ci", tmp_path / "reference"
    write_log(ci, "offset", "tt", "offset_pct = 1.2\n")
    with pytest.raises(FileNotFoundError):
        convergence.main(ci, reference)
    write_log(reference, "offset", "tt", "offset_pct = 1.0\n")
    convergence.main(ci, reference)
    assert "not_converged = 0" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        convergence.main(tmp_path / "empty", reference)
