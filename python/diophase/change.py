"""Output after a change of the phase code: cycles lost, settling, the sums' common-mode step and OUT's shortest
high and low times."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from .phase import MeasurementError, circular_mean, crossings, delays_deg, read_table, wrap
from .wake import full_swing_rises

CODES = 32
# a high excursion is counted from 10 % of VDD and a low one from 90 %, so a pulse that never reaches mid-supply
# still shows in the peak
EXCURSION_SHARE = 0.1


@dataclass
class Change:
    time: float
    before: int
    after: int
    share: float
    lost: int
    settle_s: float
    drift_deg: float
    scatter_deg: float
    cm_step_v: float
    min_high_s: float
    min_low_s: float
    lowest_peak_v: float
    highest_trough_v: float

    @property
    def settled(self):
        return not math.isnan(self.settle_s)

    @property
    def status(self):
        if self.settled:
            return "settled"
        return "scatter" if math.isnan(self.drift_deg) else "moving"


def step_share(before, after, codes=CODES):
    """The code step as a share of a period, in (-0.5, 0.5]: half a period counts as a later edge."""
    share = ((after - before) % codes) / codes
    return share - 1.0 if share > 0.5 else share


def mean_cycle(reference_edges, start, stop):
    edges = reference_edges[(reference_edges >= start) & (reference_edges <= stop)]
    if len(edges) < 2:
        raise MeasurementError(f"fewer than two I-tap edges between {start:.4g} and {stop:.4g} s")
    return float((edges[-1] - edges[0]) / (len(edges) - 1))


def cycles_lost(reference_edges, rises, change, end, share):
    """Reference periods from the last full-swing rise before the change to the last one of the hold,
    less the step's share and less the rises between them; positive when the output stalled."""
    before = rises[rises < change]
    after = rises[(rises > change) & (rises <= end)]
    if len(before) == 0:
        raise MeasurementError(f"no full-swing output rise before the change at {change:.4g} s")
    if len(after) == 0:
        raise MeasurementError(f"no full-swing output rise after the change at {change:.4g} s")
    first, last = before[-1], after[-1]
    periods = (last - first) / mean_cycle(reference_edges, first, last)
    excess = periods - share - len(after)
    lost = math.floor(excess + 0.5)
    # a residue near half a period means the output does not sit where the code puts it
    if abs(excess - lost) > 0.25:
        raise MeasurementError(
            f"after the change at {change:.4g} s the output lies {360.0 * (excess - lost):+.0f} deg from the step "
            f"of {360.0 * share:+.2f} deg, so the lost cycles cannot be counted")
    return lost


def settling(reference_edges, edges, change, end, tolerance_deg=1.0, drift_limit_deg=0.3):
    """Time from the change to the first output edge after which every edge of the hold lies within tolerance
    of the settled phase, the mean over the hold's last quarter, with the drift between the last two quarters
    and the largest distance of a last-quarter edge from the settled phase. The time is NaN when the phase still
    moves at the end of the hold, and both the time and the drift are NaN when it stands still but its last
    edges scatter past tolerance, so that settling to the tolerance cannot be told."""
    edges = edges[(edges > change) & (edges <= end)]
    quarter = len(edges) // 4
    if quarter < 4:
        raise MeasurementError(f"{len(edges)} output edges in the hold after {change:.4g} s, too few to tell "
                               f"whether the phase has settled")
    cycle = mean_cycle(reference_edges, change, end)
    phases = delays_deg(reference_edges, edges, cycle)
    if len(phases) != len(edges):
        raise MeasurementError(f"no I-tap edge before the output edges after {change:.4g} s")
    last, before = phases[-quarter:], phases[-2 * quarter:-quarter]
    settled = circular_mean(last)
    earlier = circular_mean(before)
    drift = float(wrap(settled - earlier))
    # the edges scatter by up to half a degree with the transient's step control, so a drift counts only
    # where it stands out of that scatter
    spread = math.sqrt((np.var(wrap(last - settled)) + np.var(wrap(before - earlier))) / (quarter - 1))
    moving = abs(drift) > max(drift_limit_deg, 3.0 * spread)
    scatter = float(np.max(np.abs(wrap(last - settled))))
    if moving:
        return math.nan, drift, settled, scatter
    if scatter > tolerance_deg:
        return math.nan, math.nan, settled, scatter
    outside = np.nonzero(np.abs(wrap(phases - settled)) > tolerance_deg)[0]
    first_good = outside[-1] + 1 if len(outside) else 0
    return float(edges[first_good] - change), drift, settled, scatter


def cycle_means(time, signal, reference_edges):
    """Mean of the signal over each whole reference cycle, with the cycles' start times."""
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)])
    at_edges = np.interp(reference_edges, time, integral)
    return reference_edges[:-1], np.diff(at_edges) / np.diff(reference_edges)


def common_mode_step(reference_edges, starts, means, change, end, before_cycles=3):
    """Largest deviation of a cycle's mean common mode within the hold from its mean just before the change."""
    stops = np.append(starts[1:], np.inf)
    earlier = means[stops <= change][-before_cycles:]
    if len(earlier) < before_cycles:
        raise MeasurementError(f"fewer than {before_cycles} whole cycles before the change at {change:.4g} s")
    later = means[(starts >= change) & (stops <= end)]
    if len(later) == 0:
        raise MeasurementError(f"no whole cycle in the hold after the change at {change:.4g} s")
    deviation = later - float(np.mean(earlier))
    return float(deviation[np.argmax(np.abs(deviation))])


def excursions(time, signal, level, above, start, stop):
    """Start, end and extreme of each excursion above (or below) the level that starts within [start, stop].
    One still under way when the run ends is left out."""
    starts = crossings(time, signal, level, above)
    ends = crossings(time, signal, level, not above)
    found = []
    for begin in starts[(starts >= start) & (starts <= stop)]:
        later = ends[ends > begin]
        if len(later) == 0:
            break
        inside = signal[np.searchsorted(time, begin, "right"):np.searchsorted(time, later[0], "left")]
        if len(inside) == 0:
            extreme = level
        else:
            extreme = float(np.max(inside) if above else np.min(inside))
        found.append((float(begin), float(later[0]), extreme))
    return found


def pulse_widths(time, output, vdd, start, stop):
    """OUT's shortest high and low times at mid-supply that begin within [start, stop], and the lowest peak and
    highest trough of its excursions there."""
    widths = []
    for above in (True, False):
        found = excursions(time, output, vdd / 2, above, start, stop)
        if not found:
            kind = "high" if above else "low"
            raise MeasurementError(f"no whole OUT {kind} time between {start:.4g} and {stop:.4g} s")
        widths.append(min(end - begin for begin, end, _ in found))
    peaks = excursions(time, output, EXCURSION_SHARE * vdd, True, start, stop)
    troughs = excursions(time, output, (1 - EXCURSION_SHARE) * vdd, False, start, stop)
    if not peaks or not troughs:
        raise MeasurementError(f"OUT does not swing between 10 and 90 % of VDD between {start:.4g} and {stop:.4g} s")
    return widths[0], widths[1], min(peak for _, _, peak in peaks), max(trough for _, _, trough in troughs)


def check_schedule(schedule, stop, codes=CODES):
    if len(schedule) < 2:
        raise MeasurementError("the schedule needs a first code and at least one change")
    times = [time for time, _ in schedule] + [stop]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError("the schedule's times and its stop must rise")
    for time, code in schedule:
        if code != int(code) or not 0 <= code < codes:
            raise MeasurementError(f"code {code} at {time:.4g} s is not one of 0 to {codes - 1}")
    for (_, before), (time, after) in zip(schedule, schedule[1:]):
        if before == after:
            raise MeasurementError(f"the code at {time:.4g} s stays {after}: no change to measure")


def code_changes(time, reference, output, common_mode, vdd, schedule, stop, tolerance_deg=1.0, minimum_cycles=15):
    """Code schedule[i][1] holds from schedule[i][0] until the next entry, the last one until stop.
    Every change after the first entry is measured."""
    check_schedule(schedule, stop)
    if time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"the run ends at {time[-1]:.4g} s, before the last code ends at {stop:.4g} s")
    reference_edges = crossings(time, reference, 0.0)
    edges = crossings(time, output, vdd / 2)
    rises = full_swing_rises(time, output, vdd, schedule[0][0])
    starts, means = cycle_means(time, common_mode, reference_edges)
    ends = [entry[0] for entry in schedule[1:]] + [stop]
    changes = []
    for (_, before), (change, after), end in zip(schedule, schedule[1:], ends[1:]):
        cycles = (end - change) / mean_cycle(reference_edges, change, end)
        if cycles < minimum_cycles:
            raise MeasurementError(f"code {after} holds {cycles:.1f} cycles after {change:.4g} s, "
                                   f"fewer than {minimum_cycles}")
        share = step_share(before, after)
        lost = cycles_lost(reference_edges, rises, change, end, share)
        settle, drift, _, scatter = settling(reference_edges, edges, change, end, tolerance_deg)
        step = common_mode_step(reference_edges, starts, means, change, end)
        pulses = pulse_widths(time, output, vdd, change, end)
        changes.append(Change(change, int(before), int(after), share, lost, settle, drift, scatter, step, *pulses))
    return changes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m diophase.change", description=__doc__)
    parser.add_argument("data", help="ngspice wrdata file (wr_singlescale, wr_vecnames)")
    parser.add_argument("--reference", default="i_tap", help="column of the differential I tap")
    parser.add_argument("--output", default="out", help="column of the output clock")
    parser.add_argument("--common-mode", default="cm", help="column of the sums' common mode")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--codes", nargs="+", type=float, required=True,
                        help="time and code pairs: the first code, then each change, s")
    parser.add_argument("--stop", type=float, required=True, help="end of the last code's hold, s")
    parser.add_argument("--tolerance", type=float, default=1.0, help="settling band, deg")
    parser.add_argument("--table", action="store_true", help="print a line for every change")
    args = parser.parse_args(argv)
    try:
        if len(args.codes) % 2:
            raise MeasurementError("--codes takes pairs of time and code")
        schedule = list(zip(args.codes[0::2], args.codes[1::2]))
        table = read_table(args.data, args.reference, args.output, args.common_mode)
        changes = code_changes(table["time"], table[args.reference], table[args.output],
                               table[args.common_mode], args.vdd, schedule, args.stop, args.tolerance)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.table:
        print(f"{'time_ns':>9} {'from':>4} {'to':>4} {'step_deg':>8} {'lost':>4} {'settle_ns':>9} "
              f"{'drift_deg':>9} {'scatter_deg':>11} {'cm_step_mv':>10} {'high_ns':>7} {'low_ns':>7} "
              f"{'peak_pct':>8} {'trough_pct':>10}")
        for change in changes:
            settle = f"{change.settle_s * 1e9:9.2f}" if change.settled else f"{change.status:>9}"
            print(f"{change.time * 1e9:9.2f} {change.before:4d} {change.after:4d} {360.0 * change.share:8.2f} "
                  f"{change.lost:4d} {settle} {change.drift_deg:9.3f} {change.scatter_deg:11.3f} "
                  f"{change.cm_step_v * 1e3:10.2f} {change.min_high_s * 1e9:7.3f} {change.min_low_s * 1e9:7.3f} "
                  f"{100.0 * change.lowest_peak_v / args.vdd:8.1f} {100.0 * change.highest_trough_v / args.vdd:10.1f}")
    # a half-period step can come out as an earlier edge, which gains a pulse and loses none
    print(f"cycles_lost = {max(0, max(change.lost for change in changes))}")
    moving = [change for change in changes if change.status == "moving"]
    scattered = [change for change in changes if change.status == "scatter"]
    if moving:
        print(f"no settle_ns: the phase was still moving at the end of the hold after the change from "
              f"{', '.join(f'{change.before} to {change.after}' for change in moving)}")
    if scattered:
        worst = max(change.scatter_deg for change in scattered)
        print(f"no settle_ns: the edges scatter by up to {worst:.2f} deg about a steady phase after the change from "
              f"{', '.join(f'{change.before} to {change.after}' for change in scattered)}, "
              f"so settling within {args.tolerance:g} deg cannot be told")
    if not moving and not scattered:
        print(f"settle_ns = {max(change.settle_s for change in changes) * 1e9:.2f}")
    print(f"cm_step_mv = {max(abs(change.cm_step_v) for change in changes) * 1e3:.2f}")
    print(f"min_high_ns = {min(change.min_high_s for change in changes) * 1e9:.3f}")
    print(f"min_low_ns = {min(change.min_low_s for change in changes) * 1e9:.3f}")
    print(f"min_peak_pct = {100.0 * min(change.lowest_peak_v for change in changes) / args.vdd:.1f}")
    print(f"max_trough_pct = {100.0 * max(change.highest_trough_v for change in changes) / args.vdd:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
