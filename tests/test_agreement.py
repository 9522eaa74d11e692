import math

import numpy as np
import pytest

from diophase import agreement
from diophase.phase import MeasurementError


def rot_log(phases):
    rows = [f"{code:4d} {phase:10.3f} {code * 11.25:10.3f} {0.0:10.3f} 4" for code, phase in enumerate(phases)]
    return "ictl_ua = 82.353\ncode  phase_deg  ideal_deg  error_deg edges\n" + "\n".join(rows) + "\nrms_err_deg = 1.5\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


@pytest.mark.parametrize("order", [0, 1])
def test_phases_known_difference_both_orders(tmp_path, capsys, order):
    base = np.arange(32) * 11.25 + 100.0
    moved = base.copy()
    moved[7] += 0.4
    logs = [write(tmp_path, "a.log", rot_log(base)), write(tmp_path, "b.log", rot_log(moved))]
    assert agreement.main(["phases", logs[order], logs[1 - order]]) == 0
    found = agreement.figures(capsys.readouterr().out)
    assert found["max_phase_difference_deg"] == pytest.approx(0.4, abs=1e-3)
    assert found["mean_phase_difference_deg"] == pytest.approx((0.4 if order else -0.4) / 32, abs=1e-3)


def test_phases_wrap_across_360(tmp_path, capsys):
    base = (np.arange(32) * 11.25 + 359.95) % 360.0
    moved = (base + 0.1) % 360.0
    assert agreement.main(["phases", write(tmp_path, "a.log", rot_log(moved)),
                           write(tmp_path, "b.log", rot_log(base))]) == 0
    found = agreement.figures(capsys.readouterr().out)
    assert found["max_phase_difference_deg"] == pytest.approx(0.1, abs=1e-3)
    assert found["max_error_difference_deg"] == pytest.approx(0.0, abs=1e-3)


def test_phases_short_table_fails(tmp_path):
    text = rot_log(np.arange(31) * 11.25)
    assert agreement.main(["phases", write(tmp_path, "a.log", text), write(tmp_path, "b.log", text)]) == 1


def test_phases_garbled_fails(tmp_path):
    assert agreement.main(["phases", write(tmp_path, "a.log", "no table here\n"),
                           write(tmp_path, "b.log", "code phase_deg\n  0 x\n")]) == 1


def test_counts_differ_and_missing(tmp_path, capsys):
    table = "  time_ns from   to step_deg lost settle_ns\n   445.58    0    4    45.00    0     36.60\n"
    first = "hold_cycles = 81\npulse_deficit = 0\n" + table + "   512.36    4   12    90.00    0   scatter\ncycles_lost = 0\n"
    second = "hold_cycles = 81\npulse_deficit = 0\n" + table + "   512.36    4   12    90.00   -1   scatter\ncycles_lost = 1\n"
    assert agreement.main(["counts", write(tmp_path, "a.log", first), write(tmp_path, "b.log", second)]) == 0
    assert agreement.figures(capsys.readouterr().out)["counts_differing"] == 2
    assert agreement.main(["counts", write(tmp_path, "c.log", "hold_cycles = 81\n"),
                           write(tmp_path, "d.log", second)]) == 1


def test_phasor_moves_scale_with_the_fundamental():
    class Parameters:
        def __init__(self, phasors):
            self.phasors = phasors

    turn = complex(math.cos(math.radians(0.2)), math.sin(math.radians(0.2)))
    first = Parameters({("i", 15): (2.0 * turn, 0.1), ("q", 15): (1.0, 0.05)})
    second = Parameters({("i", 15): (2.0, 0.1), ("q", 15): (1.0, 0.05 + math.radians(0.03))})
    fundamental, third = agreement.phasor_moves(first, second)
    assert fundamental == pytest.approx(0.2, rel=1e-3)
    assert third == pytest.approx(0.03, rel=1e-3)
    with pytest.raises(MeasurementError):
        agreement.phasor_moves(first, Parameters({("i", 15): (2.0, 0.1)}))


def test_phasor_moves_of_a_small_weight_are_taken_at_full_scale():
    class Parameters:
        def __init__(self, phasors):
            self.phasors = phasors

    first = Parameters({("i", 15): (2.0, 0.0), ("i", 0): (0.002j, 0.0)})
    second = Parameters({("i", 15): (2.0, 0.0), ("i", 0): (0.002, 0.0)})
    fundamental, _ = agreement.phasor_moves(first, second)
    assert fundamental == pytest.approx(math.degrees(abs(0.002j - 0.002) / 2.0), rel=1e-9)
