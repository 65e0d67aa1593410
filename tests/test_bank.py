import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bank
import bank_calibrate
import bank_power


def test_flattened_gives_every_block_its_own_sensed_supply():
    lines, blocks = bank.flattened()
    instances = [line for line in lines if line.startswith("x")]
    assert len(instances) == len(blocks) == 11
    for line, name in zip(instances, blocks):
        fields = line.split()
        assert fields[1:3] == [f"vdd_{name}", "0"]
        assert f"vsense_{name} vdd vdd_{name} 0" in lines
    assert not any(" vss" in line for line in lines)
    assert "xenvelopeb vdd_envelopeb 0" in " ".join(lines)


def test_flattened_refuses_a_block_without_its_supply_first(tmp_path, monkeypatch):
    netlist = tmp_path / "abc_bank.spice"
    netlist.write_text(".subckt abc_bank vdd vss a\nxone vss vdd a cell\n.ends abc_bank\n")
    monkeypatch.setattr(bank, "BANK", netlist)
    with pytest.raises(SystemExit):
        bank.flattened()


def test_settings_and_codes():
    levels = bank.settings(37, 5, half_b=1, trim=33)
    assert [levels[f"code_a{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 1]
    assert bank_calibrate.code(levels, "a") == 37
    assert bank_calibrate.code(levels, "b") == 5
    assert levels["half_a"] == 0 and levels["half_b"] == 1 and levels["done"] == 1
    assert levels["trim0"] == 1 and levels["trim5"] == 1 and levels["trim1"] == 0
    assert levels["cal_en"] == levels["strobe"] == levels["hold"] == 0


def test_outputs_follow_the_wrappers_vector():
    assert len(bank.OUTPUTS) == 27
    assert bank.OUTPUTS[0] == "code_a5" and bank.OUTPUTS[6] == "half_a" and bank.OUTPUTS[14] == "done"
    assert bank.OUTPUTS[-1] == "trim0"


def test_each_sweep_starts_from_the_microphone_alone():
    lines = bank.band_sweeps("bank_ac_b", "b")
    first = lines.index("ac dec 40 100 100k")
    assert {"alter imic acmag=1", "alter iband_a acmag=0", "alter iband_b acmag=0"} <= set(lines[:first])
    assert lines.index("alter iband_b acmag=1") > first
    assert "wrdata bank_ac_b_z.txt v(xbank.band_a_b)" in lines


LOG = """
vsense_bias = 2.0e-08
vsense_filtera = 3.0e-08
vdd = -5.0e-08
"""


def test_power_table_adds_up():
    currents, total = bank_power.table(LOG, ["bias", "filtera"])
    assert total == pytest.approx(5e-8)
    assert currents["filtera"] == pytest.approx(3e-8)


def test_power_table_refuses_a_missing_block_or_a_wrong_sum():
    with pytest.raises(SystemExit):
        bank_power.table(LOG, ["bias"])
    with pytest.raises(SystemExit):
        bank_power.table(LOG, ["bias", "filtera", "envelopea"])
