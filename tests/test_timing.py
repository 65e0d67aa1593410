import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import timing  # noqa: E402


def test_first_tone_edge_follows_the_reset_synchroniser():
    # reset released at 0.5 ms: first clock edge at 503.540 us, the tone rises two edges later
    assert timing.edges(0.5e-3) == pytest.approx(564.5751953125e-6, abs=1e-12)
    assert timing.edges(0.5e-3, synchroniser=0) == pytest.approx(503.5400390625e-6, abs=1e-12)
    # a release just after an edge waits for the next one
    assert timing.edges(timing.TCLK / 2 + 1e-9, synchroniser=0) == pytest.approx(1.5 * timing.TCLK, abs=1e-12)


def test_each_bench_keeps_its_release():
    assert timing.edges(timing.CALIBRATE_RELEASE) == pytest.approx(564.5751953125e-6, abs=1e-12)
    assert timing.edges(timing.OFFSET_RELEASE) == pytest.approx(timing.TCLK * 5.5, abs=1e-12)


def test_sequence_and_repeat_in_clocks():
    # 3 clocks of synchroniser and start, 32 periods of settling, 96 of passes and 32 of hold
    assert timing.SEQUENCE_CLOCKS == 1283
    assert timing.PAIR_CLOCKS == 768
    assert timing.PAIR_CLOCKS * timing.TCLK == pytest.approx(23.4375e-3)
    assert timing.PERIOD == pytest.approx(1 / 4096)


def test_strobes_fall_at_clocks_two_and_six_of_each_period():
    first = 1e-3
    found = timing.strobes(first, first + 2 * timing.PERIOD)
    assert found == pytest.approx([first + clock * timing.TCLK for clock in (2, 6, 10, 14)], abs=1e-15)
    # the late strobe of a period is never before its early one, and the stop cuts between them
    cut = timing.strobes(first, first + 4 * timing.TCLK)
    assert cut == pytest.approx([first + 2 * timing.TCLK])
    assert timing.strobes(first, first) == []


def test_clock_is_a_digital_source_at_the_clock_frequency():
    lines = timing.clock()
    model = next(line for line in lines if line.startswith(".model"))
    assert " d_osc " in model
    assert "freq_array=[32768 32768]" in model
    assert "duty_cycle=0.5" in model
    # a negative phase delays every edge: 2.2 ns of 30.5 us is 0.02595 degrees
    lag = float(model.split("init_phase=")[1].split()[0])
    assert lag == pytest.approx(-0.025952256, rel=1e-6)
    assert lag / 360 / 32768 == pytest.approx(-timing.CLOCK_DELAY)
    instance = next(line for line in lines if line.startswith("aclk"))
    assert instance.split()[2] == "clk"
    assert not any(" pulse(" in line for line in lines)
