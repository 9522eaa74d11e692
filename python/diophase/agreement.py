"""Agreement of two runs of one bench: per-code phases, counted figures, and the model's phasors."""

import argparse
import math
import re
import sys

import numpy as np

from .model import read_parameters
from .phase import MeasurementError, wrap

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
COUNTS = ("hold_cycles", "pulse_deficit", "cycles_lost")


def read_log(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error


def code_phases(text, source="log"):
    """The first code table of a rot log: code against phase_deg."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == ["code", "phase_deg"]:
            break
    else:
        raise MeasurementError(f"{source} holds no code table")
    phases = {}
    for line in lines[index + 1:]:
        words = line.split()
        if not words or not words[0].isdigit():
            break
        try:
            phases[int(words[0])] = float(words[1])
        except (IndexError, ValueError) as error:
            raise MeasurementError(f"{source}: unreadable row '{line.strip()}'") from error
    if sorted(phases) != list(range(32)):
        raise MeasurementError(f"{source}: the code table holds {len(phases)} codes, not 0 to 31")
    return np.array([phases[code] for code in range(32)])


def change_losses(text, source="log"):
    """The change table of an fmax log: (time_ns, from, to) against the cycles lost at that change."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.split()[:3] == ["time_ns", "from", "to"]:
            break
    else:
        raise MeasurementError(f"{source} holds no change table")
    losses = []
    for line in lines[index + 1:]:
        words = line.split()
        if len(words) < 5 or not words[1].isdigit():
            break
        try:
            losses.append(((int(words[1]), int(words[2])), int(words[4])))
        except ValueError as error:
            raise MeasurementError(f"{source}: unreadable row '{line.strip()}'") from error
    if not losses:
        raise MeasurementError(f"{source}: the change table is empty")
    return losses


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def phase_differences(first, second):
    """Per-code phase of the first run less the second's, wrapped, with the common offset left in."""
    return wrap(first - second)


def phasor_moves(first, second):
    """Largest move of each state's fundamental and third-harmonic phasor, as an angle at its cell's full-scale
    fundamental, the size at which a cell's phasor turns the sum."""
    if set(first.phasors) != set(second.phasors):
        raise MeasurementError("the two parameter files hold different states")
    full_scale = {}
    for (cell, _), (one, _) in second.phasors.items():
        full_scale[cell] = max(full_scale.get(cell, 0.0), abs(one))
    fundamental, third = 0.0, 0.0
    for state, (one, three) in first.phasors.items():
        other_one, other_three = second.phasors[state]
        size = full_scale[state[0]]
        if size == 0.0:
            raise MeasurementError(f"the {state[0]} cell's fundamental is zero at every weight")
        fundamental = max(fundamental, math.degrees(abs(one - other_one) / size))
        third = max(third, math.degrees(abs(three - other_three) / size))
    return fundamental, third


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    phases_parser = commands.add_parser("phases", help="two rot logs, every code's phase")
    phases_parser.add_argument("first")
    phases_parser.add_argument("second")
    counts_parser = commands.add_parser("counts", help="two fmax logs, the counted figures and each change's loss")
    counts_parser.add_argument("first")
    counts_parser.add_argument("second")
    phasors_parser = commands.add_parser("phasors", help="two model parameter files")
    phasors_parser.add_argument("first")
    phasors_parser.add_argument("second")
    args = parser.parse_args(argv)

    try:
        if args.command == "phases":
            first = code_phases(read_log(args.first), args.first)
            second = code_phases(read_log(args.second), args.second)
            difference = phase_differences(first, second)
            print("code  first_deg  second_deg  difference_deg")
            for code in range(32):
                print(f"{code:4d} {first[code]:10.3f} {second[code]:11.3f} {difference[code]:15.3f}")
            print(f"max_phase_difference_deg = {float(np.max(np.abs(difference))):.3f}")
            print(f"mean_phase_difference_deg = {float(np.mean(difference)):.3f}")
            print(f"max_error_difference_deg = {float(np.max(np.abs(difference - np.mean(difference)))):.3f}")
        elif args.command == "counts":
            first, second = figures(read_log(args.first)), figures(read_log(args.second))
            missing = [name for name in COUNTS if name not in first or name not in second]
            if missing:
                raise MeasurementError(f"a log holds no {', '.join(missing)}")
            differ = 0
            for name in COUNTS:
                same = first[name] == second[name]
                differ += not same
                print(f"{name}: {first[name]:g} and {second[name]:g}, {'same' if same else 'differ'}")
            first_losses = change_losses(read_log(args.first), args.first)
            second_losses = change_losses(read_log(args.second), args.second)
            if [change for change, _ in first_losses] != [change for change, _ in second_losses]:
                raise MeasurementError("the two logs change between different codes")
            for ((before, after), one), (_, other) in zip(first_losses, second_losses):
                same = one == other
                differ += not same
                print(f"lost from {before} to {after}: {one} and {other}, {'same' if same else 'differ'}")
            print(f"counts_differing = {differ}")
        else:
            first, second = read_parameters(args.first), read_parameters(args.second)
            fundamental, third = phasor_moves(first, second)
            print(f"fundamental_move_deg = {fundamental:.4f}")
            print(f"third_move_deg = {third:.4f}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
