"""Timing of the calibration logic, as every bench with the logic in d_cosim drives and reads it."""

import math

from selection import SELECTED

CLOCK_HZ = 32768
TCLK = 1 / CLOCK_HZ
TONE_CLOCKS = SELECTED.tone_clocks
PERIOD = TONE_CLOCKS * TCLK
STROBE_CLOCKS = SELECTED.strobe_clocks
SYNCHRONISER_CLOCKS = 2

# reset release of each bench
CALIBRATE_RELEASE = 0.5e-3
OFFSET_RELEASE = 0.1e-3

# the sequence after two clocks of reset synchroniser and one of start, in tone periods: settle, a
# pair of passes of 6 bits of 8 periods, hold; each repeat adds a pair of passes
SETTLE_PERIODS = 32
BIT_PERIODS = 8
HOLD_PERIODS = 32
PAIR_CLOCKS = TONE_CLOCKS * 2 * 6 * BIT_PERIODS
SEQUENCE_CLOCKS = SYNCHRONISER_CLOCKS + 1 + TONE_CLOCKS * (SETTLE_PERIODS + HOLD_PERIODS) + PAIR_CLOCKS

# the logic saw each edge of the earlier bench clock, a 2 ns pulse edge through a buf_2 and a 1 ns
# bridge, this long after the pulse began to rise; the digital clock keeps that phase
CLOCK_DELAY = 2.2e-9


def edges(release, synchroniser=SYNCHRONISER_CLOCKS):
    """First tone rising edge: the logic leaves reset on the synchroniser's last clock edge after
    reset is released, and the tone rises on the next."""
    first = math.ceil((release - TCLK / 2) / TCLK) + synchroniser
    return TCLK / 2 + first * TCLK


def strobes(first_edge, stop):
    """Strobe rising edges from the tone edge first_edge until stop, at the strobe clocks of every
    tone period."""
    times = []
    period = 0
    while True:
        for clock in STROBE_CLOCKS:
            time = first_edge + period * PERIOD + clock * TCLK
            if time >= stop:
                return times
            times.append(time)
        period += 1


def clock():
    """CLK straight into d_cosim as a digital clock, rising at TCLK / 2 plus CLOCK_DELAY and then
    every TCLK.

    CLK reaches nothing but the logic, so an analog clock would only add time points at its
    edges. d_osc with a constant control keeps no analog waveform at all. Its edges land on its
    phase alone and it ignores its rise and fall delays here, so the delay is set as a phase lag.
    """
    lag_degrees = CLOCK_DELAY * CLOCK_HZ * 360
    return [
        "vclk_control clk_control 0 0",
        "aclk clk_control clk logic_clock",
        f".model logic_clock d_osc cntl_array=[0 1] freq_array=[{CLOCK_HZ} {CLOCK_HZ}] duty_cycle=0.5 "
        f"init_phase={-lag_degrees:.9g} rise_delay=1e-12 fall_delay=1e-12",
    ]

