"""Count hit pulses of the train bench against the windows of its input charges."""

import argparse
import os
import sys

import numpy as np


def read_wrdata(path):
    """Time, hit and done columns of an ngspice wrdata file written as 'v(hit) v(done) ...'."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] < 4 or table.shape[1] % 2:
        raise ValueError(f"{path}: expected pairs of columns starting with hit and done, got {table.shape[1]}")
    if not np.all(np.diff(table[:, 0]) >= 0):
        raise ValueError(f"{path}: time is not monotonic")
    return table[:, 0], table[:, 1], table[:, 3]


def rising_edges(time, signal, low, high):
    """Times where the signal passes high after it was last below low."""
    edges = []
    armed = signal[0] < low
    for index in range(1, len(signal)):
        if armed and signal[index] >= high:
            before, after = signal[index - 1], signal[index]
            fraction = (high - before) / (after - before) if after != before else 0.0
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
        elif signal[index] < low:
            armed = True
    return np.array(edges)


def count_errors(hit_times, done_time, first, spacing, pulses):
    """Windows without exactly one hit, plus hits between the search's end and the first window."""
    errors = 0
    counts = []
    for index in range(pulses):
        start = first + index * spacing
        inside = np.sum((hit_times >= start) & (hit_times < start + spacing))
        counts.append(int(inside))
        if inside != 1:
            errors += 1
    early = np.sum((hit_times >= done_time) & (hit_times < first))
    return errors + int(early), counts, int(early)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=None, help="wrdata file (default: $SIGNOFF_DIR/hits.txt)")
    parser.add_argument("--vdd", type=float, default=None, help="supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--first", type=float, required=True, help="start of the first window, s")
    parser.add_argument("--spacing", type=float, required=True, help="window length, s")
    parser.add_argument("--pulses", type=int, required=True)
    args = parser.parse_args(argv)

    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "hits.txt")
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    try:
        time, hit, done = read_wrdata(path)
    except ValueError as error:
        print(f"count_hits: {error}", file=sys.stderr)
        return 2

    done_edges = rising_edges(time, done, 0.3 * vdd, 0.7 * vdd)
    if len(done_edges) == 0:
        print("count_hits: the trim search never asserted done", file=sys.stderr)
        return 3
    if done_edges[0] >= args.first:
        print("count_hits: the trim search ended after the first charge", file=sys.stderr)
        return 3

    hits = rising_edges(time, hit, 0.3 * vdd, 0.7 * vdd)
    errors, counts, early = count_errors(hits, done_edges[0], args.first, args.spacing, args.pulses)
    for index, count in enumerate(counts, start=1):
        print(f"hits_window{index} = {count}")
    print(f"early_hits = {early}")
    print(f"count_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
