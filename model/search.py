"""Trim search on a population of channels: an eight-sample majority on Gaussian noise."""

import math

import numpy as np

from model.channel import TRIM_BITS, TRIM_CENTRE

SAMPLES = 8
MAJORITY = 5
# hit is sampled twice between the end of the preset and the first counted sample (the settle
# wait of four clocks less the synchroniser's two), and a sample that fires stays high through
# the hysteresis
UNCOUNTED = 2


def majority(hits, needed=MAJORITY):
    """True where at least `needed` of the samples on the last axis are high."""
    return np.count_nonzero(hits, axis=-1) >= needed


def comparator_samples(threshold, noise, hysteresis):
    """Hit at each sample for a comparator preset low, with hysteresis.

    threshold: signal needed to fire from the low state (V), one per channel.
    noise: samples of the noise at shout (V), channels by samples; a sample fires when the
    noise reaches the threshold, and a fired comparator releases only below threshold - hysteresis.
    """
    threshold = np.asarray(threshold, dtype=float)[:, None]
    state = np.zeros(noise.shape[0], dtype=bool)
    hits = np.zeros(noise.shape, dtype=bool)
    for index in range(noise.shape[1]):
        level = noise[:, index]
        state = np.where(state, level > threshold[:, 0] - hysteresis, level >= threshold[:, 0])
        hits[:, index] = state
    return hits


class Population:
    """Mismatch draws of many channels at one corner."""

    def __init__(self, channel, count, seed):
        p = channel.p
        self.channel = channel
        self.count = count
        rng = np.random.default_rng(seed)
        self.rng = rng
        self.offset = (rng.normal(0.0, p["sigma_disc"], count)
                       + rng.normal(0.0, p["sigma_ota"], count))
        self.threshold_bits = self.bit_weights(rng, p["sigma_unit_threshold"], count)
        self.trim_bits = self.bit_weights(rng, p["sigma_unit_trim"], count)
        self.centre = TRIM_CENTRE * (1.0 + rng.normal(0.0, p["sigma_centre"], count))

    @staticmethod
    def bit_weights(rng, sigma_unit, count):
        """Bit currents in units: 2^k units each, and the reference's sixteen units common to all."""
        weights = np.array([2.0 ** bit for bit in range(TRIM_BITS)])
        units = weights * (1.0 + rng.normal(0.0, 1.0, (count, TRIM_BITS)) * sigma_unit / np.sqrt(weights))
        reference = 1.0 + rng.normal(0.0, sigma_unit / math.sqrt(TRIM_CENTRE), count)
        return units / reference[:, None]

    @staticmethod
    def code_value(bits, code):
        code = np.broadcast_to(np.asarray(code), bits.shape[:1])
        mask = (code[:, None] >> np.arange(TRIM_BITS)) & 1
        return np.sum(bits * mask, axis=1)

    def threshold(self, code, trim):
        """Signal in V at shout that fires each channel from the low state."""
        p = self.channel.p
        return (p["baseline_offset"] + p["code0_offset"] - p["disc_trip"] + self.offset
                + p["lsb_threshold"] * self.code_value(self.threshold_bits, code)
                + p["lsb_trim"] * (self.code_value(self.trim_bits, trim) - self.centre))

    def search(self, noise_rms):
        """Trim codes from the binary search at threshold code 0, MSB first."""
        hysteresis = self.channel.p["hysteresis"]
        trim = np.zeros(self.count, dtype=int)
        for bit in reversed(range(TRIM_BITS)):
            trial = trim | (1 << bit)
            noise = self.rng.normal(0.0, noise_rms, (self.count, UNCOUNTED + SAMPLES))
            hits = comparator_samples(self.threshold(0, trial), noise, hysteresis)[:, UNCOUNTED:]
            # a channel that fires at the trial code sits above its baseline and keeps the bit
            trim = np.where(majority(hits), trial, trim)
        return trim


def trimmed_statistics(thresholds_fc, window_fc=0.5):
    """Mean, sigma and the share within the window of the common mean."""
    mean = float(np.mean(thresholds_fc))
    sigma = float(np.std(thresholds_fc, ddof=1))
    share = float(np.mean(np.abs(thresholds_fc - mean) <= window_fc))
    return mean, sigma, share


def s_curve(charge_fc, threshold_fc, noise_fc):
    """Probability of a hit for a pulse of the given charge."""
    from scipy.stats import norm

    return norm.cdf((np.asarray(charge_fc) - threshold_fc) / noise_fc)
