import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import summarise  # noqa: E402


def sample(folder, name, text):
    (folder / name).mkdir()
    if text is not None:
        (folder / name / "command.log").write_text(text)


def test_table_marks_misses_both_ways_and_failed_runs(tmp_path):
    sample(tmp_path, "slow_cold_sample_2", "note: x\nfc_err_pct = 6.5\ncode = 12\n")
    sample(tmp_path, "slow_cold_sample_1", "fc_err_pct = -0.4\ncode = 11\n")
    sample(tmp_path, "slow_cold_sample_3", "fc_err_pct = -5.2\ncode = 40\n")
    sample(tmp_path, "slow_cold_sample_10", None)
    sample(tmp_path, "fast_hot_sample_1", "fc_err_pct = 9\ncode = 40\n")
    found = summarise.samples(tmp_path, "slow_cold")
    assert list(found) == [1, 2, 3, 10]
    lines, misses = summarise.table(found, ["fc_err_pct", "code"], limit=5.0)
    assert misses == [2, 3, 10]
    assert lines[2] == "| 1 | -0.4 | 11 | met |"
    assert lines[3] == "| 2 | 6.5 | 12 | missed |"
    assert lines[5].endswith("failed: no figures |")


def test_last_value_of_a_name_counts_and_garbage_fails():
    assert summarise.figures("code = 3\ncode = 5\n") == {"code": 5.0}
    with pytest.raises(ValueError):
        summarise.figures("code = 3x\n")
    with pytest.raises(ValueError):
        summarise.figures("code = nan\n")


def test_no_samples_of_the_corner_fails(tmp_path):
    sample(tmp_path, "tt", "code = 1\n")
    with pytest.raises(ValueError):
        summarise.samples(tmp_path, "slow_cold")
