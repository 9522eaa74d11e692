"""The datasheet's table of characteristics, from the values and verdicts of a sign-off run."""

import argparse
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

from diophase.phase import MeasurementError

CORNERS = ("tt", "ss_cold", "ff_hot")

# where each bench's figure comes from; the array is the extracted layout wherever it appears
WHOLE = "whole circuit, extracted array, other blocks schematic, logic as kit cells"
SOURCES = {
    "tune": "schematic bias and ring, extracted array as load",
    "rot": WHOLE,
    "wake": WHOLE,
    "pd": WHOLE,
    "power": WHOLE,
    "fmax": WHOLE,
    "lstart": WHOLE,
    "quad": "analog chain, extracted array, other blocks schematic",
    "wcell": "I cell driven by a sine shaped like stage 0, schematic bias, extracted array",
    "warray": "extracted array alone",
    "jitter": "estimate from .noise of the schematic ring, the extracted array and the schematic limiter",
    "lloop": "schematic limiter",
    "lamp": "schematic limiter behind the extracted array",
    "model": "model, from block runs of the extracted array and schematic blocks",
    "logic": "RTL and mapped netlist in Icarus",
    "flow": "routed logic, OpenSTA",
}
FIGURE_SOURCES = {
    "rot.model_diff_deg": "model against the whole circuit at the same control current",
    "fmax.cycles_lost": "whole circuit, extracted array, other blocks schematic, logic as events at tt and ff_hot "
                        "and as kit cells at ss_cold",
}

# the flow times the routed logic at the slow and fast Liberty corners, in a column of their own
LIBERTY_BENCHES = ("flow",)
LIBERTY_CORNERS = ("slow", "fast")


def read_rows(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    config = Path(config)
    if not config.is_file():
        raise MeasurementError(f"{config}: no such configuration")
    data = tomllib.loads(config.read_text())
    rows = []
    if "include" in data:
        rows += read_rows(config.parent.parent / data["include"])
    return rows + data.get("spec", [])


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such values file; run the sign-off first")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasurementError(f"{path}: not a values table with row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}: not a number in row {record.get('row')}") from None
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def worst(row, values):
    """The value that comes closest to failing: the largest against a max, the smallest against a min."""
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    centre = (row["min"] + row["max"]) / 2
    return max(values, key=lambda value: abs(value - centre))


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def row_corners(row):
    """The corners that a row runs at: its own list, or typical alone for mismatch samples."""
    return row.get("corners", ("tt",) if "samples" in row else CORNERS)


def absent(row, corner):
    if corner in row_corners(row):
        return "not run"
    return "row at tt only" if "samples" in row and "corners" not in row else "not a corner of the row"


def cells(row, found):
    """The worst value at each corner, or the statistic over the samples where the row has samples."""
    if "samples" in row and row.get("statistic"):
        # the statistic's two ends at each corner, as the sign-off writes them ("tt, 3sigma of 8 samples")
        result = []
        for corner in CORNERS:
            ends = [(where, value) for where, value in found if where.split(",")[0].split()[0] == corner]
            if ends:
                what = ends[0][0].split(",", 1)[1].strip() if "," in ends[0][0] else "statistic"
                result.append(" to ".join(f"{value:.4g}" for _, value in ends) + f" ({what})")
            else:
                result.append(absent(row, corner))
        return result
    result = []
    for corner in CORNERS:
        values = [value for where, value in found if where.split()[0] == corner]
        if values:
            result.append(f"{worst(row, values):.4g}")
        else:
            result.append(absent(row, corner))
    return result


def liberty_cell(row, found, folder):
    """Each Liberty corner's figure from the flow's own check logs, or the row's value where they name none."""
    bench, name = row["figure"].split(".", 1)
    parts = []
    for where, value in dict(found).items():
        logs = Path(folder) / "spec" / bench / where.split()[0] / "checks"
        figures = {}
        for corner in LIBERTY_CORNERS:
            path = logs / f"{corner}.log"
            if not path.is_file():
                raise MeasurementError(f"{path}: no such check log of the flow")
            lines = [line.split("=", 1)[1].strip() for line in path.read_text().splitlines()
                     if line.startswith(f"{name} =")]
            if len(lines) > 1:
                raise MeasurementError(f"{path}: {name} is printed {len(lines)} times")
            if lines:
                try:
                    figures[corner] = float(lines[0])
                except ValueError:
                    raise MeasurementError(f"{path}: {name} is not a number") from None
        if not figures:
            parts.append(f"{value:.4g}")
        elif len(figures) == len(LIBERTY_CORNERS):
            parts.append(", ".join(f"{figure:.3f} ({corner})" for corner, figure in figures.items()))
        else:
            raise MeasurementError(f"{logs}: {name} is printed at {', '.join(figures)} only")
    return "; ".join(parts)


def table(configs, runs, run_name):
    lines = [".. generated by python -m diophase.datasheet from the run named below; do not edit", "",
             f"Figures from {run_name}.", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - row", "     - limit", "     - unit", *[f"     - {corner}" for corner in CORNERS],
             "     - slow and fast Liberty", "     - source", "     - status"]
    for config in configs:
        name = Path(config).stem
        folder = Path(runs) / name
        values = read_values(folder / "spec" / "values.csv")
        report_path = folder / "report.json"
        if not report_path.is_file():
            raise MeasurementError(f"{report_path}: no such report")
        report = json.loads(report_path.read_text())
        status = {item["name"]: item["status"] for item in report["checks"].get("spec", {}).get("items", [])}
        for row in read_rows(config):
            found = values.get(row["name"], [])
            bench = row["figure"].split(".")[0]
            kind = "stretch" if row.get("stretch") else "binding"
            verdict = status.get(row["name"])
            if verdict is None and row.get("stretch") and found:
                # a stretch row gates nothing, so the report holds no item for it: say how its values stand
                inside = all(row.get("min", -math.inf) <= value <= row.get("max", math.inf) for _, value in found)
                verdict = "stretch, met" if inside else "stretch, missed"
            elif verdict is None:
                verdict = "not judged"
            entries = cells(row, found) if found else ["not measured"] * 3
            liberty = ""
            if bench in LIBERTY_BENCHES:
                liberty = liberty_cell(row, found, folder) if found else "not measured"
                entries = ["not a corner of the row"] * 3
            lines += [f"   * - ``{row['name']}`` ({kind})", f"     - {limit_text(row)}",
                      f"     - {row.get('unit', '')}", *[f"     - {entry}" for entry in entries], f"     - {liberty}",
                      f"     - {FIGURE_SOURCES.get(row['figure']) or SOURCES.get(bench, 'not known for bench ' + bench)}", f"     - {verdict}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m diophase.datasheet")
    parser.add_argument("runs", help="the sign-off's build folder, holding one folder for each configuration")
    parser.add_argument("--config", action="append", required=True, help="configuration, in the table's order")
    parser.add_argument("--run", required=True, help="name of the run, printed above the table")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = table(args.config, args.runs, args.run)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
