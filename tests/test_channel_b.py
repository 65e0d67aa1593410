import importlib
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))
import channel  # noqa: E402
import loops_deck  # noqa: E402
import measure  # noqa: E402
import selection  # noqa: E402
import timing  # noqa: E402

MODULES = (selection, timing, channel, loops_deck)


@pytest.fixture
def bench_b(monkeypatch):
    monkeypatch.setattr(sys, "argv", [str(BENCHES / "ac.py"), "--channel", "b"])
    for module in MODULES:
        importlib.reload(module)
    yield
    monkeypatch.undo()
    for module in MODULES:
        importlib.reload(module)


def leaf_parameters(top):
    """{cell: parameters} of the instances in a channel top that pass parameters to their leaf."""
    found = {}
    for line in (ROOT / "spice" / f"{top}.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x") and "=" in fields[-1]:
            given = [field for field in fields if "=" in field]
            found[fields[-len(given) - 1]] = " ".join(given)
    return found


# option

def test_default_is_channel_a():
    assert selection.parse([]) is selection.CHANNELS["a"]
    assert selection.parse(["--channel", "b"]) is selection.CHANNELS["b"]


def test_unknown_channel_or_argument_fails():
    for arguments in (["--channel", "c"], ["--channel"], ["--chan", "b"], ["b"]):
        with pytest.raises(SystemExit):
            selection.parse(arguments)


def test_importers_other_than_benches_keep_channel_a():
    assert selection.SELECTED.name == "a"


# channel a as before

def test_channel_a_is_unchanged():
    assert channel.TARGET_HZ == 4096.0
    assert timing.TONE_CLOCKS == 8
    assert timing.STROBE_CLOCKS == (2, 6)
    assert timing.PERIOD == 1 / 4096
    assert channel.channel_instance()[0].endswith(" abc_channel")
    assert channel.LOGIC_LIBRARY == ROOT / "build/cosim/abc_calibration_cosim.so"
    assert channel.OFFSET_LOGIC_LIBRARY == ROOT / "build/cosim_offset/abc_calibration_cosim.so"
    assert channel.TONE_STEP == "0.5u"
    assert loops_deck.body() == loops_deck.BODY.rstrip("\n").split("\n")


# channel b

def test_channel_b_timing(bench_b):
    assert channel.TARGET_HZ == 2048.0
    assert timing.TONE_CLOCKS == 16
    assert timing.PERIOD == pytest.approx(1 / 2048)
    # strobes at a quarter and three quarters of every period
    first = 1e-3
    found = timing.strobes(first, first + 2 * timing.PERIOD)
    assert found == pytest.approx([first + clock * timing.TCLK for clock in (4, 12, 20, 28)], abs=1e-15)
    # the sequence counted in its own periods: 3 clocks, 32 + 32 periods of settle and hold, 96 of passes
    assert timing.SEQUENCE_CLOCKS == 3 + 16 * (32 + 32 + 96)
    assert timing.PAIR_CLOCKS * timing.TCLK == pytest.approx(46.875e-3)


def test_channel_b_top_and_logic(bench_b, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    assert channel.includes()[-1] == f'.include "{ROOT / "spice/abc_channel_b.spice"}"'
    assert channel.channel_instance()[0].endswith(" abc_channel_b")
    assert channel.LOGIC_LIBRARY == ROOT / "build/cosim_b/abc_calibration_cosim.so"
    assert channel.OFFSET_LOGIC_LIBRARY == ROOT / "build/cosim_b_offset/abc_calibration_cosim.so"
    assert channel.TONE_STEP == "1u"


def test_loops_deck_passes_the_parameters_of_the_top(bench_b):
    body = "\n".join(loops_deck.body())
    assert re.search(r"(?m) abc_bias dac_units=2$", body)
    assert re.search(r"(?m) abc_envelope_core mean_caps=2$", body)
    assert len(loops_deck.body()) == len(loops_deck.BODY.rstrip("\n").split("\n"))


def test_leaf_parameters_follow_each_top():
    assert leaf_parameters("abc_channel") == selection.CHANNELS["a"].leaf_parameters == {}
    assert leaf_parameters("abc_channel_b") == selection.CHANNELS["b"].leaf_parameters


# records with a repeated time point, as ngspice writes where an event meets a breakpoint

def tone_record(fraction, periods=6, points=400):
    period = timing.PERIOD
    time = np.linspace(0.0, periods * period, periods * points + 1)
    current = 20e-9 * (1 + fraction * np.sin(2 * np.pi * time / period))
    tone = np.where(time % period < period / 2, 1.8, 0.0)
    tone[0] = 0.0
    return time, current, tone


def test_a_repeated_time_point_keeps_the_ripple():
    time, current, tone = tone_record(0.01)
    ripple, mean = measure.quadrature_ripple(time, current, tone, 1.8)
    assert ripple == pytest.approx(0.01, rel=0.01)
    middle = len(time) // 2
    repeated = [np.insert(vector, middle, vector[middle]) for vector in (time, current, tone)]
    assert measure.quadrature_ripple(*repeated, 1.8) == pytest.approx((ripple, mean))


def test_a_falling_time_point_fails():
    time, current, tone = tone_record(0.01)
    time[len(time) // 2] = time[len(time) // 2 - 2]
    with pytest.raises(ValueError):
        measure.quadrature_ripple(time, current, tone, 1.8)
