import math

import numpy as np
import pytest

from diophase import wake
from diophase.phase import MeasurementError

VDD = 1.8
FREQUENCY = 2.0e8
RELEASE = 20e-9
STEP = 5e-12


def square(time, start, phase_deg, duty=0.5):
    """A clock that starts at `start`, lagging the reference by phase_deg(t)."""
    cycles = FREQUENCY * time - phase_deg / 360.0
    high = (cycles % 1.0) < duty
    return np.where((time >= start) & high, VDD, 0.0)


def waves(error_deg, start=60e-9, stop=800e-9):
    time = np.arange(0.0, stop, STEP)
    reference = 0.4 * np.sin(2 * math.pi * FREQUENCY * time)
    settled = 135.0
    phase = settled + error_deg(time)
    return time, reference, square(time, start, phase)


def write(path, time, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + list(columns.values()))
    np.savetxt(path, rows, header=" ".join(names), comments="", fmt="%.9e")


def expected_wake(error_deg, start):
    """First output edge after which every edge is within 5 deg, found from the known phase law."""
    edges = [(n + (135.0 + error_deg(n / FREQUENCY)) / 360.0) / FREQUENCY for n in range(200)]
    edges = [edge for edge in edges if edge >= start]
    good = [abs(error_deg(edge)) <= 5.0 for edge in edges]
    last_bad = max(index for index, ok in enumerate(good) if not ok)
    return edges[last_bad + 1] - RELEASE


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_wake_time_of_a_decaying_error_in_both_directions(sign):
    def error(t):
        return sign * 40.0 * np.exp(-(t - 60e-9) / 100e-9)
    time, reference, output = waves(error)
    found, settled, cycle = wake.wake_time(time, reference, output, RELEASE, VDD)
    assert found == pytest.approx(expected_wake(error, 60e-9), abs=0.6 / FREQUENCY)
    assert cycle == pytest.approx(1 / FREQUENCY, rel=1e-3)
    assert settled % 360.0 == pytest.approx(135.0, abs=0.5)


def test_wake_time_with_no_error_is_the_first_edge():
    time, reference, output = waves(lambda t: 0.0 * t, start=100e-9)
    found, _, _ = wake.wake_time(time, reference, output, RELEASE, VDD)
    first_rise = (math.ceil(100e-9 * FREQUENCY - 135.0 / 360.0) + 135.0 / 360.0) / FREQUENCY
    assert found == pytest.approx(first_rise - RELEASE, abs=20e-12)


def test_an_output_that_never_settles_fails():
    time, reference, output = waves(lambda t: 30.0 * np.sin(2 * math.pi * 3e6 * t))
    with pytest.raises(MeasurementError):
        wake.wake_time(time, reference, output, RELEASE, VDD)


def test_a_runt_pulse_is_a_missed_cycle():
    time = np.arange(0.0, 50e-9, STEP)
    reference = 0.4 * np.sin(2 * math.pi * FREQUENCY * time)
    signal = square(time, 0.0, 120.0)
    assert wake.missed_cycles(time, reference, signal, VDD, 1e-9, 49e-9) == 0
    # one whole high phase, 11.67 to 14.17 ns, reaches only 60 % of the supply
    runt = (time > 11.5e-9) & (time < 14.5e-9)
    signal = np.where(runt, np.minimum(signal, 0.6 * VDD), signal)
    assert wake.missed_cycles(time, reference, signal, VDD, 1e-9, 49e-9) == 1


@pytest.mark.parametrize("lag_deg", [10.0, 120.0, 250.0, 350.0])
def test_window_edges_do_not_count_as_missed(lag_deg):
    # any lag of the output puts a rise near one end of the window, which must not read as a lost pulse
    time = np.arange(0.0, 60e-9, STEP)
    reference = 0.4 * np.sin(2 * math.pi * FREQUENCY * time)
    signal = square(time, 0.0, lag_deg)
    assert wake.missed_cycles(time, reference, signal, VDD, 3.3e-9, 57.1e-9) == 0


def test_a_rise_under_way_at_the_window_start_is_no_missed_cycle():
    # OUT behind the tree's RC reaches 90 % about 0.3 ns after mid-level, so a rise can straddle the window's
    # first I-tap edge (15 ns here)
    time = np.arange(0.0, 60e-9, STEP)
    reference = 0.4 * np.sin(2 * math.pi * FREQUENCY * time)
    drive = square(time, 0.0, 346.0)
    signal = np.zeros_like(drive)
    for n in range(1, len(time)):
        signal[n] = signal[n - 1] + (drive[n] - signal[n - 1]) * (1 - math.exp(-STEP / 0.2e-9))
    assert 0.5 * VDD < np.interp(15e-9, time, signal) < 0.9 * VDD
    assert wake.missed_cycles(time, reference, signal, VDD, 14.9e-9, 55e-9) == 0


def test_a_clock_at_half_rate_misses_every_other_cycle():
    time = np.arange(0.0, 60e-9, STEP)
    reference = 0.4 * np.sin(2 * math.pi * FREQUENCY * time)
    slow = np.where(((FREQUENCY / 2 * time) % 1.0) < 0.5, VDD, 0.0)
    assert wake.missed_cycles(time, reference, slow, VDD, 1e-9, 59e-9) == 5


def test_cli_prints_hold_and_first_pulse(tmp_path, capsys):
    time = np.arange(0.0, 500e-9, STEP)
    reference = 0.4 * np.sin(2 * math.pi * FREQUENCY * time)
    ready_time = RELEASE + 64.5 / FREQUENCY
    output = square(time, ready_time, 300.0)
    # cut the first pulse to a third of a cycle, as an enable falling early would
    first_rise = (math.ceil(ready_time * FREQUENCY - 5 / 6) + 5 / 6) / FREQUENCY
    cut = (time >= first_rise + 1 / (3 * FREQUENCY)) & (time < first_rise + 0.5 / FREQUENCY)
    output = np.where(cut, 0.0, output)
    ready = np.where(time > ready_time, VDD, 0.0)
    path = tmp_path / "wake.dat"
    write(path, time, {"i_tap": reference, "out": output, "rdy": ready})
    assert wake.main([str(path), "--release", str(RELEASE), "--vdd", str(VDD),
                      "--windows", "402.5e-9", "482.5e-9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["hold_cycles"]) == 64
    assert float(printed["first_pulse_ratio"]) == pytest.approx(1 / 3 / 0.5, abs=0.02)
    assert int(printed["pulse_deficit"]) == 0


def test_cli_fails_on_a_missing_column(tmp_path, capsys):
    time = np.arange(0.0, 10e-9, STEP)
    path = tmp_path / "wake.dat"
    write(path, time, {"i_tap": np.sin(time), "out": np.cos(time)})
    assert wake.main([str(path), "--release", "0", "--vdd", str(VDD)]) == 1
    assert "no column rdy" in capsys.readouterr().err


def test_settle_and_start_times():
    time = np.arange(0.0, 600e-9, STEP)
    line = 0.7 * (1 - np.exp(-np.maximum(time - RELEASE, 0.0) / 30e-9))
    # 1 % of final is reached after ln(100) time constants
    assert wake.settle_time(time, line, RELEASE) == pytest.approx(30e-9 * math.log(100), rel=0.01)
    envelope = 1 - np.exp(-np.maximum(time - RELEASE, 0.0) / 20e-9)
    tap = 0.4 * envelope * np.sin(2 * math.pi * FREQUENCY * time)
    assert wake.start_time(time, tap, RELEASE) == pytest.approx(20e-9 * math.log(2), abs=1 / FREQUENCY)
    ramp = 1e6 * time
    with pytest.raises(MeasurementError):
        wake.settle_time(time, ramp, RELEASE)
