"""Start of the limiter's clock after release from sleep."""

import argparse
import sys

import numpy as np

from .phase import MeasurementError, crossings, read_table
from .wake import full_swing_rises


def clock_start(time, reference, clock, vdd, release, settled_cycles=10):
    """Time from release to the first full-swing rise from which every reference cycle holds exactly one."""
    edges = crossings(time, reference, 0.0, True)
    edges = edges[edges > release]
    rises = full_swing_rises(time, clock, vdd, release)
    if len(edges) < settled_cycles + 1:
        raise MeasurementError(f"fewer than {settled_cycles} reference cycles after release")
    counts = np.array([np.sum((rises >= edges[k]) & (rises < edges[k + 1])) for k in range(len(edges) - 1)])
    wrong = np.nonzero(counts != 1)[0]
    first_good = wrong[-1] + 1 if len(wrong) else 0
    if len(counts) - first_good < settled_cycles:
        raise MeasurementError("the clock does not give one full-swing pulse per cycle at the end of the run")
    if first_good == 0:
        later = rises
    else:
        later = rises[rises >= edges[first_good]]
    return float(later[0] - release)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="ngspice wrdata file (wr_singlescale, wr_vecnames)")
    parser.add_argument("--reference", default="i_tap")
    parser.add_argument("--clock", default="clk")
    parser.add_argument("--release", type=float, required=True, help="time PD falls, s")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        table = read_table(args.data, args.reference, args.clock)
        start = clock_start(table["time"], table[args.reference], table[args.clock], args.vdd, args.release)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"t_start_ns = {start * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
