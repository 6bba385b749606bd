"""The channel model against the transistors' pulse train, and the model's own figures."""

import numpy as np

from model.channel import Channel, pulse_current
from model.search import Population, trimmed_statistics

NOMINAL_PAD = 20e-12
# the pulses of the peak comparison: charge in fC and start
PULSES = ((2.0, 2.0e-6), (20.0, 3.5e-6), (80.0, 5.0e-6))
STOP = 5.6e-6
BASELINE_WINDOW = 200e-9
PEAK_WINDOW = 600e-9
MODEL_STEP = 0.5e-9
POPULATION = 1000
POPULATION_SEED = 20261222
YIELD_WINDOW_FC = 0.5


def pulse_train(time):
    return sum(pulse_current(time, charge * 1e-15, start) for charge, start in PULSES)


def train_peaks(time, shout):
    """Excursion below the baseline just before each pulse of the train, in V."""
    peaks = []
    for _, start in PULSES:
        before = (time >= start - BASELINE_WINDOW) & (time < start)
        after = (time >= start) & (time < start + PEAK_WINDOW)
        if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
            raise ValueError("the waves do not cover a pulse's windows")
        peaks.append(float(np.mean(shout[before]) - np.min(shout[after])))
    return peaks


def worst_error_pct(model_peaks, transistor_peaks):
    """Largest error of the model's peaks relative to the transistors', in percent."""
    if len(model_peaks) != len(transistor_peaks) or not model_peaks:
        raise ValueError("the peaks do not pair up")
    errors = [abs(m - t) / abs(t) * 100 for m, t in zip(model_peaks, transistor_peaks)]
    return max(errors), errors


def model_train(channel):
    grid = np.arange(0.0, STOP, MODEL_STEP)
    return grid, channel.shout(grid, pulse_train(grid))


def compare(parameters, checks, waves):
    channel = Channel(parameters, NOMINAL_PAD)
    time, shout = waves
    transistor = train_peaks(time, shout)
    model = train_peaks(*model_train(channel))
    worst, errors = worst_error_pct(model, transistor)

    sensitivity = channel.sensitivity()
    noise = channel.noise_rms()
    population = Population(channel, POPULATION, POPULATION_SEED)
    untrimmed = population.threshold(1, 16) / sensitivity
    codes = population.search(noise)
    trimmed = population.threshold(1, codes) / sensitivity
    _, trimmed_sigma, share = trimmed_statistics(trimmed, YIELD_WINDOW_FC)
    return {
        "peak_err_pct": worst,
        "peak_2fc_err_pct": errors[0], "peak_20fc_err_pct": errors[1], "peak_80fc_err_pct": errors[2],
        "sens_mv_per_fc": sensitivity * 1e3,
        "enc_e": channel.enc(),
        "enc_5pf_e": channel.enc(5e-12), "enc_30pf_e": channel.enc(30e-12),
        "noise_rms_mv": noise * 1e3,
        "transistor_noise_rms_mv": checks["vnoise"] * 1e3,
        "untrimmed_sigma_fc": channel.untrimmed_sigma() / sensitivity,
        "untrimmed_mean_fc": float(np.mean(untrimmed)),
        "trimmed_sigma_fc": trimmed_sigma,
        "trimmed_mean_fc": float(np.mean(trimmed)),
        "trim_yield_pct": share * 100,
        "rail_codes": int(np.count_nonzero((codes == 0) | (codes == 31))),
        "baseline_sigma_mv": channel.baseline_sigma() * 1e3,
        "pedestal_fc": parameters["pedestal"] / sensitivity,
        # leading-edge walk of an ideal comparator at the trimmed mean threshold, the floor
        # under the walk bench's figure
        "walk_floor_ns": channel.walk(float(np.mean(trimmed))) * 1e9,
    }
