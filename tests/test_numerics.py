import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import numerics  # noqa: E402


def test_ci_settings_by_default(monkeypatch):
    monkeypatch.delenv("ABC_NUMERICS", raising=False)
    assert numerics.options() == [".option klu", ".option reltol=0.0001"]
    assert numerics.tran(0.05, uic=True) == ["set xtrtol=1", "tran 2u 0.05 0 2u uic"]


def test_reference_tightens_reltol_and_step(monkeypatch):
    monkeypatch.setenv("ABC_NUMERICS", "reference")
    assert ".option reltol=0.0001" in numerics.options()
    assert numerics.tran(0.005) == ["set xtrtol=1", "tran 2u 0.005 0 0.2u"]


def test_unknown_setting_fails(monkeypatch):
    monkeypatch.setenv("ABC_NUMERICS", "loose")
    with pytest.raises(SystemExit):
        numerics.tran(0.005)


def test_trtol_follows_the_chosen_numerics(monkeypatch):
    monkeypatch.delenv("ABC_NUMERICS", raising=False)
    assert numerics.trtol() == numerics.CI_TRTOL
    monkeypatch.setenv("ABC_NUMERICS", "reference")
    assert numerics.trtol() == numerics.REFERENCE_TRTOL == 1
