import math

import numpy as np
import pytest

from diophase import start
from diophase.phase import MeasurementError

VDD = 1.8
FREQUENCY = 2.5e8
RELEASE = 20e-9
STEP = 5e-12


def tone(time):
    return 0.4 * np.sin(2 * math.pi * FREQUENCY * time)


def clock(time, begin, stuck_high=None):
    """A full-swing clock from `begin`, optionally stuck high over an interval."""
    high = ((FREQUENCY * time - 0.3) % 1.0) < 0.5
    level = np.where((time >= begin) & high, VDD, 0.0)
    if stuck_high is not None:
        level[(time >= stuck_high[0]) & (time < stuck_high[1])] = VDD
    return level


def expected(begin):
    """First rise of the clock at or after `begin`."""
    n = math.ceil(FREQUENCY * begin - 0.3)
    return (n + 0.3) / FREQUENCY - RELEASE


def test_clean_start():
    time = np.arange(0.0, 300e-9, STEP)
    found = start.clock_start(time, tone(time), clock(time, 60e-9), VDD, RELEASE)
    assert found == pytest.approx(expected(60e-9), abs=20e-12)


def test_early_level_that_stays_high_is_not_a_start():
    # the clock rises at 25 ns and stays high until 50 ns: only the toggling from 50 ns counts
    time = np.arange(0.0, 300e-9, STEP)
    level = clock(time, 50e-9, stuck_high=(25e-9, 50e-9))
    found = start.clock_start(time, tone(time), level, VDD, RELEASE)
    assert found > 50e-9 - RELEASE
    assert found < 50e-9 - RELEASE + 2 / FREQUENCY


def test_runt_pulse_moves_the_start_later():
    time = np.arange(0.0, 300e-9, STEP)
    clean = start.clock_start(time, tone(time), clock(time, 40e-9), VDD, RELEASE)
    # a cycle whose pulse only reaches half the supply has no full-swing rise
    level = clock(time, 40e-9)
    cycle = 1 / FREQUENCY
    gap = (time > 80e-9) & (time < 80e-9 + cycle)
    level[gap] = np.minimum(level[gap], 0.5 * VDD)
    late = start.clock_start(time, tone(time), level, VDD, RELEASE)
    assert clean == pytest.approx(expected(40e-9), abs=20e-12)
    assert late > 80e-9 - RELEASE


def test_clock_that_never_starts_fails():
    time = np.arange(0.0, 300e-9, STEP)
    with pytest.raises(MeasurementError):
        start.clock_start(time, tone(time), np.zeros_like(time), VDD, RELEASE)


def test_clock_at_half_the_rate_fails():
    time = np.arange(0.0, 300e-9, STEP)
    level = np.where(((FREQUENCY / 2 * time) % 1.0) < 0.5, VDD, 0.0)
    with pytest.raises(MeasurementError):
        start.clock_start(time, tone(time), level, VDD, RELEASE)
