"""Datasheet curves from a model bench run: shaped pulses, S-curves and the threshold spread."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches.model_compare import NOMINAL_PAD, POPULATION, POPULATION_SEED, PULSES, pulse_train
from benches.trim_bench import read_waves
from model.channel import Channel, ParameterError
from model.search import Population, s_curve

CODES = (1, 2, 4, 8)


def finish(figure, axes, xlabel, ylabel, title, target):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def pulses(channel, folder, label, target):
    time, shout, _ = read_waves(folder / "pulses.txt", 2)
    grid = np.arange(0.0, time[-1], 0.5e-9)
    model = channel.shout(grid, pulse_train(grid))
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for charge, start in PULSES:
        window = (time >= start - 0.1e-6) & (time < start + 0.5e-6)
        baseline = np.mean(shout[(time >= start - 0.2e-6) & (time < start)])
        axes.plot((time[window] - start) * 1e9, (shout[window] - baseline) * 1e3, linewidth=1.0,
                  label=f"{charge:g} fC")
        near = (grid >= start - 0.1e-6) & (grid < start + 0.5e-6)
        axes.plot((grid[near] - start) * 1e9, model[near] * 1e3, "k--", linewidth=0.7)
    finish(figure, axes, "time from the start of the pulse (ns)", "shout from its baseline (mV)",
           f"shaped pulses at 20 pF: transistors, model dashed ({label})", target)


def s_curves(channel, label, target):
    sensitivity = channel.sensitivity()
    noise_fc = channel.noise_rms() / sensitivity
    charge = np.linspace(0.0, 10.0, 400)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for code in CODES:
        threshold = channel.threshold(code, 16) / sensitivity
        axes.plot(charge, s_curve(charge, threshold, noise_fc), label=f"code {code}")
    finish(figure, axes, "input charge (fC)", "hit probability",
           f"model S-curves, noise {noise_fc:.2f} fC rms ({label})", target)


def spread(channel, label, target):
    sensitivity = channel.sensitivity()
    population = Population(channel, POPULATION, POPULATION_SEED)
    before = population.threshold(1, 16) / sensitivity
    codes = population.search(channel.noise_rms())
    after = population.threshold(1, codes) / sensitivity
    bins = np.linspace(min(before.min(), after.min()) - 0.1, max(before.max(), after.max()) + 0.1, 60)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.hist(before, bins=bins, alpha=0.6, label=f"trim at centre, sigma {np.std(before, ddof=1):.2f} fC")
    axes.hist(after, bins=bins, alpha=0.6, label=f"after the search, sigma {np.std(after, ddof=1):.2f} fC")
    finish(figure, axes, "threshold at code 1 (fC)", f"channels of {POPULATION}",
           f"model threshold spread ({label})", target)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="a model bench run: parameters.json and pulses.txt")
    parser.add_argument("label", help="the run, as the figures name it")
    parser.add_argument("target", type=Path, help="folder for the PNGs")
    arguments = parser.parse_args()
    try:
        parameters = json.loads((arguments.folder / "parameters.json").read_text())
        channel = Channel(parameters, NOMINAL_PAD)
        pulses(channel, arguments.folder, arguments.label, arguments.target / "pulses.png")
        s_curves(channel, arguments.label, arguments.target / "s_curves.png")
        spread(channel, arguments.label, arguments.target / "thresholds.png")
    except (OSError, ValueError, ParameterError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
