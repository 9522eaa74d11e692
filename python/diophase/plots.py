"""Datasheet plots from the folders of a signoff run."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import phase, wake
from .phase import MeasurementError

CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
WIDTH_IN = 9.0
DPI = 100
BAND_MHZ = (200.0, 300.0)
HALF_STEP_DEG = phase.STEP_DEG / 2


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    return path.read_text(errors="replace")


# deck and log parsing

def deck_value(text, pattern, label):
    """The number on the one deck line that the pattern matches."""
    found = re.findall(pattern, text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} lines for {label} where exactly one was expected")
    try:
        return float(found[0])
    except ValueError:
        raise MeasurementError(f"{label} = {found[0]} is not a number") from None


def deck_param(text, name):
    return deck_value(text, rf"^\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", f".param {name}")


def deck_temperature(text):
    return deck_value(text, r"^\s*\.temp\s+(\S+)\s*$", ".temp")


def pwl_points(text, source):
    """Time and level pairs of a PWL source; {vdd} reads as 1 and 0 as 0."""
    found = re.findall(rf"^\s*{re.escape(source)}\s+\S+\s+\S+\s+pwl\(([^)]*)\)", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} PWL sources named {source} where exactly one was expected")
    words = found[0].split()
    if len(words) < 2 or len(words) % 2:
        raise MeasurementError(f"{source}: a PWL list of {len(words)} words, not time and level pairs")
    points = []
    for time, level in zip(words[0::2], words[1::2]):
        if level.lower() not in ("0", "{vdd}"):
            raise MeasurementError(f"{source}: level {level} is neither 0 nor {{vdd}}")
        try:
            points.append((float(time), 1 if level != "0" else 0))
        except ValueError:
            raise MeasurementError(f"{source}: time {time} is not a number") from None
    return points


def pwl_changes(points):
    """Middle of each edge of a logic PWL, with the level after it."""
    changes = []
    for (t0, v0), (t1, v1) in zip(points[:-1], points[1:]):
        if v0 != v1:
            changes.append(((t0 + t1) / 2, v1))
    return changes


def pwl_level(points, time):
    level = points[0][1]
    for point_time, point_level in points:
        if point_time > time:
            break
        level = point_level
    return level


def code_schedule(deck, bits=5):
    """Start and step of the codes from the PH sources of a rot deck, checked to step 0, 1, ... evenly."""
    sources = [pwl_points(deck, f"vPH{bit}_drive") for bit in range(bits)]
    times = sorted({round(time, 12) for points in sources for time, _ in pwl_changes(points)})
    if len(times) < 2:
        raise MeasurementError("the deck changes PH fewer than twice")
    changes = np.array(times)
    steps = np.diff(changes)
    step = float(np.mean(steps))
    # the deck writes times to six digits, so a change can read 5 ps off
    if np.max(np.abs(steps - step)) > 20e-12:
        raise MeasurementError(f"PH changes are not evenly spaced ({np.min(steps):.4g} to {np.max(steps):.4g} s)")
    for index, time in enumerate(changes, start=1):
        code = sum(pwl_level(points, time + step / 2) << bit for bit, points in enumerate(sources))
        if code != index:
            raise MeasurementError(f"PH reads {code} after the change at {time:.4g} s where code {index} was expected")
    codes = np.arange(1, len(changes) + 1)
    step, start = np.polyfit(codes, changes, 1)
    return float(start), float(step), len(changes) + 1


def release_time(deck):
    changes = pwl_changes(pwl_points(deck, "vPD_drive"))
    falls = [time for time, level in changes if level == 0]
    if len(falls) != 1:
        raise MeasurementError(f"PD falls {len(falls)} times in the deck where once was expected")
    return falls[0]


def logged_table(log):
    """Per-code rows that diophase.phase printed into a bench's log."""
    lines = log.split("\n")
    heads = [index for index, line in enumerate(lines) if line.split()[:2] == ["code", "phase_deg"]]
    if len(heads) != 1:
        raise MeasurementError(f"{len(heads)} per-code tables in the log where exactly one was expected")
    rows = {}
    for line in lines[heads[0] + 1:]:
        words = line.split()
        if len(words) != 5:
            break
        try:
            rows[int(words[0])] = float(words[3])
        except ValueError:
            raise MeasurementError(f"a per-code row reads '{line.strip()}'") from None
    if not rows:
        raise MeasurementError("the per-code table has no rows")
    return rows


def logged_figures(log, names):
    """'name = number' lines of a log; every name must be there exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(values) != 1:
            raise MeasurementError(f"{len(values)} lines give {name} where exactly one was expected")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise MeasurementError(f"{name} = {values[0]} is not a number") from None
        if not np.isfinite(found[name]):
            raise MeasurementError(f"{name} = {values[0]} is not finite")
    return found


def netlist_source(run, cells):
    """Which of the cells the run simulated from extraction, as words for a title."""
    folder = Path(run) / "netlists"
    extracted, schematic = [], []
    for cell in cells:
        if (folder / f"{cell}.schematic.spice").is_file():
            schematic.append(cell)
        elif (folder / f"{cell}.spice").is_file():
            extracted.append(cell)
        else:
            raise MeasurementError(f"{folder}: no netlist of {cell}")
    if extracted == ["dp_warray"]:
        return "extracted array, schematic blocks"
    if not extracted:
        return "schematic blocks"
    return f"extracted {', '.join(extracted)}, schematic {', '.join(schematic) or 'none'}"


# measurements

WHOLE_CIRCUIT = ("dp_bias", "dp_ring", "dp_warray", "dp_wdec", "dp_lim", "dp_ctrl")
TUNING_CELLS = ("dp_bias", "dp_ring", "dp_warray")


def corner_rotation(run, corner, tolerance_deg=0.01):
    """The 32-code phase errors of one corner from rot.dat, checked against the bench's own table."""
    folder = Path(run) / "spec" / "rot" / corner
    deck = read_text(folder / "rot.sp")
    vdd = deck_param(read_text(folder / "header.spice"), "vdd")
    start, step, codes = code_schedule(deck)
    waves = phase.read_columns(folder / "rot.dat", "i_tap", "out")
    result = phase.rotation(waves, start, step, codes, 4, 0.0, vdd / 2)
    logged = logged_table(read_text(folder / "command.log"))
    if sorted(logged) != [code.code for code in result.codes]:
        raise MeasurementError(f"{folder}: the bench's table lists codes {sorted(logged)}, not 0 to {codes - 1}")
    worst = max(abs(code.error_deg - logged[code.code]) for code in result.codes)
    if worst > tolerance_deg:
        raise MeasurementError(f"{folder}: the errors differ from the bench's table by up to {worst:.4f} deg")
    return result


def wake_waves(run, corner="tt"):
    folder = Path(run) / "spec" / "wake" / corner
    release = release_time(read_text(folder / "wake.sp"))
    vdd = deck_param(read_text(folder / "header.spice"), "vdd")
    table = phase.read_table(folder / "wake.dat", "i_tap", "out", "rdy", "vbn_w")
    if table["time"][-1] <= release:
        raise MeasurementError(f"{folder}: the run ends before PD is released")
    ready = wake.first_time(table["time"], table["rdy"], vdd / 2, release)
    edges = phase.crossings(table["time"], table["i_tap"], 0.0)
    edges = edges[edges > ready]
    if len(edges) < 2:
        raise MeasurementError(f"{folder}: no whole I-tap cycle after RDY")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    return table, release, ready, vdd, frequency


def tuning_points(folder, points=8):
    """ICTL and frequency of every point of a tune_curve run, with the run's temperature."""
    folder = Path(folder)
    log = read_text(folder / "run.log")
    names = [f"ictl{k}_ua" for k in range(points)] + [f"f{k}_mhz" for k in range(points)]
    figures = logged_figures(log, names)
    current = np.array([figures[f"ictl{k}_ua"] for k in range(points)])
    frequency = np.array([figures[f"f{k}_mhz"] for k in range(points)])
    if np.any(current <= 0) or np.any(frequency <= 0):
        raise MeasurementError(f"{folder}: a current or frequency is not positive")
    if np.any(np.diff(current) <= 0):
        raise MeasurementError(f"{folder}: the pin currents do not rise from point to point")
    return current, frequency, deck_temperature(read_text(folder / "run.sp"))


# figures

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as module
    return module


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    return path


def plot_rotation(results, frequency, source, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 3.8))
    for corner, result in results.items():
        codes = [code.code for code in result.codes]
        errors = [code.error_deg for code in result.codes]
        label = f"{corner}: {result.rms_error_deg:.2f} deg rms, {result.max_error_deg:.2f} deg worst"
        axes.plot(codes, errors, marker="o", markersize=3.5, linewidth=1.0, color=COLORS.get(corner), label=label)
    axes.axhline(0, color="black", linewidth=0.6)
    for limit in (-HALF_STEP_DEG, HALF_STEP_DEG):
        axes.axhline(limit, color="tab:gray", linewidth=0.8, linestyle="--")
    axes.text(31.3, HALF_STEP_DEG - 0.2, "half a step, 5.625 deg", ha="right", va="top", fontsize=8, color="tab:gray")
    axes.set_xlim(-0.5, 31.5)
    axes.set_ylim(-8.5, 6.5)
    axes.set_xticks(range(0, 32, 4))
    axes.set_xlabel("PH code")
    axes.set_ylabel("phase error (deg)")
    axes.set_title(f"phase error against code at {frequency / 1e6:.0f} MHz, whole circuit, {source}", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower center", ncol=3)
    figure.tight_layout()
    return save(figure, path)


def plot_wake(table, release, ready, frequency, source, corner, path):
    plt = pyplot()
    figure, panels = plt.subplots(4, 1, sharex=True, figsize=(WIDTH_IN, 6.0))
    time_ns = (table["time"] - release) * 1e9
    traces = (("i_tap", "I tap (V)"), ("out", "OUT (V)"), ("rdy", "RDY (V)"), ("vbn_w", "VBN_W (V)"))
    for axes, (name, label) in zip(panels, traces):
        axes.plot(time_ns, table[name], linewidth=0.6, color="tab:blue")
        axes.set_ylabel(label, fontsize=9)
        axes.axvline(0, color="tab:green", linewidth=1.0)
        axes.axvline((ready - release) * 1e9, color="tab:red", linewidth=1.0, linestyle="--")
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=8)
    top = panels[0]
    peak = float(np.max(np.abs(table["i_tap"])))
    top.set_ylim(-1.2 * peak, 1.8 * peak)
    top.annotate("PD released", xy=(0, 1), xycoords=("data", "axes fraction"), xytext=(4, -4),
                 textcoords="offset points", ha="left", va="top", fontsize=8, color="tab:green")
    top.annotate(f"RDY at {(ready - release) * 1e9:.1f} ns", xy=((ready - release) * 1e9, 1),
                 xycoords=("data", "axes fraction"), xytext=(-4, -4), textcoords="offset points",
                 ha="right", va="top", fontsize=8, color="tab:red")
    panels[-1].set_xlabel("time from PD release (ns)")
    panels[-1].set_xlim(time_ns[0], time_ns[-1])
    panels[0].set_title(f"wake-up from sleep at {corner}, I tap at {frequency / 1e6:.1f} MHz, whole circuit, {source}",
                        fontsize=10)
    figure.tight_layout()
    return save(figure, path)


def plot_tuning(curves, source, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 4.5))
    axes.axhspan(*BAND_MHZ, color="tab:green", alpha=0.15, linewidth=0)
    axes.text(21, BAND_MHZ[0] + 8, "specified band, 200 to 300 MHz", fontsize=8, color="tab:green", va="bottom")
    for corner, (current, frequency, temperature) in curves.items():
        axes.plot(current, frequency, marker="o", markersize=4, linewidth=1.0, color=COLORS.get(corner),
                  label=f"{corner}, {temperature:g} C")
    axes.set_xscale("log")
    axes.set_yscale("log")
    ticks = [20, 30, 50, 100, 200]
    axes.set_xticks(ticks, [str(tick) for tick in ticks])
    axes.set_xticks([], minor=True)
    axes.set_xlim(18, 220)
    frequency_ticks = [50, 100, 200, 300, 500, 700]
    axes.set_yticks(frequency_ticks, [str(tick) for tick in frequency_ticks])
    axes.set_yticks([], minor=True)
    axes.set_xlabel("ICTL at the pin (uA)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title(f"ring frequency against ICTL, bias, ring and array alone, {source}", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    return save(figure, path)


# commands

def rotation_command(args):
    results = {corner: corner_rotation(args.runs, corner) for corner in CORNERS}
    source = netlist_source(args.runs, WHOLE_CIRCUIT)
    frequency = deck_param(read_text(Path(args.runs) / "spec" / "rot" / CORNERS[0] / "header.spice"), "f_op")
    for corner, result in results.items():
        print(f"{corner}: rms_err_deg = {result.rms_error_deg:.4f}, max_err_deg = {result.max_error_deg:.4f}")
    return [plot_rotation(results, frequency, source, Path(args.out) / "rot_error_corners.png")]


def wake_command(args):
    table, release, ready, _, frequency = wake_waves(args.runs, args.corner)
    print(f"{args.corner}: t_ready_ns = {(ready - release) * 1e9:.3f}")
    source = netlist_source(args.runs, WHOLE_CIRCUIT)
    return [plot_wake(table, release, ready, frequency, source, args.corner, Path(args.out) / f"wake_{args.corner}.png")]


def tuning_command(args):
    curves, sources = {}, set()
    for corner in CORNERS:
        run = Path(args.runs) / corner
        curves[corner] = tuning_points(run / "spec" / "tune_curve" / corner)
        sources.add(netlist_source(run, TUNING_CELLS))
        current, frequency, _ = curves[corner]
        print(f"{corner}: " + ", ".join(f"{i:.1f} uA {f:.1f} MHz" for i, f in zip(current, frequency)))
    if len(sources) != 1:
        raise MeasurementError(f"the corners' runs used different netlists: {sorted(sources)}")
    return [plot_tuning(curves, sources.pop(), Path(args.out) / "tuning.png")]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m diophase.plots", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    rotation = commands.add_parser("rotation", help="phase error against code at the three corners")
    rotation.add_argument("runs", help="a signoff run's folder, holding spec/rot/CORNER")
    wakeup = commands.add_parser("wake", help="the wake-up waveforms at one corner")
    wakeup.add_argument("runs", help="a signoff run's folder, holding spec/wake/CORNER")
    wakeup.add_argument("--corner", default="tt")
    tuning = commands.add_parser("tuning", help="ring frequency against ICTL at the three corners")
    tuning.add_argument("runs", help="a folder holding one tune_curve run a corner, CORNER/spec/tune_curve/CORNER")
    for command in (rotation, wakeup, tuning):
        command.add_argument("--out", default="doc/plots", help="folder for the PNG")
    args = parser.parse_args(argv)
    handlers = {"rotation": rotation_command, "wake": wake_command, "tuning": tuning_command}
    try:
        written = handlers[args.command](args)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path} ({path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
