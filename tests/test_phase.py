import math
from pathlib import Path

import numpy as np
import pytest

from diophase import phase, plots

CASES = Path(__file__).parent / "cases"
FREQUENCY = 250e6
CYCLE = 1 / FREQUENCY
VDD = 1.8
STEP = 10 * CYCLE
START = 20 * CYCLE


def clock(time, delays_deg, duty=0.5, edge=50e-12):
    """A trapezoid clock whose rising mid-level crossing in cycle k lies delays_deg(k) after k * CYCLE."""
    cycles = int(time[-1] / CYCLE) + 2
    points, levels = [], []
    for k in range(-1, cycles):
        rise = k * CYCLE + delays_deg(k) / 360.0 * CYCLE
        fall = rise + (duty(k) if callable(duty) else duty) * CYCLE
        points += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0.0, VDD, VDD, 0.0]
    order = np.argsort(points)
    return np.interp(time, np.array(points)[order], np.array(levels)[order])


def rotation_waves(errors=None, offset=40.0, duty=0.5, codes=32, duties=None):
    """duties: a duty cycle for some codes, from the cycle in which the code starts; duty for the others."""
    errors, duties = errors or {}, duties or {}
    time = np.arange(0, START + codes * STEP + 2 * CYCLE, 4e-12)

    def code_of(k):
        return min(max(int((k * CYCLE - START) // STEP), 0), codes - 1)

    def delay(k):
        code = code_of(k)
        return (code * phase.STEP_DEG + offset + errors.get(code, 0.0)) % 360.0

    reference = 0.4 * np.sin(2 * math.pi * FREQUENCY * time)
    return phase.Waveforms(time, reference, clock(time, delay, lambda k: duties.get(code_of(k), duty)))


def measure(waves, codes=32):
    return phase.rotation(waves, START, STEP, codes, 4, 0.0, VDD / 2)


def single_phase(reference, output, time):
    return measure(phase.Waveforms(time, reference, output), codes=1).codes[0].phase_deg


def test_ideal_rotation_has_no_error():
    result = measure(rotation_waves())
    assert result.rms_error_deg < 0.05
    assert result.offset_deg == pytest.approx(40.0, abs=0.05)
    assert result.period_s == pytest.approx(CYCLE, rel=1e-4)
    for code in result.codes:
        assert code.phase_deg == pytest.approx((code.code * 11.25 + 40.0) % 360, abs=0.05)


def test_known_offset_in_both_orders():
    time = np.arange(0, START + STEP + 2 * CYCLE, 2e-12)
    sine = 0.4 * np.sin(2 * math.pi * FREQUENCY * time)
    late = 0.4 * np.sin(2 * math.pi * FREQUENCY * time - math.radians(40.0))
    forward = single_phase(sine, VDD / 2 + late, time)
    backward = single_phase(late, VDD / 2 + sine, time)
    assert forward == pytest.approx(40.0, abs=0.05)
    assert backward == pytest.approx(320.0, abs=0.05)
    assert phase.wrap(backward) == pytest.approx(-40.0, abs=0.05)


def test_inverted_reference_moves_every_phase_by_half_a_cycle():
    waves = rotation_waves(offset=25.0)
    plain = measure(waves)
    swapped = measure(phase.Waveforms(waves.time, -waves.reference, waves.output))
    for one, other in zip(plain.codes, swapped.codes):
        assert phase.wrap(one.phase_deg - other.phase_deg) == pytest.approx(-180.0, abs=0.05) or \
            phase.wrap(one.phase_deg - other.phase_deg) == pytest.approx(180.0, abs=0.05)
    assert swapped.offset_deg == pytest.approx((25.0 + 180.0) % 360, abs=0.05)
    assert swapped.rms_error_deg < 0.05


def test_offset_that_carries_codes_past_a_whole_cycle():
    result = measure(rotation_waves(offset=200.0, errors={3: 1.0, 27: -1.0}))
    assert result.offset_deg == pytest.approx(200.0, abs=0.05)
    assert result.codes[3].error_deg == pytest.approx(1.0, abs=0.05)
    assert result.codes[27].error_deg == pytest.approx(-1.0, abs=0.05)
    assert result.rms_error_deg == pytest.approx(math.sqrt(2 / 32), abs=0.01)


@pytest.mark.parametrize("first, second, worst", [(2.0, -3.0, 20), (3.0, -2.0, 5)])
def test_worst_code_in_both_orders(first, second, worst):
    result = measure(rotation_waves(errors={5: first, 20: second}))
    assert result.worst_code == worst
    # the common offset takes a 32nd of the sum, in the worst code's direction
    assert result.max_error_deg == pytest.approx(3.0 - abs(first + second) / 32, abs=0.01)


def test_rms_of_a_known_pattern():
    errors = {code: (1.0 if code % 2 else -1.0) for code in range(32)}
    result = measure(rotation_waves(errors=errors))
    assert result.rms_error_deg == pytest.approx(1.0, abs=0.02)
    assert result.max_error_deg == pytest.approx(1.0, abs=0.02)


def test_duty_cycle():
    assert measure(rotation_waves(duty=0.4)).duty_pct == pytest.approx(40.0, abs=0.1)
    assert measure(rotation_waves(duty=0.53)).duty_pct == pytest.approx(53.0, abs=0.1)


@pytest.mark.parametrize("duty", [0.3, 0.45, 0.62])
def test_duty_of_a_known_signal(duty):
    # uneven duties, so swapped edges or a factor of two would show
    result = measure(rotation_waves(duty=duty, offset=130.0))
    for code in result.codes:
        assert code.duty_pct == pytest.approx(100.0 * duty, abs=0.05)
        assert code.duty_cycles >= 3
    assert result.duty_pct == pytest.approx(100.0 * duty, abs=0.05)
    assert result.duty_mean_pct == pytest.approx(100.0 * duty, abs=0.05)


def test_duty_of_hand_made_cycles():
    # square pulses high from 1.0 to 1.3 ns of every 4 ns cycle
    time = np.arange(0.0, 40e-9, 1e-12)
    within = time % CYCLE
    output = np.where((within > 1.0e-9) & (within < 1.3e-9), VDD, 0.0)
    high = phase.duty(time, output, VDD / 2, 0.0, 40e-9)
    assert len(high) == 9
    assert np.allclose(high, 0.3e-9 / CYCLE, atol=1e-3)
    # the same cycles inverted: low for 0.3 ns
    inverted = phase.duty(time, VDD - output, VDD / 2, 0.0, 40e-9)
    assert np.allclose(inverted, 1.0 - 0.3e-9 / CYCLE, atol=1e-3)


@pytest.mark.parametrize("duties, worst", [
    # worst above 50 %, in both orders of the codes
    ({5: 0.55, 20: 0.47}, 5),
    ({5: 0.47, 20: 0.55}, 20),
    # worst below 50 %, in both orders
    ({5: 0.52, 20: 0.44}, 20),
    ({5: 0.44, 20: 0.52}, 5),
])
def test_duty_is_the_worst_code(duties, worst):
    result = measure(rotation_waves(duties=duties))
    assert result.duty_worst_code == worst
    assert result.duty_pct == pytest.approx(100.0 * duties[worst], abs=0.05)
    for code in result.codes:
        assert code.duty_pct == pytest.approx(100.0 * duties.get(code.code, 0.5), abs=0.05)
    expected_mean = 100.0 * (30 * 0.5 + sum(duties.values())) / 32
    assert result.duty_mean_pct == pytest.approx(expected_mean, abs=0.05)
    # the phase follows the rising edges only, which the duty does not move
    assert result.rms_error_deg < 0.05


@pytest.mark.parametrize("level", [0.0, VDD])
def test_a_missing_pulse_in_a_code_fails(level):
    # one pulse of code 9's last four held low, or one low time held high: three edges still give a phase, but
    # the double cycle would read 25 or 75 % duty
    waves = rotation_waves(offset=0.0)
    held = waves.output.copy()
    # code 9 rises 101.25 deg into each cycle and falls half a cycle later
    rise = START + 10 * STEP - 3 * CYCLE + 9 * phase.STEP_DEG / 360.0 * CYCLE
    if level == 0.0:
        span = (waves.time > rise - 0.2 * CYCLE) & (waves.time < rise + 0.7 * CYCLE)
    else:
        span = (waves.time > rise + 0.3 * CYCLE) & (waves.time < rise + 1.2 * CYCLE)
    held[span] = level
    assert len(phase.crossings(waves.time, held, VDD / 2)) == len(phase.crossings(waves.time, waves.output, VDD / 2)) - 1
    with pytest.raises(phase.MeasurementError, match="missing or an extra pulse"):
        measure(phase.Waveforms(waves.time, waves.reference, held))


def test_a_code_without_a_whole_cycle_fails():
    # two measured cycles, the first pulse of code 3's taken away: one edge gives its phase, but no whole cycle
    waves = rotation_waves()
    stop = START + 4 * STEP
    lone = waves.output.copy()
    lone[(waves.time > stop - 2 * CYCLE) & (waves.time < stop - CYCLE)] = 0.0
    with pytest.raises(phase.MeasurementError, match="code 3: no whole output cycle"):
        phase.rotation(phase.Waveforms(waves.time, waves.reference, lone), START, STEP, 32, 2, 0.0, VDD / 2)


def test_wrap_and_circular_mean():
    assert phase.wrap(190.0) == pytest.approx(-170.0)
    assert phase.wrap(-190.0) == pytest.approx(170.0)
    assert phase.circular_mean([350.0, 10.0]) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(phase.MeasurementError):
        phase.circular_mean([0.0, 180.0])


@pytest.mark.parametrize("name, says", [
    ("garbled.dat", "not a number"),
    ("no_output_column.dat", "no column out"),
    ("short_row.dat", "values where the header"),
    ("absent.dat", "no such waveform file"),
    ("not_finite.dat", "not finite"),
])
def test_bad_input_fails(name, says):
    with pytest.raises(phase.MeasurementError, match=says):
        phase.read_columns(CASES / name, "i_tap", "out")


def test_command_line_fails_on_bad_input(capsys):
    assert phase.main([str(CASES / "garbled.dat"), "--start", "0", "--step", "1e-8", "--vdd", "1.8"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_run_too_short_fails():
    waves = rotation_waves(codes=4)
    with pytest.raises(phase.MeasurementError, match="before the last code ends"):
        measure(waves, codes=32)


def test_missing_output_edges_fail():
    waves = rotation_waves()
    flat = phase.Waveforms(waves.time, waves.reference, np.zeros_like(waves.output))
    with pytest.raises(phase.MeasurementError, match="output edges"):
        measure(flat)


def test_command_line_prints_figures(tmp_path, capsys):
    waves = rotation_waves(offset=100.0, errors={7: 2.0})
    data = tmp_path / "run.dat"
    keep = slice(None, None, 2)
    np.savetxt(data, np.column_stack([waves.time[keep], waves.reference[keep], waves.output[keep]]),
               header="time i_tap out", comments="")
    picture = tmp_path / "error.png"
    assert phase.main([str(data), "--start", str(START), "--step", str(STEP), "--vdd", str(VDD), "--plot", str(picture)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["max_err_deg"]) == pytest.approx(2.0 - 2.0 / 32, abs=0.05)
    assert int(printed["worst_code"]) == 7
    assert picture.stat().st_size > 1000


def test_command_line_prints_duty_per_code_and_worst(tmp_path, capsys):
    waves = rotation_waves(duties={12: 0.455, 25: 0.53})
    data = tmp_path / "run.dat"
    np.savetxt(data, np.column_stack([waves.time, waves.reference, waves.output]), header="time i_tap out", comments="")
    assert phase.main([str(data), "--start", str(START), "--step", str(STEP), "--vdd", str(VDD), "--table"]) == 0
    lines = capsys.readouterr().out.strip().split("\n")
    assert lines[0].split() == ["code", "phase_deg", "ideal_deg", "error_deg", "edges"]
    assert all(len(line.split()) == 5 for line in lines[1:33])
    assert lines[33].split() == ["code", "duty_pct", "cycles"]
    table = {int(line.split()[0]): float(line.split()[1]) for line in lines[34:66]}
    assert sorted(table) == list(range(32))
    assert all(int(line.split()[2]) >= 3 for line in lines[34:66])
    assert table[12] == pytest.approx(45.5, abs=0.05)
    assert table[25] == pytest.approx(53.0, abs=0.05)
    assert table[0] == pytest.approx(50.0, abs=0.05)
    printed = dict(line.split(" = ") for line in lines[66:])
    assert float(printed["duty_pct"]) == pytest.approx(45.5, abs=0.05)
    assert int(printed["duty_worst_code"]) == 12
    assert float(printed["duty_mean_pct"]) == pytest.approx(100.0 * (30 * 0.5 + 0.455 + 0.53) / 32, abs=0.05)
    # diophase.plots still finds the phase table alone
    logged = plots.logged_table("\n".join(lines))
    assert sorted(logged) == list(range(32))
    # make rot prints the log from the table's header to the line of duty_pct, so every duty figure lies before it
    assert lines[-1].startswith("duty_pct = ")


def test_command_line_fails_on_a_missing_output_column(capsys):
    assert phase.main([str(CASES / "no_output_column.dat"), "--start", "0", "--step", "1e-8", "--vdd", "1.8"]) == 1
    assert "no column out" in capsys.readouterr().err
