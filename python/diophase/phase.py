"""Phase of the output clock against the ring's I tap, code by code."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

STEP_DEG = 11.25


class MeasurementError(Exception):
    pass


@dataclass
class Waveforms:
    time: np.ndarray
    reference: np.ndarray
    output: np.ndarray


@dataclass
class CodePhase:
    code: int
    phase_deg: float
    ideal_deg: float
    error_deg: float
    edges: int
    duty_pct: float = math.nan
    duty_cycles: int = 0


@dataclass
class Rotation:
    period_s: float
    offset_deg: float
    rms_error_deg: float
    max_error_deg: float
    worst_code: int
    duty_pct: float
    duty_mean_pct: float
    duty_worst_code: int
    codes: list


def wrap(degrees):
    """Into [-180, 180)."""
    return (np.asarray(degrees, dtype=float) + 180.0) % 360.0 - 180.0


def circular_mean(degrees):
    vector = np.mean(np.exp(1j * np.radians(degrees)))
    if abs(vector) < 1e-9:
        raise MeasurementError("the phases spread evenly round the circle, so they have no common offset")
    return float(np.degrees(np.angle(vector)))


def read_table(path, *columns):
    """ngspice wrdata with wr_singlescale and wr_vecnames: a header of names, then one time column."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split() if lines else []
    if not header or header[0].lower() != "time":
        raise MeasurementError(f"{path}: the first line is not a header of vector names starting with time")
    names = [name.lower() for name in header]
    missing = [name for name in columns if name.lower() not in names]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} (columns: {' '.join(header)})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(words)} values where the header names {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if len(rows) < 3:
        raise MeasurementError(f"{path}: fewer than three samples")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not rise monotonically")
    return {name: table[:, names.index(name.lower())] for name in ("time",) + columns}


def read_columns(path, reference, output):
    table = read_table(path, reference, output)
    return Waveforms(table["time"], table[reference], table[output])


def crossings(time, signal, level, rising=True):
    """Times where the signal crosses the level, by linear interpolation."""
    above = np.asarray(signal) > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    before, after = signal[index], signal[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def period(edges):
    if len(edges) < 2:
        raise MeasurementError("fewer than two rising edges of the reference")
    return float(np.mean(np.diff(edges)))


def delays_deg(reference_edges, output_edges, cycle):
    """Each output edge's delay after the latest reference edge before it, in degrees of the cycle."""
    place = np.searchsorted(reference_edges, output_edges, side="right") - 1
    kept = place >= 0
    delay = output_edges[kept] - reference_edges[place[kept]]
    return delay / cycle * 360.0


def duty(time, signal, level, start, stop, cycle=None):
    """High share of each whole cycle between two rises within [start, stop]. Given the reference's cycle, a cycle
    more than a quarter away from it fails, because a missing or an extra pulse would read as a duty."""
    rises = crossings(time, signal, level, True)
    falls = crossings(time, signal, level, False)
    rises = rises[(rises >= start) & (rises <= stop)]
    high = []
    for rise, following in zip(rises[:-1], rises[1:]):
        if cycle is not None and abs((following - rise) / cycle - 1.0) > 0.25:
            raise MeasurementError(f"the output's cycle at {rise:.4g} s lasts {following - rise:.4g} s against the "
                                   f"reference's {cycle:.4g} s, a missing or an extra pulse")
        fall = falls[(falls > rise) & (falls < following)]
        if len(fall) != 1:
            raise MeasurementError(f"output has {len(fall)} falling edges in the cycle at {rise:.4g} s")
        high.append((fall[0] - rise) / (following - rise))
    return high


def rotation(waves, start, step, codes=32, measured=4, reference_level=0.0, output_level=0.9):
    """Phase of every code. Code c holds from start + c*step; its last `measured` reference cycles count."""
    reference_edges = crossings(waves.time, waves.reference, reference_level)
    output_edges = crossings(waves.time, waves.output, output_level)
    end = start + codes * step
    if waves.time[-1] < end * (1 - 1e-9):
        raise MeasurementError(f"the run ends at {waves.time[-1]:.4g} s, before the last code ends at {end:.4g} s")
    cycle = period(reference_edges[(reference_edges >= start) & (reference_edges <= end)])
    if not 2 * measured * cycle < step:
        raise MeasurementError(f"a code lasts {step:.4g} s, too short for {measured} cycles of {cycle:.4g} s after it settles")
    results = []
    for code in range(codes):
        stop = start + (code + 1) * step
        window = (output_edges > stop - measured * cycle) & (output_edges <= stop)
        if window.sum() < measured - 1:
            raise MeasurementError(f"code {code}: {window.sum()} output edges in its last {measured} cycles")
        phases = delays_deg(reference_edges, output_edges[window], cycle)
        if len(phases) == 0:
            raise MeasurementError(f"code {code}: no reference edge before its output edges")
        phase = circular_mean(phases) % 360.0
        high = duty(waves.time, waves.output, output_level, stop - measured * cycle, stop, cycle)
        if not high:
            raise MeasurementError(f"code {code}: no whole output cycle in its last {measured} cycles for the duty")
        results.append(CodePhase(code, phase, code * STEP_DEG, math.nan, int(window.sum()),
                                 float(100.0 * np.mean(high)), len(high)))
    offset = circular_mean([result.phase_deg - result.ideal_deg for result in results])
    errors = wrap([result.phase_deg - result.ideal_deg - offset for result in results])
    for result, error in zip(results, errors):
        result.error_deg = float(error)
    worst = int(np.argmax(np.abs(errors)))

    # duty of the code farthest from 50 %, and the mean over every measured cycle
    duties = np.array([result.duty_pct for result in results])
    cycles = np.array([result.duty_cycles for result in results])
    duty_worst = int(np.argmax(np.abs(duties - 50.0)))
    duty_mean = float(np.sum(duties * cycles) / np.sum(cycles))
    return Rotation(cycle, offset % 360.0, float(np.sqrt(np.mean(errors ** 2))), float(abs(errors[worst])), worst,
                    float(duties[duty_worst]), duty_mean, duty_worst, results)


def plot(result, path, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3), dpi=100)
    axes.bar([code.code for code in result.codes], [code.error_deg for code in result.codes], color="tab:blue")
    axes.axhline(0, color="black", linewidth=0.8)
    for limit in (-5.625, 5.625):
        axes.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlabel("code")
    axes.set_ylabel("phase error (deg)")
    axes.set_title(title, fontsize=9)
    axes.set_xlim(-1, len(result.codes))
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m diophase.phase")
    parser.add_argument("data", help="ngspice wrdata file (wr_singlescale, wr_vecnames)")
    parser.add_argument("--reference", default="i_tap", help="column of the differential I tap")
    parser.add_argument("--output", default="out", help="column of the output clock")
    parser.add_argument("--start", type=float, required=True, help="time at which code 0 starts, s")
    parser.add_argument("--step", type=float, required=True, help="time each code holds, s")
    parser.add_argument("--codes", type=int, default=32)
    parser.add_argument("--measured", type=int, default=4, help="cycles measured at the end of each code")
    parser.add_argument("--vdd", type=float, required=True, help="supply, for the output's mid-level")
    parser.add_argument("--table", action="store_true", help="print the per-code table")
    parser.add_argument("--plot", help="write a PNG of error against code")
    parser.add_argument("--title", default="phase error against code")
    args = parser.parse_args(argv)
    try:
        waves = read_columns(args.data, args.reference, args.output)
        result = rotation(waves, args.start, args.step, args.codes, args.measured, 0.0, args.vdd / 2)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.table:
        print(f"{'code':>4} {'phase_deg':>10} {'ideal_deg':>10} {'error_deg':>10} {'edges':>5}")
        for code in result.codes:
            print(f"{code.code:4d} {code.phase_deg:10.3f} {code.ideal_deg:10.3f} {code.error_deg:10.3f} {code.edges:5d}")
        # duty in a table of its own, because diophase.plots reads the phase table as rows of five words
        print(f"{'code':>4} {'duty_pct':>8} {'cycles':>6}")
        for code in result.codes:
            print(f"{code.code:4d} {code.duty_pct:8.3f} {code.duty_cycles:6d}")
    if args.plot:
        plot(result, args.plot, args.title)
    print(f"rms_err_deg = {result.rms_error_deg:.4f}")
    print(f"max_err_deg = {result.max_error_deg:.4f}")
    print(f"worst_code = {result.worst_code}")
    print(f"offset_deg = {result.offset_deg:.3f}")
    print(f"period_ns = {result.period_s * 1e9:.5f}")
    print(f"duty_mean_pct = {result.duty_mean_pct:.3f}")
    print(f"duty_worst_code = {result.duty_worst_code}")
    # duty_pct stays the last line, where make rot stops printing the log
    print(f"duty_pct = {result.duty_pct:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
