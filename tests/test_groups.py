import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import groups

TEXT = """* two groups and two single devices
xa d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
xb d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc d g s b sky130_fd_pr__pfet_01v8 w=1 l=4 m=68 mult=68
xd d g s b sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2
"""


def test_groups_are_the_instances_with_m_above_one():
    found = groups.groups(TEXT)
    assert [(name, model, count) for name, model, _, count in found] == [
        ("xa", "sky130_fd_pr__nfet_01v8", 32), ("xc", "sky130_fd_pr__pfet_01v8", 68)]
    assert found[0][2] == "w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"


def test_group_without_its_mismatch_scale_fails():
    with pytest.raises(ValueError):
        groups.groups("xa d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=8\n")
    with pytest.raises(ValueError):
        groups.groups("xa d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=8 mult=4\n")


def test_deck_draws_each_group_beside_its_units():
    found = groups.groups(TEXT)
    lines = groups.deck(found, 1.8)
    assert "xg0 dg0 g0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32" in lines
    assert sum(line.startswith("xu0_") for line in lines) == 32
    assert sum(line.startswith("xu1_") for line in lines) == 68
    assert any(line.startswith("xg1 dg1 g1 vdd vdd sky130_fd_pr__pfet_01v8") for line in lines)


def test_errors_and_worst_in_either_order():
    found = [("xa", "m", "", 2), ("xb", "m", "", 2)]
    text = "i(vdg0) = -1.01e-08\ni(vdu0) = -1.00e-08\ni(vdg1) = -0.97e-08\ni(vdu1) = -1.00e-08\n"
    result = groups.errors(found, text)
    assert result[0][1] == pytest.approx(0.01) and result[1][1] == pytest.approx(-0.03)
    assert groups.worst(result)[0] == "xb"
    assert groups.worst(list(reversed(result)))[0] == "xb"


def test_missing_print_or_no_group_fails():
    with pytest.raises(SystemExit):
        groups.errors([("xa", "m", "", 2)], "i(vdg0) = 1e-9\n")
    with pytest.raises(ValueError):
        groups.worst([])
