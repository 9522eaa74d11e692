"""Phase-domain model of the weighting array: its parameters from a block run, and its error over the 32 codes."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from diophase.phase import STEP_DEG, MeasurementError, circular_mean, crossings, read_table, wrap

CODES = 32
FULL_SCALE = 15
CELLS = ("i", "q")


def weights(code):
    """The decoder's signed I and Q weights for a code: 15 cos and 15 sin of its angle, rounded."""
    angle = math.radians(code * STEP_DEG)
    return round(FULL_SCALE * math.cos(angle)), round(FULL_SCALE * math.sin(angle))


@dataclass
class State:
    cell: str
    weight: int
    start: float
    stop: float


@dataclass
class Parameters:
    frequency_hz: float
    skew_deg: float
    limiter_deg: float
    rest: tuple
    phasors: dict = field(default_factory=dict)


def read_schedule(path):
    """One state a line: cell (i, q or rest), signed weight, start and stop in seconds."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such schedule file")
    states = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 4 or words[0] not in CELLS + ("rest",):
            raise MeasurementError(f"{path}:{number}: not 'cell weight start stop': '{line.strip()[:60]}'")
        try:
            weight, start, stop = int(words[1]), float(words[2]), float(words[3])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
        if not stop > start or abs(weight) > FULL_SCALE:
            raise MeasurementError(f"{path}:{number}: weight {weight} or window {start:.4g} to {stop:.4g} s out of range")
        states.append(State(words[0], weight, start, stop))
    return states


def harmonics(time, signal, start, period, orders=(1, 3)):
    """Fourier phasors over one period from start, by the trapezoid rule on the simulator's own points."""
    stop = start + period
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    result = []
    for order in orders:
        kernel = values * np.exp(-1j * 2 * math.pi * order * (points - start) / period)
        result.append(2.0 / period * np.trapezoid(kernel, points))
    return result


def refer(phasors, reference):
    """Phasors turned so that the reference's fundamental lies at zero phase (its peak at theta = 0)."""
    turn = np.conj(reference) / abs(reference)
    return tuple(phasor * turn ** order for phasor, order in zip(phasors, (1, 3)))


def extract(table, states, vdd, settle=0.95):
    """Model parameters from the block run: each state's window starts `settle` periods after it does."""
    time = table["time"]
    edges = crossings(time, table["i_tap"], 0.0)
    edges = edges[(edges >= states[0].start) & (edges <= states[-1].stop)]
    if len(edges) < 3:
        raise MeasurementError("fewer than three rising edges of the I tap in the scheduled states")
    period = float(np.mean(np.diff(edges)))
    if time[-1] < states[-1].stop * (1 - 1e-9):
        raise MeasurementError(f"the run ends at {time[-1]:.4g} s, before the last state ends at {states[-1].stop:.4g} s")

    rests, skews, limiter, phasors = [], [], [], {}
    sum_rises = crossings(time, table["sum"], 0.0)
    out_rises = crossings(time, table["out"], vdd / 2)
    for state in states:
        start = state.start + settle * period
        if start + period > state.stop:
            raise MeasurementError(f"state {state.cell} {state.weight:+d}: {state.stop - state.start:.4g} s is too short "
                                   f"for {settle} periods to settle and one to measure")
        i_tap, = harmonics(time, table["i_tap"], start, period, (1,))
        q_tap, = harmonics(time, table["q_tap"], start, period, (1,))
        total = harmonics(time, table["sum"], start, period)
        skews.append(math.degrees(np.angle(i_tap / q_tap)) - 90.0)
        if state.cell == "rest":
            rests.append((refer(total, i_tap), refer(total, q_tap)))
            continue
        phasors[(state.cell, state.weight)] = refer(total, i_tap if state.cell == "i" else q_tap)

        # limiter delay at full scale, from the sum's rising crossing to OUT's
        if abs(state.weight) == FULL_SCALE:
            rise = sum_rises[(sum_rises >= start) & (sum_rises < start + period)]
            after = out_rises[out_rises > rise[0]] if len(rise) else []
            if len(after) == 0:
                raise MeasurementError(f"state {state.cell} {state.weight:+d}: no OUT rise after the sum's rising crossing")
            limiter.append(360.0 * (after[0] - rise[0]) / period)

    missing = [f"{cell} {weight:+d}" for cell in CELLS for weight in range(-FULL_SCALE, FULL_SCALE + 1)
               if weight != 0 and (cell, weight) not in phasors]
    if missing or not rests or not limiter:
        raise MeasurementError(f"the schedule lacks states: {' '.join(missing) or 'rest or full scale'}")
    # the rest in each cell's own frame stands for its zero weight
    for frame, cell in enumerate(CELLS):
        phasors[(cell, 0)] = tuple(np.mean([pair[frame][order] for pair in rests]) for order in (0, 1))
    rest = phasors[("i", 0)]
    skew = float(wrap(circular_mean(np.array(skews))))
    return Parameters(1.0 / period, skew, float(np.mean(limiter)), rest, phasors)


def write_parameters(parameters, path):
    lines = [f"frequency_hz {parameters.frequency_hz:.9g}", f"skew_deg {parameters.skew_deg:.9g}",
             f"limiter_deg {parameters.limiter_deg:.9g}",
             "rest " + " ".join(f"{value:.9g}" for value in _parts(parameters.rest))]
    for cell in CELLS:
        for weight in range(-FULL_SCALE, FULL_SCALE + 1):
            values = " ".join(f"{value:.9g}" for value in _parts(parameters.phasors[(cell, weight)]))
            lines.append(f"{cell} {weight:+d} {values}")
    Path(path).write_text("\n".join(lines) + "\n")


def _parts(pair):
    return [pair[0].real, pair[0].imag, pair[1].real, pair[1].imag]


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such parameter file")
    scalars, rest, phasors = {}, None, {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] in ("frequency_hz", "skew_deg", "limiter_deg") and len(words) == 2:
                scalars[words[0]] = float(words[1])
            elif words[0] == "rest" and len(words) == 5:
                rest = _pair(words[1:])
            elif words[0] in CELLS and len(words) == 6 and re.fullmatch(r"[-+]\d+", words[1]):
                phasors[(words[0], int(words[1]))] = _pair(words[2:])
            else:
                raise ValueError
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a parameter line: '{line.strip()[:60]}'") from None
    expected = {(cell, weight) for cell in CELLS for weight in range(-FULL_SCALE, FULL_SCALE + 1)}
    if len(scalars) != 3 or rest is None or set(phasors) != expected:
        raise MeasurementError(f"{path}: the frequency, skew, limiter delay, rest or a cell's weights are missing")
    values = list(scalars.values()) + [abs(rest[0])] + [abs(pair[0]) for pair in phasors.values()]
    if not all(math.isfinite(value) for value in values) or scalars["frequency_hz"] <= 0:
        raise MeasurementError(f"{path}: a value is not finite, or the frequency is not positive")
    return Parameters(scalars["frequency_hz"], scalars["skew_deg"], scalars["limiter_deg"], rest, phasors)


def _pair(words):
    values = [float(word) for word in words]
    return complex(values[0], values[1]), complex(values[2], values[3])


def model_deck(parameters, osdi):
    """An operating point of the compiled model for every code, its delay on node out<code>."""
    lines = ["* phase-domain model over the 32 codes"]
    for code in range(CODES):
        i_weight, q_weight = weights(code)
        i_pair, q_pair = parameters.phasors[("i", i_weight)], parameters.phasors[("q", q_weight)]
        values = {"i": i_pair, "q": q_pair, "rest": parameters.rest}
        cards = " ".join(f"{name}{order}_re={pair[index].real:.9g} {name}{order}_im={pair[index].imag:.9g}"
                         for name, pair in values.items() for index, order in enumerate((1, 3)))
        lines.append(f".model code{code} dp_model {cards} skew_deg={parameters.skew_deg:.9g} "
                     f"limiter_deg={parameters.limiter_deg:.9g}")
        lines.append(f"n{code} out{code} code{code}")
    lines += [".control", f"pre_osdi {osdi}", "set numdgt=10", "op",
              *[f"print v(out{code})" for code in range(CODES)], ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_delays(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such model log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*v\(out(\d+)\)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{path}: not a number in '{line.strip()}'") from None
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise MeasurementError(f"{path}: no delay for codes {' '.join(map(str, missing))}")
    delays = np.array([found[code] for code in range(CODES)])
    if not np.all(np.isfinite(delays)):
        raise MeasurementError(f"{path}: a delay is not finite")
    return delays


def errors(delays):
    """Each code's error after the common offset, wrapped, with the offset."""
    ideal = np.arange(len(delays)) * STEP_DEG
    offset = circular_mean(np.asarray(delays) - ideal)
    return wrap(np.asarray(delays) - ideal - offset), offset % 360.0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m diophase.model")
    commands = parser.add_subparsers(dest="command", required=True)
    extract_parser = commands.add_parser("extract", help="model parameters from a block run")
    extract_parser.add_argument("data", help="ngspice wrdata file with i_tap, q_tap, sum and out")
    extract_parser.add_argument("schedule", help="the block run's states")
    extract_parser.add_argument("--vdd", type=float, required=True)
    extract_parser.add_argument("--settle", type=float, default=0.95, help="periods from a state's start to its window")
    extract_parser.add_argument("--out", required=True, help="parameter file to write")
    deck_parser = commands.add_parser("deck", help="the model's deck over the 32 codes")
    deck_parser.add_argument("parameters")
    deck_parser.add_argument("--osdi", required=True, help="the compiled model")
    deck_parser.add_argument("--out", required=True)
    error_parser = commands.add_parser("errors", help="the model's error from the log of its deck")
    error_parser.add_argument("log")
    error_parser.add_argument("--table", action="store_true")
    error_parser.add_argument("--prefix", default="")
    args = parser.parse_args(argv)

    try:
        if args.command == "extract":
            table = read_table(args.data, "i_tap", "q_tap", "sum", "out")
            parameters = extract(table, read_schedule(args.schedule), args.vdd, args.settle)
            write_parameters(parameters, args.out)
            print(f"model_frequency_mhz = {parameters.frequency_hz * 1e-6:.4f}")
            print(f"model_skew_deg = {parameters.skew_deg:.4f}")
            print(f"model_limiter_deg = {parameters.limiter_deg:.3f}")
            print(f"model_h3_dbc = {20 * math.log10(abs(parameters.phasors[('i', 15)][1]) / abs(parameters.phasors[('i', 15)][0])):.2f}")
        elif args.command == "deck":
            Path(args.out).write_text(model_deck(read_parameters(args.parameters), args.osdi))
        else:
            delays = read_delays(args.log)
            error, offset = errors(delays)
            if args.table:
                print(f"{'code':>4} {'delay_deg':>10} {'error_deg':>10}")
                for code, (delay, value) in enumerate(zip(delays, error)):
                    print(f"{code:4d} {delay:10.3f} {value:10.3f}")
            print(f"{args.prefix}rms_err_deg = {float(np.sqrt(np.mean(error ** 2))):.4f}")
            print(f"{args.prefix}max_err_deg = {float(np.max(np.abs(error))):.4f}")
            print(f"{args.prefix}offset_deg = {offset:.3f}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
