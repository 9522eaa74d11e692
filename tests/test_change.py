import math
from pathlib import Path

import numpy as np
import pytest

from diophase import change
from diophase.phase import MeasurementError

CASES = Path(__file__).parent / "cases"
FREQUENCY = 3.0e8
CYCLE = 1 / FREQUENCY
VDD = 1.8
STEP = 4e-12
LAG = 120.0
LATENCY = 2
HOLD = 40


def schedule_of(codes, hold=HOLD, first=10):
    return [((first + i * hold + 0.3) * CYCLE, code) for i, code in enumerate(codes)]


def waves(codes, hold=HOLD, taus=None, stalls=None, runts=(), early=(), errors=None, steps=None, duty=0.5,
          falls_only=(), scatter=0.0, widths=None, heights=None):
    """I tap, OUT and the sums' common mode for a code schedule. Change i (from 1) reaches the output
    LATENCY cycles after its time and then decays to its phase with time constant taus[i]; stalls[i]
    drops that many pulses from there; early takes a half-period step as an earlier edge. widths and heights
    set the high time, as a share of a period, and the peak of the pulse that rises in cycle k. The phase law is
    kept as waves.delay for expected_settle."""
    taus, stalls, errors, steps = taus or {}, stalls or {}, errors or {}, steps or {}
    widths, heights = widths or {}, heights or {}
    schedule = schedule_of(codes, hold)
    stop = schedule[-1][0] + hold * CYCLE
    time = np.arange(0.0, stop + 2 * CYCLE, STEP)
    switch = [math.ceil(when / CYCLE) + LATENCY for when, _ in schedule]
    turns = [0.0]
    for i in range(1, len(codes)):
        share = change.step_share(codes[i - 1], codes[i])
        turns.append(turns[-1] + (share - 1.0 if i in early and share == 0.5 else share))

    def delay(k):
        i = max(j for j in range(len(codes)) if j == 0 or k >= switch[j])
        target = LAG + 360.0 * turns[i] + errors.get(codes[i], 0.0)
        if i == 0:
            return target
        previous = LAG + 360.0 * turns[i - 1] + errors.get(codes[i - 1], 0.0)
        tau = taus.get(i)
        return target if not tau else target + (previous - target) * math.exp(-(k - switch[i]) * CYCLE / tau)

    jitter = np.random.default_rng(7).normal(0.0, scatter, int(stop / CYCLE) + 3)
    dropped = set(runts)
    for i, count in stalls.items():
        dropped |= set(range(switch[i], switch[i] + count))
    points, levels = [], []
    for k in range(-1, int(stop / CYCLE) + 2):
        if k in dropped and k not in runts:
            continue
        rise = k * CYCLE + (delay(k) + jitter[k]) / 360.0 * CYCLE
        width = widths.get(k, duty) * CYCLE
        # only the falling edge follows the code
        if any(k >= switch[i] for i in falls_only):
            rise = k * CYCLE + LAG / 360.0 * CYCLE
            width = 0.3 * CYCLE
        high = heights.get(k, 0.6 * VDD if k in runts else VDD)
        points += [rise - 25e-12, rise + 25e-12, rise + width - 25e-12, rise + width + 25e-12]
        levels += [0.0, high, high, 0.0]
    output = np.interp(time, points, levels)
    reference = 0.4 * np.sin(2 * math.pi * FREQUENCY * time)
    common = 1.3 + 0.04 * np.sin(4 * math.pi * FREQUENCY * time)
    for i, size in steps.items():
        common = common + np.where(time >= switch[i] * CYCLE, size, 0.0)
    waves.delay = delay
    return time, reference, output, common, schedule, stop, switch


def measure(codes, **options):
    time, reference, output, common, schedule, stop, switch = waves(codes, **options)
    return change.code_changes(time, reference, output, common, VDD, schedule, stop)


def expected_settle(codes, i, hold=HOLD, tolerance=1.0):
    """First edge of the hold after change i from which every edge lies within tolerance, from the phase law
    of the last waves() call."""
    schedule = schedule_of(codes, hold)
    when, end = schedule[i][0], schedule[i][0] + hold * CYCLE
    rises = [(k * CYCLE + waves.delay(k) / 360.0 * CYCLE, waves.delay(k)) for k in range(int(end / CYCLE) + 2)]
    rises = [(edge, delay) for edge, delay in rises if when < edge <= end]
    final = rises[-1][1]
    last = max(n for n, (_, delay) in enumerate(rises) if abs(delay - final) > tolerance)
    return rises[last + 1][0] - when


def test_step_share():
    assert change.step_share(4, 5) == pytest.approx(1 / 32)
    assert change.step_share(5, 4) == pytest.approx(-1 / 32)
    assert change.step_share(4, 12) == pytest.approx(0.25)
    assert change.step_share(12, 4) == pytest.approx(-0.25)
    assert change.step_share(31, 0) == pytest.approx(1 / 32)
    assert change.step_share(0, 31) == pytest.approx(-1 / 32)
    assert change.step_share(4, 20) == pytest.approx(0.5)
    assert change.step_share(20, 4) == pytest.approx(0.5)


def test_clean_changes_lose_nothing():
    codes = [0, 4, 3, 4, 12, 28, 12, 4]
    found = measure(codes)
    assert [item.lost for item in found] == [0] * 7
    assert [(item.before, item.after) for item in found] == list(zip(codes, codes[1:]))
    for item in found:
        assert item.settled
        # an instant step settles at the first edge with the new code
        assert item.settle_s < (LATENCY + 3) * CYCLE
        assert abs(item.cm_step_v) < 1e-4


@pytest.mark.parametrize("missing", [1, 3])
def test_a_stall_after_a_change_is_counted(missing):
    found = measure([0, 16, 0], stalls={1: missing})
    assert [item.lost for item in found] == [missing, 0]


def test_a_runt_counts_as_lost():
    time, reference, output, common, schedule, stop, switch = waves([0, 8])
    found = measure([0, 8], runts=(switch[1] + 1,))
    assert found[0].lost == 1


def test_a_half_period_step_taken_early_is_no_stall():
    found = measure([0, 16, 0], early=(1, 2), duty=0.4)
    assert [item.lost for item in found] == [-1, -1]


def test_static_phase_errors_do_not_move_the_count():
    found = measure([0, 8, 16, 8], errors={8: 6.0, 16: -6.0})
    assert [item.lost for item in found] == [0, 0, 0]


@pytest.mark.parametrize("stalls, worst", [({1: 2}, 2), ({2: 2}, 2), ({1: 1, 2: 3}, 3), ({1: 3, 2: 1}, 3)])
def test_largest_loss_in_both_orders(stalls, worst):
    found = measure([0, 8, 0], stalls=stalls)
    assert max(item.lost for item in found) == worst
    assert [item.lost for item in found] == [stalls.get(1, 0), stalls.get(2, 0)]


@pytest.mark.parametrize("taus", [{1: 8e-9, 2: 12.5e-9}, {1: 12.5e-9, 2: 8e-9}])
def test_settling_of_a_decaying_phase_in_both_orders(taus):
    codes = [0, 16, 0]
    found = measure(codes, taus=taus, hold=60)
    for i, item in enumerate(found, start=1):
        assert item.settled
        assert item.settle_s == pytest.approx(expected_settle(codes, i, hold=60), abs=0.01 * CYCLE)
    slow = max(taus, key=taus.get)
    assert max(item.settle_s for item in found) == found[slow - 1].settle_s
    # 180 deg decaying below 1 deg takes ln(180) time constants after the switch
    assert found[slow - 1].settle_s > math.log(180) * taus[slow]


def test_a_phase_still_moving_at_the_end_is_not_settled():
    found = measure([0, 8, 0], taus={1: 60e-9})
    # the delay still grows towards code 8's
    assert not found[0].settled
    assert found[0].drift_deg > 0.25
    assert found[1].settled


@pytest.mark.parametrize("codes", [[0, 8, 0], [4, 20, 4]])
def test_scatter_of_the_edges_is_no_drift(codes):
    # edges scattered as the transient's step control leaves them, about 0.3 deg rms
    found = measure(codes, taus={1: 8e-9, 2: 8e-9}, scatter=0.3)
    assert all(item.settled for item in found)
    assert all(item.settle_s < 20 * CYCLE for item in found)


def test_a_slow_drift_out_of_the_scatter_is_not_settled():
    found = measure([0, 8, 0], taus={1: 60e-9}, scatter=0.3)
    assert found[0].status == "moving"
    assert found[1].settled


def test_scatter_past_the_tolerance_is_told_apart_from_a_drift(tmp_path, capsys):
    time, reference, output, common, schedule, stop, _ = waves([0, 8, 0], taus={1: 8e-9, 2: 8e-9}, scatter=1.2)
    found = change.code_changes(time, reference, output, common, VDD, schedule, stop)
    assert [item.status for item in found] == ["scatter", "scatter"]
    assert all(item.scatter_deg > 1.0 for item in found)
    path = tmp_path / "fmax.dat"
    write(path, time, {"i_tap": reference, "out": output, "cm": common})
    assert change.main([str(path), *arguments(schedule, stop)]) == 0
    out = capsys.readouterr().out
    assert "settle_ns =" not in out and "cannot be told" in out and "still moving" not in out


def test_only_rising_edges_set_the_phase():
    # after the change only the falling edges move, so the rising edges show no change and none is lost
    found = measure([0, 1], falls_only=(1,))
    assert found[0].lost == 0
    assert found[0].settled
    # the rising edges sit at code 0's phase, 11.25 deg from code 1's, and the measurement must not see code 1 arrive
    assert found[0].settle_s < CYCLE


@pytest.mark.parametrize("first, second", [(0.03, -0.08), (-0.08, 0.03)])
def test_common_mode_step_in_both_orders(first, second):
    found = measure([0, 4, 0], steps={1: first, 2: second})
    assert found[0].cm_step_v == pytest.approx(first, abs=1e-4)
    assert found[1].cm_step_v == pytest.approx(second, abs=1e-4)


def test_a_step_the_wrong_way_fails():
    time, reference, output, common, schedule, stop, _ = waves([0, 8])
    swapped = [(schedule[0][0], 8), (schedule[1][0], 0)]
    with pytest.raises(MeasurementError, match="cannot be counted"):
        change.code_changes(time, reference, output, common, VDD, swapped, stop)


def test_an_inverted_reference_fails_or_holds_its_count():
    time, reference, output, common, schedule, stop, _ = waves([0, 8, 0], stalls={1: 2})
    found = change.code_changes(time, -reference, output, common, VDD, schedule, stop)
    assert [item.lost for item in found] == [2, 0]


def write(path, time, columns):
    rows = np.column_stack([time] + list(columns.values()))
    np.savetxt(path, rows, header=" ".join(["time"] + list(columns)), comments="", fmt="%.9e")


def arguments(schedule, stop):
    return ["--vdd", str(VDD), "--codes", *[str(value) for entry in schedule for value in entry], "--stop", str(stop)]


def test_cli_prints_the_worst_figures(tmp_path, capsys):
    time, reference, output, common, schedule, stop, _ = waves([0, 4, 12, 4], stalls={2: 2}, steps={1: -0.05})
    path = tmp_path / "fmax.dat"
    write(path, time, {"i_tap": reference, "out": output, "cm": common})
    assert change.main([str(path), "--table", *arguments(schedule, stop)]) == 0
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines if " = " in line)
    assert int(printed["cycles_lost"]) == 2
    assert float(printed["cm_step_mv"]) == pytest.approx(50.0, abs=0.1)
    # code 12 reaches the output 2.7 cycles after its change, and its first two pulses are lost
    first_edge = (LATENCY + 0.7 + 2 + (LAG + 45.0 + 90.0) / 360.0) * CYCLE
    assert float(printed["settle_ns"]) == pytest.approx(first_edge * 1e9, abs=0.01)
    assert len([line for line in lines if " = " not in line]) == 4


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
def test_cli_picks_the_worst_of_each_figure_in_both_orders(tmp_path, capsys, first, second):
    taus = {first: 8e-9, second: 12.5e-9}
    steps = {first: 0.03, second: -0.08}
    stalls = {first: 1, second: 3}
    codes = [0, 8, 24]
    time, reference, output, common, schedule, stop, _ = waves(codes, hold=60, taus=taus, steps=steps, stalls=stalls)
    slow = expected_settle(codes, second, hold=60)
    path = tmp_path / "fmax.dat"
    write(path, time, {"i_tap": reference, "out": output, "cm": common})
    assert change.main([str(path), *arguments(schedule, stop)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["cycles_lost"]) == 3
    assert float(printed["cm_step_mv"]) == pytest.approx(80.0, abs=0.1)
    assert float(printed["settle_ns"]) == pytest.approx(slow * 1e9, abs=0.01)


def test_cli_says_when_the_phase_has_not_settled(tmp_path, capsys):
    time, reference, output, common, schedule, stop, _ = waves([0, 16], taus={1: 60e-9})
    path = tmp_path / "fmax.dat"
    write(path, time, {"i_tap": reference, "out": output, "cm": common})
    assert change.main([str(path), *arguments(schedule, stop)]) == 0
    out = capsys.readouterr().out
    assert "settle_ns =" not in out
    assert "still moving" in out and "0 to 16" in out


def test_cli_fails_on_a_missing_column(tmp_path, capsys):
    time, reference, output, common, schedule, stop, _ = waves([0, 4])
    path = tmp_path / "fmax.dat"
    write(path, time, {"i_tap": reference, "out": output})
    assert change.main([str(path), *arguments(schedule, stop)]) == 1
    assert "no column cm" in capsys.readouterr().err


def test_cli_fails_on_a_garbled_file(capsys):
    assert change.main([str(CASES / "garbled.dat"), "--output", "out", "--common-mode", "i_tap",
                        "--vdd", "1.8", "--codes", "0", "0", "1e-9", "4", "--stop", "2e-9"]) == 1
    assert "not a number" in capsys.readouterr().err


@pytest.mark.parametrize("codes, stop_shift, says", [
    ([1e-9, 0, 2e-9], 0.0, "pairs of time and code"),
    ([1e-9, 0, 2e-9, 0], 0.0, "no change to measure"),
    ([1e-9, 0, 2e-9, 40], 0.0, "not one of 0 to 31"),
    ([2e-9, 0, 1e-9, 4], 0.0, "must rise"),
])
def test_cli_fails_on_a_bad_schedule(tmp_path, capsys, codes, stop_shift, says):
    time, reference, output, common, _, stop, _ = waves([0, 4])
    path = tmp_path / "fmax.dat"
    write(path, time[::4], {"i_tap": reference[::4], "out": output[::4], "cm": common[::4]})
    assert change.main([str(path), "--vdd", str(VDD), "--codes", *map(str, codes), "--stop", str(stop)]) == 1
    assert says in capsys.readouterr().err


def test_a_short_hold_or_run_fails():
    time, reference, output, common, schedule, stop, _ = waves([0, 4, 0], hold=10)
    with pytest.raises(MeasurementError, match="fewer than 15"):
        change.code_changes(time, reference, output, common, VDD, schedule, stop)
    time, reference, output, common, schedule, stop, _ = waves([0, 4, 0])
    with pytest.raises(MeasurementError, match="before the last code ends"):
        change.code_changes(time, reference, output, common, VDD, schedule, stop + 10 * CYCLE)


def test_a_silent_output_fails():
    time, reference, output, common, schedule, stop, _ = waves([0, 4])
    with pytest.raises(MeasurementError, match="no full-swing output rise"):
        change.code_changes(time, reference, np.zeros_like(output), common, VDD, schedule, stop)


# OUT's shortest high and low times and its extremes after each change

def first_rise(k, turn_deg):
    """Mid-supply rise of the pulse in cycle k, turn_deg past the lag."""
    return (k + (LAG + turn_deg) / 360.0) * CYCLE


def test_clean_changes_give_half_periods_and_full_swings():
    found = measure([0, 4, 12, 4, 20, 3])
    for item in found:
        assert item.min_high_s == pytest.approx(0.5 * CYCLE, abs=1e-12)
        # a later edge lengthens the low time before it, an earlier one shortens it
        assert item.min_low_s == pytest.approx(min(0.5, 0.5 + item.share) * CYCLE, abs=1e-12)
        assert item.lowest_peak_v == pytest.approx(VDD, abs=1e-9)
        assert item.highest_trough_v == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.2, 0.35), (0.35, 0.2)])
def test_a_narrow_pulse_after_each_change_in_both_orders(first, second):
    codes = [0, 8, 0]
    _, _, _, _, _, _, switch = waves(codes)
    found = measure(codes, widths={switch[1]: first, switch[2]: second})
    assert [item.min_high_s for item in found] == pytest.approx([first * CYCLE, second * CYCLE], abs=1e-12)
    # the step to 8 lengthens a low time and the step back shortens one to a quarter period
    assert [item.min_low_s for item in found] == pytest.approx([0.5 * CYCLE, 0.25 * CYCLE], abs=1e-12)


@pytest.mark.parametrize("first, second", [(0.85, 0.7), (0.7, 0.85)])
def test_a_narrow_low_time_after_each_change_in_both_orders(first, second):
    # a wide pulse just before the new code's first rise leaves a short low time, the step of 4 codes putting
    # that rise 45 deg later or earlier
    codes = [0, 4, 0]
    _, _, _, _, _, _, switch = waves(codes)
    found = measure(codes, widths={switch[1] - 1: first, switch[2] - 1: second})
    expected = [(1.0 - first + 0.125) * CYCLE, (1.0 - second - 0.125) * CYCLE]
    assert [item.min_low_s for item in found] == pytest.approx(expected, abs=1e-12)
    assert [item.min_high_s for item in found] == pytest.approx([0.5 * CYCLE, 0.5 * CYCLE], abs=1e-12)


def test_a_low_pulse_is_timed_at_mid_supply():
    # a pulse peaking at 60 % of VDD crosses mid-supply a third of its 50 ps edge late on each side
    codes = [0, 8]
    _, _, _, _, _, _, switch = waves(codes)
    found = measure(codes, widths={switch[1] + 3: 0.3}, heights={switch[1] + 3: 0.6 * VDD})
    assert found[0].min_high_s == pytest.approx(0.3 * CYCLE - 2 * 50e-12 / 3, abs=1e-12)
    assert found[0].lowest_peak_v == pytest.approx(0.6 * VDD, abs=1e-9)


def test_a_pulse_below_mid_supply_shows_only_in_the_peak():
    codes = [0, 8]
    _, _, _, _, _, _, switch = waves(codes)
    found = measure(codes, heights={switch[1] + 3: 0.4 * VDD})
    assert found[0].lowest_peak_v == pytest.approx(0.4 * VDD, abs=1e-9)
    assert found[0].min_high_s == pytest.approx(0.5 * CYCLE, abs=1e-12)
    assert found[0].min_low_s == pytest.approx(0.5 * CYCLE, abs=1e-12)


def test_a_low_time_that_stays_high_shows_in_the_trough():
    codes = [0, 8]
    time, reference, output, common, schedule, stop, switch = waves(codes)
    # the low time before the fourth pulse of code 8 only dips to 70 % of VDD
    rise = first_rise(switch[1] + 3, 90.0)
    dip = (time > rise - 0.6 * CYCLE) & (time < rise + 0.1 * CYCLE)
    output = np.where(dip, np.maximum(output, 0.7 * VDD), output)
    found = change.code_changes(time, reference, output, common, VDD, schedule, stop)
    assert found[0].highest_trough_v == pytest.approx(0.7 * VDD, abs=1e-9)
    # the high times on either side merge at mid-supply, so no low time is cut short
    assert found[0].min_low_s == pytest.approx(0.5 * CYCLE, abs=1e-12)


def test_a_hold_without_a_whole_pulse_fails():
    codes = [0, 8]
    time, reference, output, common, schedule, stop, _ = waves(codes)
    # OUT stuck high from the change on: its rises stop, so the lost cycles cannot be counted either
    stuck = np.where(time > schedule[1][0], VDD, output)
    with pytest.raises(MeasurementError):
        change.code_changes(time, reference, stuck, common, VDD, schedule, stop)
    with pytest.raises(MeasurementError, match="no whole OUT high time"):
        change.pulse_widths(time, stuck, VDD, schedule[1][0] + CYCLE, stop)


@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_cli_prints_each_change_and_the_least_of_all(tmp_path, capsys, first, second):
    codes = [0, 8, 0]
    _, _, _, _, _, _, switch = waves(codes)
    options = {"widths": {switch[1]: first, switch[2]: second}, "heights": {switch[2] + 5: 0.8 * VDD}}
    time, reference, output, common, schedule, stop, _ = waves(codes, **options)
    path = tmp_path / "fmax.dat"
    write(path, time, {"i_tap": reference, "out": output, "cm": common})
    assert change.main([str(path), "--table", *arguments(schedule, stop)]) == 0
    lines = capsys.readouterr().out.splitlines()
    header = lines[0].split()
    rows = [dict(zip(header, line.split())) for line in lines[1:3]]
    assert [float(row["high_ns"]) for row in rows] == pytest.approx([first * CYCLE * 1e9, second * CYCLE * 1e9],
                                                                     abs=1e-3)
    assert [float(row["low_ns"]) for row in rows] == pytest.approx([0.5 * CYCLE * 1e9, 0.25 * CYCLE * 1e9], abs=1e-3)
    assert [float(row["peak_pct"]) for row in rows] == pytest.approx([100.0, 80.0], abs=0.05)
    assert [float(row["trough_pct"]) for row in rows] == pytest.approx([0.0, 0.0], abs=0.05)
    printed = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(printed["min_high_ns"]) == pytest.approx(0.2 * CYCLE * 1e9, abs=1e-3)
    assert float(printed["min_low_ns"]) == pytest.approx(0.25 * CYCLE * 1e9, abs=1e-3)
    assert float(printed["min_peak_pct"]) == pytest.approx(80.0, abs=0.05)
    assert float(printed["max_trough_pct"]) == pytest.approx(0.0, abs=0.05)
    # a pulse that stops at 80 % of VDD is no full swing, so it also counts as lost
    assert int(printed["cycles_lost"]) == 1
