import cmath
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from diophase import model
from diophase.phase import MeasurementError

SOURCE = Path(__file__).resolve().parents[1] / "model" / "dp_model.va"
FREQUENCY = 250e6
VDD = 1.8


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    path = tmp_path_factory.mktemp("model") / "dp_model.osdi"
    subprocess.run(["openvaf", str(SOURCE), "-o", str(path)], check=True, capture_output=True)
    return path


def run_model(osdi, tmp_path, cards):
    """Delay of the compiled model for each set of cards, through an operating point in ngspice."""
    lines = ["* model check"]
    for index, card in enumerate(cards):
        text = " ".join(f"{name}={value:.12g}" for name, value in card.items())
        lines += [f".model case{index} dp_model {text}", f"n{index} out{index} case{index}"]
    lines += [".control", f"pre_osdi {osdi}", "set numdgt=10", "op"]
    lines += [f"print v(out{index})" for index in range(len(cards))]
    lines += [".endc", ".end"]
    deck = tmp_path / "check.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    found = {}
    for line in result.stdout.splitlines():
        if line.startswith("v(out"):
            name, value = line.split("=")
            found[int(name.strip()[5:-1])] = float(value)
    assert len(found) == len(cards), result.stdout + result.stderr
    return [found[index] for index in range(len(cards))]


def rising_crossing_deg(samples):
    """Independent answer: the delay of the rising zero crossing of a function of theta, from theta = -90 deg."""
    theta = np.linspace(-math.pi / 2 - 1.0, -math.pi / 2 + 2 * math.pi - 1.0, 200001)
    values = samples(theta)
    index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    assert len(index) == 1
    k = index[0]
    root = theta[k] - values[k] * (theta[k + 1] - theta[k]) / (values[k + 1] - values[k])
    return math.degrees(root + math.pi / 2) % 360.0


def circular_close(value, expected, tolerance):
    return abs((value - expected + 180.0) % 360.0 - 180.0) < tolerance


def test_quadrature_pair_sits_half_way(osdi, tmp_path):
    delays = run_model(osdi, tmp_path, [{"i1_re": 1.0, "q1_re": 1.0}, {"i1_re": 1.0, "q1_re": 0.5}])
    assert circular_close(delays[0], 45.0, 1e-6)
    assert circular_close(delays[1], math.degrees(math.atan2(0.5, 1.0)), 1e-6)


def test_third_harmonic_moves_the_crossing(osdi, tmp_path):
    third = 0.08 * cmath.exp(1j * 1.1)
    card = {"i1_re": 1.0, "i3_re": third.real, "i3_im": third.imag}
    expected = rising_crossing_deg(lambda t: np.cos(t) + np.real(third * np.exp(3j * t)))
    delay, = run_model(osdi, tmp_path, [card])
    assert abs(expected) > 1.0
    assert circular_close(delay, expected, 1e-4)


def test_sign_swap_and_skew(osdi, tmp_path):
    cards = [{"i1_re": -1.0}, {"q1_re": 1.0, "skew_deg": 5.0}, {"q1_re": -1.0, "skew_deg": -5.0},
             {"i1_re": 1.0, "limiter_deg": 30.0}]
    delays = run_model(osdi, tmp_path, cards)
    assert circular_close(delays[0], 180.0, 1e-6)
    assert circular_close(delays[1], 95.0, 1e-6)
    assert circular_close(delays[2], 265.0, 1e-6)
    assert circular_close(delays[3], 30.0, 1e-6)


def test_rest_is_taken_off_once(osdi, tmp_path):
    # the I cell gives 1 and the Q cell zero_q at zero weight, the I cell zero_i at zero weight
    zero_i, zero_q = 0.1 - 0.05j, 0.3 + 0.2j
    rest = zero_i + zero_q
    in_q_frame = rest * cmath.exp(1j * math.pi / 2)
    card = {"i1_re": (1 + zero_q).real, "i1_im": (1 + zero_q).imag, "q1_re": in_q_frame.real,
            "q1_im": in_q_frame.imag, "rest1_re": rest.real, "rest1_im": rest.imag}
    delay, = run_model(osdi, tmp_path, [card])
    assert circular_close(delay, -math.degrees(cmath.phase(1 + zero_q)), 1e-6)
    assert not circular_close(delay, -math.degrees(cmath.phase(1 + rest)), 1.0)


def test_weights_follow_the_decoder_table():
    table = [(15, 0), (15, 3), (14, 6), (12, 8), (11, 11), (8, 12), (6, 14), (3, 15)]
    assert [model.weights(code) for code in range(8)] == table
    assert model.weights(8) == (0, 15)
    assert model.weights(9) == (-3, 15)
    assert model.weights(16) == (-15, 0)
    assert model.weights(27) == (8, -12)


def parameters(skew=0.0):
    phasors = {}
    for cell in model.CELLS:
        for weight in range(-15, 16):
            phasors[(cell, weight)] = (complex(weight / 15, 0), 0j)
    return model.Parameters(FREQUENCY, skew, 20.0, (0j, 0j), phasors)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(parameters(3.0), path)
    back = model.read_parameters(path)
    assert back.skew_deg == 3.0 and back.phasors[("q", -7)][0] == pytest.approx(-7 / 15)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(parameters(), path)
    lines = path.read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:10] + ["i +7 0.4 zero 0 0"] + lines[11:]) + "\n")
    with pytest.raises(MeasurementError, match="not a parameter line"):
        model.read_parameters(garbled)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(line for line in lines if not line.startswith("q -3 ")) + "\n")
    with pytest.raises(MeasurementError, match="missing"):
        model.read_parameters(short)
    with pytest.raises(MeasurementError, match="no such"):
        model.read_parameters(tmp_path / "absent.txt")


def test_deck_runs_to_the_ideal_rotation_past_360_deg(osdi, tmp_path):
    # a 100 deg limiter delay carries codes 24 to 31 past 360 deg, which the offset must not see
    phasors = {}
    for cell in model.CELLS:
        for weight in range(-15, 16):
            phasors[(cell, weight)] = (complex(weight, 0), 0j)
    deck = tmp_path / "codes.sp"
    deck.write_text(model.model_deck(model.Parameters(FREQUENCY, 0.0, 100.0, (0j, 0j), phasors), osdi))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    log = tmp_path / "codes.log"
    log.write_text(result.stdout)
    delays = model.read_delays(log)
    error, offset = model.errors(delays)
    ideal = [(math.degrees(math.atan2(*reversed(model.weights(code)))) + 100.0) % 360.0 for code in range(32)]
    assert np.allclose(delays, ideal, atol=1e-6)
    assert min(delays[24:]) < 90.0
    assert offset == pytest.approx(100.0, abs=0.05)
    assert 0.2 < float(np.sqrt(np.mean(error ** 2))) < 1.0
    assert float(np.max(np.abs(error))) < 1.0


def test_missing_delay_fails(tmp_path):
    log = tmp_path / "codes.log"
    log.write_text("\n".join(f"v(out{code}) = {code * 11.25}" for code in range(31)) + "\n")
    with pytest.raises(MeasurementError, match="no delay for codes 31"):
        model.read_delays(log)


def synthetic_run(skew_deg, third, gain):
    """Taps, sum and output of a block run whose cells have known phasors, on the run's schedule."""
    period = 1 / FREQUENCY
    states, time = [], 20 * period
    for state in [("rest", 0)] + [(cell, sign * m) for cell in model.CELLS for sign in (1, -1) for m in range(1, 16)]:
        states.append(model.State(state[0], state[1], time, time + 2 * period))
        time += 2 * period
    t = np.arange(0, time + period, period / 400)
    omega = 2 * math.pi * FREQUENCY
    lag = math.radians(90 + skew_deg)
    total = np.zeros_like(t)
    for state in states:
        inside = (t >= state.start) & (t < state.stop)
        if state.cell == "i":
            total[inside] = gain * state.weight * (np.cos(omega * t[inside]) + abs(third) * np.cos(3 * omega * t[inside] + cmath.phase(third)))
        elif state.cell == "q":
            phase = omega * t[inside] - lag
            total[inside] = gain * state.weight * (np.cos(phase) + abs(third) * np.cos(3 * phase + cmath.phase(third)))
    delay = 25.0 / 360.0 * period
    out = VDD * (np.interp(t - delay, t, total) > 0)
    table = {"time": t, "i_tap": 0.3 * np.cos(omega * t), "q_tap": 0.3 * np.cos(omega * t - lag), "sum": total,
             "out": out}
    return table, states


def test_extract_recovers_known_phasors():
    table, states = synthetic_run(4.0, 0.02 * cmath.exp(0.7j), 0.01)
    found = model.extract(table, states, VDD)
    assert found.frequency_hz == pytest.approx(FREQUENCY, rel=1e-4)
    assert found.skew_deg == pytest.approx(4.0, abs=0.02)
    fundamental, third = found.phasors[("q", -6)]
    assert fundamental == pytest.approx(-0.06, abs=2e-4)
    assert third == pytest.approx(-0.06 * 0.02 * cmath.exp(0.7j), abs=2e-5)
    assert found.phasors[("i", 15)][0] == pytest.approx(0.15, abs=5e-4)
    assert found.limiter_deg == pytest.approx(25.0, abs=1.0)


def test_extract_sees_the_skew_sign():
    table, states = synthetic_run(-4.0, 0j, 0.01)
    assert model.extract(table, states, VDD).skew_deg == pytest.approx(-4.0, abs=0.02)


def test_extract_fails_on_a_short_state():
    table, states = synthetic_run(0.0, 0j, 0.01)
    states[5] = model.State(states[5].cell, states[5].weight, states[5].start, states[5].start + 1.2 / FREQUENCY)
    with pytest.raises(MeasurementError, match="too short"):
        model.extract(table, states, VDD)


def test_extract_fails_on_a_missing_state():
    table, states = synthetic_run(0.0, 0j, 0.01)
    with pytest.raises(MeasurementError, match="lacks states"):
        model.extract(table, [state for state in states if (state.cell, state.weight) != ("i", -9)], VDD)


def test_schedule_garbled_fails(tmp_path):
    path = tmp_path / "states.txt"
    path.write_text("rest +0 1e-7 1.08e-7\ni +1 1.08e-7 1.16e-7\nq +x 1.16e-7 1.24e-7\n")
    with pytest.raises(MeasurementError, match="not a number"):
        model.read_schedule(path)
    path.write_text("rest +0 1e-7 1.08e-7\nz +1 1.08e-7 1.16e-7\n")
    with pytest.raises(MeasurementError, match="not 'cell weight start stop'"):
        model.read_schedule(path)
