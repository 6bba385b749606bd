"""Plot shout and hit of a train run: the search, then the 80, 2, 20, 2, 80 fC hits."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(source, target):
    table = np.loadtxt(source, ndmin=2)
    if table.shape[1] < 6:
        print(f"plot_train: {source} has no shout column", file=sys.stderr)
        return 2
    time = table[:, 0] * 1e6
    hit, done, shout = table[:, 1], table[:, 3], table[:, 5]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2), dpi=100,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time, shout, linewidth=0.8, color="tab:blue")
    upper.set_ylabel("shout (V)")
    upper.grid(alpha=0.3)
    lower.plot(time, hit, linewidth=0.8, color="tab:red", label="hit")
    lower.plot(time, done, linewidth=0.8, color="tab:gray", label="done")
    lower.set_ylabel("logic (V)")
    lower.set_xlabel("time (us)")
    lower.legend(loc="upper left", fontsize=7)
    lower.grid(alpha=0.3)
    figure.suptitle("trim search, then 80, 2, 20, 2, 80 fC at threshold code 1", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_train.py HITS_TXT OUTPUT_PNG", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
