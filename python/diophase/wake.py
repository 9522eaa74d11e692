"""Release from sleep: wake-up time, hold length and the output's pulses."""

import argparse
import sys

import numpy as np

from .phase import MeasurementError, circular_mean, crossings, delays_deg, read_table, wrap


def settled_phase(reference_edges, output_edges, settled_cycles):
    if len(reference_edges) < settled_cycles + 1 or len(output_edges) < settled_cycles:
        raise MeasurementError(f"fewer than {settled_cycles} cycles to take the settled phase from")
    cycle = float(np.mean(np.diff(reference_edges[-settled_cycles - 1:])))
    phases = delays_deg(reference_edges, output_edges, cycle)
    return cycle, phases, circular_mean(phases[-settled_cycles:])


def wake_time(time, reference, output, release, vdd, tolerance_deg=5.0, settled_cycles=20):
    """Time from release to the first output edge after which every edge lies within tolerance of settled."""
    reference_edges = crossings(time, reference, 0.0)
    output_edges = crossings(time, output, vdd / 2)
    output_edges = output_edges[output_edges > release]
    reference_edges = reference_edges[reference_edges < output_edges[-1]] if len(output_edges) else reference_edges
    cycle, phases, settled = settled_phase(reference_edges, output_edges, settled_cycles)
    # an output edge before the first reference edge has no phase, so it counts as unsettled
    unsettled = len(output_edges) - len(phases)
    outside = np.nonzero(np.abs(wrap(phases - settled)) > tolerance_deg)[0]
    first_good = unsettled + (outside[-1] + 1 if len(outside) else 0)
    if first_good >= len(output_edges) - settled_cycles // 2:
        raise MeasurementError("the output is still outside the tolerance at the end of the run")
    return float(output_edges[first_good] - release), settled, cycle


def first_time(time, signal, level, after, rising=True):
    edges = crossings(time, signal, level, rising)
    edges = edges[edges > after]
    if len(edges) == 0:
        raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V after {after:.4g} s")
    return float(edges[0])


def full_swing_rises(time, signal, vdd, after):
    """Rising crossings of 90 % of the supply that follow a fall below 10 %."""
    rises = crossings(time, signal, 0.9 * vdd, True)
    falls = crossings(time, signal, 0.1 * vdd, False)
    # a rise already under way at `after` counts when the signal last fell below 10 %, not above 90 %
    earlier_rise = rises[rises <= after]
    earlier_fall = falls[falls <= after]
    if len(earlier_fall) or len(earlier_rise):
        low = len(earlier_fall) > 0 and (len(earlier_rise) == 0 or earlier_fall[-1] > earlier_rise[-1])
    else:
        low = float(np.interp(after, time, signal)) < 0.1 * vdd
    found, last = [], after
    for rise in rises[rises > after]:
        if low or np.any((falls > last) & (falls < rise)):
            found.append(float(rise))
        low = False
        last = rise
    return np.array(found)


def missed_cycles(time, reference, output, vdd, start, stop):
    """Reference cycles within the window that do not hold exactly one full-swing output rise."""
    edges = crossings(time, reference, 0.0, True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise MeasurementError(f"no whole reference cycle in the window {start:.4g} to {stop:.4g} s")
    rises = full_swing_rises(time, output, vdd, edges[0])
    counts = [np.sum((rises >= edges[k]) & (rises < edges[k + 1])) for k in range(len(edges) - 1)]
    return int(np.sum(np.array(counts) != 1))


def high_times(time, signal, level, start):
    rises = crossings(time, signal, level, True)
    falls = crossings(time, signal, level, False)
    rises = rises[rises > start]
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        if len(after):
            widths.append(float(after[0] - rise))
    return np.array(widths)


def settle_time(time, signal, release, share=0.01):
    """Last time after release that the signal lies outside share of its final value."""
    tail = time >= time[-1] - 0.05 * (time[-1] - release)
    final = float(np.mean(signal[tail]))
    outside = np.nonzero((time > release) & (np.abs(signal - final) > share * abs(final)))[0]
    if len(outside) and outside[-1] >= np.nonzero(tail)[0][0]:
        raise MeasurementError("the line has not settled by the end of the run")
    return float(time[outside[-1] + 1] - release) if len(outside) else 0.0


def start_time(time, reference, release, share=0.5):
    """First time after release that the tap's swing reaches share of its final peak."""
    tail = time >= time[-1] - 0.05 * (time[-1] - release)
    peak = float(np.max(np.abs(reference[tail])))
    if peak <= 0.0:
        raise MeasurementError("the tap does not swing at the end of the run")
    grown = np.nonzero((time > release) & (np.abs(reference) >= share * peak))[0]
    return float(time[grown[0]] - release)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="ngspice wrdata file (wr_singlescale, wr_vecnames)")
    parser.add_argument("--reference", default="i_tap")
    parser.add_argument("--output", default="out")
    parser.add_argument("--ready", default="rdy")
    parser.add_argument("--release", type=float, required=True, help="time PD falls, s")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--wake", action="store_true", help="also print the wake-up time")
    parser.add_argument("--bias", help="column of a bias line whose settling time to print")
    parser.add_argument("--windows", nargs="*", type=float, default=[],
                        help="start and stop pairs, s, in which OUT must rise at full swing once per reference cycle")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.data, args.reference, args.output, args.ready, *([args.bias] if args.bias else []))
        time, reference, output = table["time"], table[args.reference], table[args.output]
        ready = first_time(time, table[args.ready], args.vdd / 2, args.release)
        reference_edges = crossings(time, reference, 0.0)
        hold = int(np.sum((reference_edges > args.release) & (reference_edges < ready)))
        widths = high_times(time, output, args.vdd / 2, args.release)
        if len(widths) < 4:
            raise MeasurementError(f"{len(widths)} whole output pulses after release")
        first_ratio = widths[0] / float(np.median(widths[1:]))
        if len(args.windows) % 2:
            raise MeasurementError("--windows takes pairs of start and stop times")
        deficit = 0
        for start, stop in zip(args.windows[0::2], args.windows[1::2]):
            deficit += missed_cycles(time, reference, output, args.vdd, start, stop)
        if args.wake:
            wake, settled, cycle = wake_time(time, reference, output, args.release, args.vdd)
        ring = start_time(time, reference, args.release)
        bias = settle_time(time, table[args.bias], args.release) if args.bias else None
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"t_ready_ns = {(ready - args.release) * 1e9:.3f}")
    print(f"hold_cycles = {hold}")
    print(f"first_pulse_ratio = {first_ratio:.4f}")
    if args.windows:
        print(f"pulse_deficit = {deficit}")
    print(f"t_ring_ns = {ring * 1e9:.3f}")
    if bias is not None:
        print(f"t_bias_ns = {bias * 1e9:.3f}")
    if args.wake:
        print(f"t_wake_ns = {wake * 1e9:.3f}")
        print(f"settled_phase_deg = {settled % 360.0:.3f}")
        print(f"period_ns = {cycle * 1e9:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
