"""Trim codes found by the search over several noise seeds, and the best code, for one sample.

Run from the project root as a module, with a header and netlist written by signoff:

    python3 -m scripts.trim_budget --header H --netlist N --folder F --seeds 1 2 3 4 5

Under signoff the SIGNOFF_* variables stand in for the options.
"""

import argparse
import os
import shutil
import sys
from pathlib import Path

import numpy as np

from benches import trim_bench

SWEEP_START = 1e-6
SWEEP_HOLD = 150e-9
SWEEP_WINDOW = 50e-9
# the threshold dac settles for about a microsecond after a code step
STEP_HOLD = 1.5e-6
STEP_WINDOW = 300e-9
# the reference trip for the discriminator offset starts this far below the baseline
OFFSET_MARGIN = 2e-3


def window_levels(time, signal, starts, hold, window):
    """Time average of signal over the last window of each hold that begins at starts."""
    levels = []
    for start in starts:
        low, high = start + hold - window, start + hold
        if time[0] > low or time[-1] < high:
            raise ValueError(f"the waves do not cover {low:.4g} to {high:.4g} s")
        grid = np.concatenate([[low], time[(time > low) & (time < high)], [high]])
        level = np.interp(grid, time, signal)
        levels.append(float(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid)) / window))
    return np.array(levels)


def static_trips(vthr, baseline, offset, sensitivity_mv_per_fc):
    """Charge in fC that takes shout from its baseline to the trip at each code.

    The discriminator trips where shout reaches vthr + offset, so a negative charge means the
    channel fires at rest.
    """
    return (baseline - (np.asarray(vthr) + offset)) * 1e3 / sensitivity_mv_per_fc


def best_code(trips):
    """Code whose static trip lies closest to the baseline; the lower code wins a tie."""
    trips = np.asarray(trips, dtype=float)
    if trips.ndim != 1 or len(trips) == 0 or not np.all(np.isfinite(trips)):
        raise ValueError("static trips must be a finite list, one per code")
    return int(np.argmin(np.abs(trips)))


def reference_code(vthr, baseline, margin=OFFSET_MARGIN):
    """Code whose vthr lies closest to margin below the baseline, so that hit rests low."""
    below = np.nonzero(np.asarray(vthr) < baseline - margin)[0]
    if len(below) == 0:
        raise ValueError("no trim code puts vthr below the baseline")
    return int(below[np.argmax(np.asarray(vthr)[below])])


class Budget:
    def __init__(self, folder, header, netlist, vdd, process="tt"):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.vdd = vdd
        self.process = process

    def sample(self, name, seed):
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        return trim_bench.Sample({
            "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(self.header),
            "SIGNOFF_NETLIST": str(self.netlist), "SIGNOFF_VDD": str(self.vdd),
            "SIGNOFF_TEMP": str(trim_bench.SEARCH_TEMP), "SIGNOFF_SEED": str(seed),
            "SIGNOFF_PROCESS": self.process})

    def sweep(self, sample):
        """vthr at rest for every trim code at threshold code 0, shout before the sweep, and
        the step of vthr from threshold code 0 to 1 at the last trim code."""
        starts = SWEEP_START + SWEEP_HOLD * np.arange(32)
        steps = [(0.0, 0)] + [(start, code) for code, start in enumerate(starts) if code > 0]
        end_of_sweep = starts[-1] + SWEEP_HOLD
        code_one = end_of_sweep + STEP_HOLD
        stop = code_one + STEP_HOLD
        sample.run("sweep", sample.deck(
            "vthr over every trim code at threshold code 0, then code 1", trim_bench.SEARCH_TEMP,
            trim_bench.code_sequence_sources("thr", ((0.0, 0), (code_one, 1)), self.vdd) + "\n"
            + trim_bench.code_sequence_sources("trim", steps, self.vdd) + "\nvrst rst_en 0 0\n",
            f"save xdut.vthr shout\ntran 5n {stop:.6e}\nwrdata sweep.txt v(xdut.vthr) v(shout)\n"))
        time, vthr, shout = trim_bench.read_waves(sample.folder / "sweep.txt", 2)
        levels = window_levels(time, vthr, starts, SWEEP_HOLD, SWEEP_WINDOW)
        rest = window_levels(time, shout, [0.0], SWEEP_START, SWEEP_START / 2)[0]
        code_zero_level, code_one_level = window_levels(
            time, vthr, [end_of_sweep, code_one], STEP_HOLD, STEP_WINDOW)
        return levels, rest, code_zero_level - code_one_level

    def offset(self, sample, vthr, rest, sensitivity_mv_per_fc):
        """Baseline of shout and the discriminator's trip less vthr, by a slow ramp."""
        code = reference_code(vthr, rest)
        charge, figures = sample.trip(
            "offset", trim_bench.SEARCH_TEMP, 0, code, 0.0, sensitivity_mv_per_fc, 4e-6,
            "meas tran vthr_rest avg v(xdut.vthr) from=1.5u to=2u\n")
        baseline = figures["baseline"]
        shout_trip = baseline - charge * sensitivity_mv_per_fc * 1e-3
        return baseline, shout_trip - figures["vthr_rest"]

    def run(self, seeds):
        reference = self.sample("reference", seeds[0])
        reference.operating_point(trim_bench.SEARCH_TEMP)
        gain = reference.gain("gain", trim_bench.SEARCH_TEMP, 16, noise=True)
        sensitivity = gain["sens_mv_per_fc"]
        vthr, rest, code_step = self.sweep(reference)
        baseline, offset = self.offset(reference, vthr, rest, sensitivity)
        trips = static_trips(vthr, baseline, offset, sensitivity)
        self.code_step_fc = code_step * 1e3 / sensitivity
        found = []
        for seed in seeds:
            sample = self.sample(f"seed_{seed}", seed)
            for name in ("gain_noise.txt", "gain_transfer.txt", trim_bench.nodeset_name(trim_bench.SEARCH_TEMP)):
                shutil.copy(reference.folder / name, sample.folder / name)
            found.append((seed,) + sample.search(gain))
        return sensitivity, trips, found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3, 4, 5])
    args = parser.parse_args(argv)
    missing = [name for name in ("folder", "header", "netlist", "vdd") if getattr(args, name) is None]
    if missing:
        print(f"trim_budget: no {', '.join(missing)} given", file=sys.stderr)
        return 2
    for path in (args.header, args.netlist):
        if not Path(path).is_file():
            print(f"trim_budget: {path} is missing", file=sys.stderr)
            return 2

    try:
        budget = Budget(args.folder, args.header, args.netlist, args.vdd)
        sensitivity, trips, found = budget.run(args.seeds)
    except (KeyError, ValueError, RuntimeError, OSError) as error:
        print(f"trim_budget: {error}", file=sys.stderr)
        return 2

    best = best_code(trips)
    print(f"sens_mv_per_fc = {sensitivity:.5g}")
    print(f"best_code = {best}")
    print(f"code1_step_fc = {budget.code_step_fc:.5g}")
    for code in range(max(best - 2, 0), min(best + 3, len(trips))):
        print(f"static_trip_fc_code{code} = {trips[code]:.5g}")
    for seed, code, trimmed in found:
        print(f"code_seed{seed} = {code}")
        print(f"thr_fc_seed{seed} = {trimmed:.5g}")
    codes = np.array([code for _, code, _ in found])
    print(f"code_error_rms = {np.sqrt(np.mean((codes - best) ** 2)):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
