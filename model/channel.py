"""Small-signal, noise and threshold model of one Mamro channel."""

import math

import numpy as np
from scipy import integrate, signal

ELECTRON = 1.602176634e-19

# pulse of the pad model, as in the benches
PULSE_RISE = 30e-9
PULSE_FALL = 80e-9

# trim search
TRIM_CENTRE = 16
TRIM_BITS = 5

PARAMETERS = {
    # charge amplifier: 1/C_q with C_q = c_q0 + Cdet/a0, a leak and a rise
    "c_q0": "F",
    "a0": "",
    "tau_leak": "s",
    "leak_limit": "A",
    "tau_rise_0": "s",
    "tau_rise_per_farad": "s/F",
    # CR-RC shaper on the OTA: its two slow poles by their product (tau_shaper squared) and sum,
    # and the OTA's own pole
    "shaper_gain": "",
    "tau_shaper": "s",
    "tau_sum": "s",
    "tau_3": "s",
    # noise at the input: parallel current, white and 1/f series voltage, input capacitance
    "noise_parallel": "A2/Hz",
    "noise_white": "V2/Hz",
    "noise_flicker": "V2",
    "c_input": "F",
    # statics
    "baseline_offset": "V",
    "code0_offset": "V",
    "lsb_threshold": "V",
    "lsb_trim": "V",
    "disc_trip": "V",
    "hysteresis": "V",
    "pedestal": "V",
    # mismatch, one sigma
    "sigma_disc": "V",
    "sigma_ota": "V",
    "sigma_unit_threshold": "",
    "sigma_unit_trim": "",
    "sigma_centre": "",
}


class ParameterError(ValueError):
    pass


def check_parameters(parameters):
    """Every parameter, finite and of the right sign; anything missing or garbled fails."""
    checked = {}
    for name in PARAMETERS:
        if name not in parameters:
            raise ParameterError(f"parameter {name} is missing")
        try:
            value = float(parameters[name])
        except (TypeError, ValueError) as error:
            raise ParameterError(f"parameter {name} is not a number: {parameters[name]!r}") from error
        if not math.isfinite(value):
            raise ParameterError(f"parameter {name} is not finite")
        checked[name] = value
    for name in ("c_q0", "a0", "tau_leak", "leak_limit", "tau_rise_0", "shaper_gain", "tau_shaper",
                 "tau_sum", "tau_3", "lsb_threshold", "lsb_trim"):
        if checked[name] <= 0:
            raise ParameterError(f"parameter {name} must be positive")
    for name in ("noise_parallel", "noise_white", "noise_flicker", "c_input", "hysteresis",
                 "tau_rise_per_farad", "sigma_disc", "sigma_ota", "sigma_unit_threshold",
                 "sigma_unit_trim", "sigma_centre"):
        if checked[name] < 0:
            raise ParameterError(f"parameter {name} must not be negative")
    unknown = set(parameters) - set(PARAMETERS)
    if unknown:
        raise ParameterError(f"unknown parameters: {', '.join(sorted(unknown))}")
    return checked


def polynomial(*roots_tau):
    """Coefficients of the product of (1 + s tau) terms, highest power first."""
    result = np.array([1.0])
    for tau in roots_tau:
        result = np.polymul(result, [tau, 1.0])
    return result


def pulse_current(time, charge, start, rise=PULSE_RISE, fall=PULSE_FALL):
    """Triangular current of the given charge: linear rise, then linear fall."""
    peak = 2.0 * charge / (rise + fall)
    t = np.asarray(time) - start
    up = np.clip(t / rise, 0.0, 1.0) * (t < rise)
    down = np.clip(1.0 - (t - rise) / fall, 0.0, 1.0) * (t >= rise)
    return peak * (up + down) * (t >= 0)


class Channel:
    def __init__(self, parameters, cdet=20e-12):
        self.p = check_parameters(parameters)
        self.cdet = cdet

    # charge amplifier
    def charge_capacitance(self, cdet=None):
        cdet = self.cdet if cdet is None else cdet
        return self.p["c_q0"] + cdet / self.p["a0"]

    def tau_rise(self, cdet=None):
        cdet = self.cdet if cdet is None else cdet
        return self.p["tau_rise_0"] + self.p["tau_rise_per_farad"] * cdet

    # shaper, from csaout to shout
    def shaper_function(self):
        p = self.p
        numerator = -p["shaper_gain"] * np.array([p["tau_shaper"], 0.0])
        denominator = np.polymul([p["tau_shaper"] ** 2, p["tau_sum"], 1.0], polynomial(p["tau_3"]))
        return numerator, denominator

    # current drawn from qin to shout
    def transfer_function(self, cdet=None):
        p = self.p
        cq = self.charge_capacitance(cdet)
        numerator, denominator = self.shaper_function()
        return (numerator * p["tau_leak"] / cq,
                np.polymul(denominator, polynomial(p["tau_leak"], self.tau_rise(cdet))))

    def response(self, frequency, cdet=None):
        numerator, denominator = self.transfer_function(cdet)
        s = 2j * math.pi * np.asarray(frequency)
        return np.polyval(numerator, s) / np.polyval(denominator, s)

    def leak(self, csaout, cdet=None):
        """Current of the csa's feedback device for a step of csaout from its rest.

        Small steps see tau_leak / C_q. For the signal's polarity the device carries at most
        leak_limit, so large pulses lose less of their charge before the peak.
        """
        p = self.p
        resistance = p["tau_leak"] / self.charge_capacitance(cdet)
        linear = csaout / resistance
        limited = p["leak_limit"] * np.tanh(csaout / (resistance * p["leak_limit"]))
        return np.where(csaout > 0, limited, linear)

    def csaout(self, time, current, cdet=None):
        """Step of csaout from its rest, by Heun's rule on the time grid given."""
        cq = self.charge_capacitance(cdet)
        output = np.zeros(len(time))
        for index in range(1, len(time)):
            step = time[index] - time[index - 1]
            slope = (current[index - 1] - self.leak(output[index - 1], cdet)) / cq
            guess = output[index - 1] + step * slope
            slope_end = (current[index] - self.leak(guess, cdet)) / cq
            output[index] = output[index - 1] + step * (slope + slope_end) / 2
        return output

    def shout(self, time, current, cdet=None):
        """Deviation of shout from its baseline for a current drawn from qin."""
        numerator, denominator = self.shaper_function()
        denominator = np.polymul(denominator, polynomial(self.tau_rise(cdet)))
        _, output, _ = signal.lsim(signal.lti(numerator, denominator), self.csaout(time, current, cdet), time)
        return output

    def peak(self, charge, cdet=None, step=0.5e-9):
        """Largest excursion of shout below its baseline for one pulse of charge (C)."""
        time = np.arange(0.0, 1.5e-6, step)
        output = self.shout(time, pulse_current(time, charge, 20e-9), cdet)
        return -float(output.min())

    def crossing(self, charge, threshold, cdet=None, step=0.25e-9, span=0.4e-6):
        """Time from a pulse's start until shout first falls threshold (V) below its baseline."""
        time = np.arange(0.0, span, step)
        output = self.shout(time, pulse_current(time, charge, 0.0), cdet)
        below = np.nonzero(output <= -threshold)[0]
        if threshold <= 0 or len(below) == 0 or below[0] == 0:
            raise ValueError(f"shout never crosses {threshold:.3g} V for {charge:.3g} C")
        index = below[0]
        fraction = (-threshold - output[index - 1]) / (output[index] - output[index - 1])
        return float(time[index - 1] + fraction * step)

    def walk(self, threshold_fc, small_fc=5.0, large_fc=80.0, cdet=None):
        """Time walk in s of an ideal comparator at threshold_fc between two charges."""
        threshold = threshold_fc * self.sensitivity(cdet)
        return (self.crossing(small_fc * 1e-15, threshold, cdet)
                - self.crossing(large_fc * 1e-15, threshold, cdet))

    def sensitivity(self, cdet=None):
        """Shaped peak in V per fC."""
        return self.peak(10e-15, cdet) / 10.0

    # noise
    def input_noise(self, frequency, cdet=None):
        """Equivalent noise current density at qin, A^2/Hz."""
        cdet = self.cdet if cdet is None else cdet
        p = self.p
        omega = 2 * math.pi * np.asarray(frequency)
        ct = cdet + p["c_input"]
        series = p["noise_white"] + p["noise_flicker"] / np.asarray(frequency)
        return p["noise_parallel"] + (omega * ct) ** 2 * series

    def noise_rms(self, cdet=None):
        """Noise at shout in V rms, integrated over the chain's band."""
        frequency = np.logspace(2, 10, 1601)
        density = self.input_noise(frequency, cdet) * np.abs(self.response(frequency, cdet)) ** 2
        return math.sqrt(integrate.trapezoid(density, frequency))

    def enc(self, cdet=None):
        """Equivalent noise charge in electrons, against the peak of the pad's pulse."""
        volts_per_electron = self.peak(10e-15, cdet) / (10e-15 / ELECTRON)
        return self.noise_rms(cdet) / volts_per_electron

    # threshold, in V of signal at shout needed to fire from the low state
    def threshold(self, code, trim, offset=0.0):
        p = self.p
        return (p["baseline_offset"] + p["code0_offset"] + code * p["lsb_threshold"]
                + (trim - TRIM_CENTRE) * p["lsb_trim"] - p["disc_trip"] + offset)

    def untrimmed_sigma(self):
        """Sigma of the threshold at code 1 and trim 16 from mismatch, in V."""
        p = self.p
        dac = p["lsb_threshold"] * p["sigma_unit_threshold"]
        centre = TRIM_CENTRE * p["lsb_trim"] * math.hypot(
            p["sigma_unit_trim"] / math.sqrt(TRIM_CENTRE), p["sigma_centre"])
        return math.sqrt(p["sigma_disc"] ** 2 + p["sigma_ota"] ** 2 + dac ** 2 + centre ** 2)

    def baseline_sigma(self):
        """Sigma of shout's baseline between channels, in V."""
        return self.p["sigma_ota"]
