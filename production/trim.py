"""Production trim of a Mamro chip and the tester's pass limit on the trimmed thresholds."""

import argparse
import json
import math
import re
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize, stats

from model.channel import TRIM_BITS, Channel, ParameterError
from model.search import Population

RTL = Path(__file__).resolve().parent.parent / "rtl" / "trim_search.sv"
RTL_NAMES = ("TRIM_CENTRE", "PRESET_STEP", "QUIET_CODE", "SETTLE", "SAMPLES", "MAJORITY")


def rtl_constants(text):
    """Decimal localparams of trim_search by name; a missing or non-decimal one fails."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    found = dict(re.findall(r"localparam\b[^;=]*?\b(\w+)\s*=\s*(?:\d+\s*'[dD]\s*)?(\d+)\s*;", text))
    missing = [name for name in RTL_NAMES if name not in found]
    if missing:
        raise ValueError(f"trim_search has no decimal localparam {', '.join(missing)}")
    return {name: int(found[name]) for name in RTL_NAMES}


# trim_search
SEARCH = rtl_constants(RTL.read_text(encoding="utf-8"))
TRIM_CENTRE = SEARCH["TRIM_CENTRE"]
PRESET_STEP = SEARCH["PRESET_STEP"]
QUIET_CODE = SEARCH["QUIET_CODE"]
SETTLE = SEARCH["SETTLE"]
SAMPLES = SEARCH["SAMPLES"]
MAJORITY = SEARCH["MAJORITY"]
# two synchroniser flops and the edge register on start
START_LATENCY = 3
STEP_CLOCKS = 1 + SETTLE + SAMPLES
DONE_CYCLES = START_LATENCY + TRIM_BITS * STEP_CLOCKS + 1 + SETTLE
CODES = 2 ** TRIM_BITS
TOP_CODE = CODES - 1

# tester sequence
RESET_CLOCKS = 2
IDLE_CLOCKS = 3
START_CLOCKS = 4

WINDOW_FC = 0.5
CODE_STEP_FC = 1.0
YIELD_SEED = 1


class SettingsError(ValueError):
    pass


class SCurveError(ValueError):
    pass


@dataclass(frozen=True)
class Settings:
    code: int = 1
    injections: int = 100
    charge_step: float = 0.25
    charge_span: float = 1.0
    calibration: float = 0.02
    guard_sigmas: float = 3.0
    done_margin: int = 8

    def __post_init__(self):
        def whole(name, low, high):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
                raise SettingsError(f"setting {name} is not a whole number: {value!r}")
            if not low <= value <= high:
                raise SettingsError(f"setting {name} is {value}, outside {low} to {high}")

        def real(name, low, high):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.number)):
                raise SettingsError(f"setting {name} is not a number: {value!r}")
            if not math.isfinite(value) or not low <= value <= high:
                raise SettingsError(f"setting {name} is {value}, outside {low} to {high}")

        whole("code", 1, TOP_CODE)
        whole("injections", 10, 100000)
        whole("done_margin", 0, DONE_CYCLES)
        real("charge_step", 0.01, 5.0)
        real("charge_span", self.charge_step, 10.0)
        real("calibration", 0.0, 0.5)
        real("guard_sigmas", 0.0, 10.0)

        # refused up front because the measurement can only widen the guard band
        calibration_band = self.guard_sigmas * self.calibration * self.code * CODE_STEP_FC
        if calibration_band >= WINDOW_FC:
            raise SettingsError(
                f"at code {self.code} the calibration error alone needs a guard band of "
                f"{calibration_band:.3f} fC, which leaves no pass limit within the {WINDOW_FC} fC window")

    def charges(self):
        """Test charges in fC, centred on the code's nominal threshold."""
        steps = round(self.charge_span / self.charge_step)
        grid = self.code * CODE_STEP_FC + self.charge_step * np.arange(-steps, steps + 1)
        grid = grid[grid >= 0.0]
        if grid.size < 3:
            raise SettingsError("fewer than three test charges")
        return grid


# device interface
class Device:
    """One channel as the tester drives it, with rst_n, start and thr_code in and done, trim and hit out."""

    def set(self, pin, value):
        raise NotImplementedError

    def clock(self):
        """One rising edge of clk."""
        raise NotImplementedError

    def read(self, pin):
        raise NotImplementedError

    def inject(self, charge_fc):
        """Hit pulses counted for one pulse of negative test charge of this size in fC into qin."""
        raise NotImplementedError


class SearchLogic:
    """trim_search register for register, one call of edge() per rising clock edge."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.state = "idle"
        self.bit_index = TRIM_BITS - 1
        self.count = 0
        self.ones = 0
        self.thr = QUIET_CODE
        self.trim = TRIM_CENTRE
        self.rst_en = 0
        self.done = 0
        self.hit_meta = self.hit_sync = 0
        self.start_meta = self.start_sync = self.start_seen = 0

    def edge(self, start, hit, thr_code):
        # right-hand sides see the values before the edge, as nonblocking assignments do
        hit_sync, start_sync, start_seen = self.hit_sync, self.start_sync, self.start_seen
        count, ones, bit = self.count, self.ones, self.bit_index
        self.hit_meta, self.hit_sync = hit, self.hit_meta
        self.start_meta, self.start_sync, self.start_seen = start, self.start_meta, self.start_sync

        if self.state == "idle":
            self.thr = thr_code
            self.rst_en = 1
            if start_sync and not start_seen:
                self.rst_en = 0
                self.done = 0
                self.bit_index = TRIM_BITS - 1
                self.trim = 1 << (TRIM_BITS - 1)
                self.thr = PRESET_STEP
                self.state = "preset"

        elif self.state == "preset":
            self.thr = 0
            self.count = 0
            self.state = "settle"

        elif self.state == "settle":
            self.count = count + 1
            if count == SETTLE - 1:
                self.count = 0
                self.ones = 0
                self.state = "sample"

        elif self.state == "sample":
            self.ones = ones + hit_sync
            self.count = count + 1
            if count == SAMPLES - 1:
                if ones + hit_sync < MAJORITY:
                    self.trim &= ~(1 << bit)
                if bit == 0:
                    self.thr = min(thr_code + PRESET_STEP, TOP_CODE)
                    self.state = "restore"
                else:
                    self.trim |= 1 << (bit - 1)
                    self.bit_index = bit - 1
                    self.thr = PRESET_STEP
                    self.state = "preset"

        elif self.state == "restore":
            self.thr = thr_code
            self.count = 0
            self.state = "final"

        elif self.state == "final":
            self.count = count + 1
            if count == SETTLE - 1:
                self.rst_en = 1
                self.done = 1
                self.state = "idle"


# channel model as the device
@dataclass
class ModelChannel:
    """Analog side of one channel: thresholds in V at shout by [code, trim], noise, gain."""

    thresholds: np.ndarray
    noise: float
    hysteresis: float
    sensitivity: float


def model_channels(parameters, count, seed):
    """Channels of one chip, drawn from the model's mismatch population."""
    channel = Channel(parameters)
    population = Population(channel, count, seed)
    table = np.array([[population.threshold(code, trim) for trim in range(CODES)]
                      for code in range(CODES)])
    noise, sensitivity = channel.noise_rms(), channel.sensitivity()
    return [ModelChannel(table[:, :, index], noise, channel.p["hysteresis"], sensitivity)
            for index in range(count)]


class ModelDevice(Device):
    """A channel of the model behind trim_search, with seeded noise at every clock and injection.

    offset_fc shifts the threshold at every code, code_error_fc adds to each code step, and
    injection_scale is the ratio of the charge that arrives to the charge asked for.
    """

    INPUTS = ("rst_n", "start", "thr_code")
    OUTPUTS = ("done", "trim", "hit")

    def __init__(self, channel, seed, offset_fc=0.0, code_error_fc=0.0, injection_scale=1.0):
        self.channel = channel
        self.rng = np.random.default_rng(seed)
        self.offset_fc = offset_fc
        self.code_error_fc = code_error_fc
        self.injection_scale = injection_scale
        self.pins = {"rst_n": 0, "start": 0, "thr_code": 0}
        self.logic = SearchLogic()
        self.hit = 0

    def threshold(self, code, trim):
        shift = (self.offset_fc + code * self.code_error_fc) * self.channel.sensitivity
        return self.channel.thresholds[code, trim] + shift

    def compare(self, level):
        threshold = self.threshold(self.logic.thr, self.logic.trim)
        if self.hit:
            return int(level > threshold - self.channel.hysteresis)
        return int(level >= threshold)

    def set(self, pin, value):
        if pin not in self.INPUTS:
            raise KeyError(f"no input pin {pin}")
        top = TOP_CODE if pin == "thr_code" else 1
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise ValueError(f"{pin} cannot be {value!r}")
        self.pins[pin] = int(value)
        if pin == "rst_n" and not value:
            self.logic.reset()

    def clock(self):
        if self.pins["rst_n"]:
            self.logic.edge(self.pins["start"], self.hit, self.pins["thr_code"])
        self.hit = self.compare(self.channel.noise * self.rng.standard_normal())

    def read(self, pin):
        if pin == "done":
            return self.logic.done
        if pin == "trim":
            return self.logic.trim
        if pin == "hit":
            return self.hit
        raise KeyError(f"no output pin {pin}")

    def inject(self, charge_fc):
        if not math.isfinite(charge_fc) or charge_fc < 0:
            raise ValueError(f"test charge {charge_fc!r} fC")
        signal = charge_fc * self.injection_scale * self.channel.sensitivity
        level = signal + self.channel.noise * self.rng.standard_normal()
        # a channel preset low by its reset between injections fires from the low state
        threshold = self.threshold(self.logic.thr, self.logic.trim)
        return int(level >= threshold)


# measurement
def run_search(device, code, margin):
    """Cycles from start to done and a failure reason, empty when the search ran as designed."""
    device.set("start", 0)
    device.set("thr_code", code)
    device.set("rst_n", 0)
    for _ in range(RESET_CLOCKS):
        device.clock()
    device.set("rst_n", 1)
    for _ in range(IDLE_CLOCKS):
        device.clock()
    if device.read("done"):
        return None, "done high before start"

    device.set("start", 1)
    limit = DONE_CYCLES + margin
    for cycle in range(1, limit + 1):
        device.clock()
        if cycle == START_CLOCKS:
            device.set("start", 0)
        if device.read("done"):
            if cycle != DONE_CYCLES:
                return cycle, f"done after {cycle} cycles, expected {DONE_CYCLES}"
            return cycle, ""
    return None, f"no done after {limit} cycles"


def s_curve(device, charges, injections):
    """Injections that gave a hit, at each charge."""
    return np.array([sum(1 for _ in range(injections) if device.inject(float(charge)) > 0)
                     for charge in charges])


def fifty_percent_point(charges, hits, injections):
    """50 % point and width in fC of a probit fitted by maximum likelihood."""
    charges = np.asarray(charges, dtype=float)
    hits = np.asarray(hits, dtype=float)
    if charges.ndim != 1 or charges.shape != hits.shape or charges.size < 3:
        raise SCurveError("an S-curve needs at least three charges, each with its hit count")
    if not np.all(np.isfinite(charges)) or np.any(np.diff(charges) <= 0):
        raise SCurveError("test charges must rise")
    if not np.all(np.isfinite(hits)) or np.any(hits < 0) or np.any(hits > injections) \
            or np.any(hits != np.round(hits)):
        raise SCurveError(f"hit counts must be whole numbers from 0 to {injections}")

    fraction = hits / injections
    if fraction[-1] < 0.5:
        raise SCurveError(f"threshold above the highest charge, {charges[-1]:.2f} fC")
    if fraction[0] > 0.5:
        raise SCurveError(f"threshold below the lowest charge, {charges[0]:.2f} fC")

    above = int(np.argmax(fraction >= 0.5))
    if above == 0:
        start = charges[0]
    else:
        low, high = fraction[above - 1], fraction[above]
        start = charges[above - 1] + (0.5 - low) / (high - low) * (charges[above] - charges[above - 1])
    step = float(np.min(np.diff(charges)))
    span = float(charges[-1] - charges[0])
    misses = injections - hits

    def cost(point):
        width = math.exp(point[1])
        z = (charges - point[0]) / width
        fired, quiet = stats.norm.logcdf(z), stats.norm.logsf(z)
        density = stats.norm.logpdf(z)
        slope = hits * np.exp(density - fired) - misses * np.exp(density - quiet)
        value = -float(np.sum(hits * fired + misses * quiet))
        return value, np.array([np.sum(slope) / width, np.sum(slope * z)])

    bounds = [(charges[0] - span, charges[-1] + span), (math.log(step * 1e-3), math.log(10.0 * span))]
    result = optimize.minimize(cost, [start, math.log(step)], jac=True, method="L-BFGS-B",
                               bounds=bounds, options={"maxiter": 500})
    threshold = float(result.x[0])
    width = math.exp(result.x[1])
    if not charges[0] <= threshold <= charges[-1]:
        raise SCurveError(f"fit put the threshold at {threshold:.2f} fC, outside the test charges")
    return threshold, width


# pass limit
def point_sigma(width, charges, injections, threshold):
    """Cramer-Rao bound on the fitted 50 % point in fC, the width s fitted with it.

    sigma_point = sqrt((F^-1)[T, T]) with the Fisher information of N injections at each q_k
    F = N / s^2 * sum_k w(z_k) [[1, z_k], [z_k, z_k^2]], z_k = (q_k - T) / s,
    w(z) = phi(z)^2 / (Phi(z) (1 - Phi(z))).
    """
    if not width > 0 or injections <= 0:
        raise ValueError("width and injections must be positive")
    z = (np.asarray(charges, dtype=float) - threshold) / width
    weight = np.exp(2.0 * stats.norm.logpdf(z) - stats.norm.logcdf(z) - stats.norm.logsf(z))
    moments = [np.sum(weight), np.sum(weight * z), np.sum(weight * z * z)]
    determinant = moments[0] * moments[2] - moments[1] ** 2
    if not determinant > 0:
        raise ValueError("the test charges do not fix the 50 % point")
    return width * math.sqrt(moments[2] / determinant / injections)


def worst_point_sigma(width, charges, injections, centre, window=WINDOW_FC, points=201):
    """Largest sigma_point over T in [m0 - W, m0 + W]."""
    thresholds = np.linspace(centre - window, centre + window, points)
    return max(point_sigma(width, charges, injections, threshold) for threshold in thresholds)


def guard_band(point, calibration, centre, sigmas):
    """Guard band g = k sigma_meas in fC and sigma_meas = sqrt(sigma_point^2 + (c m0)^2)."""
    measurement = math.hypot(point, calibration * centre)
    return sigmas * measurement, measurement


def yield_loss(deviations, measurement, window, limit):
    """Share of good channels (|x_i| <= W) measured outside the pass limit L.

    loss = mean over good x_i of Phi((-L - x_i) / sigma_meas) + Phi((x_i - L) / sigma_meas)
    """
    if not limit > 0:
        raise ValueError(f"pass limit {limit} fC leaves no window to estimate the loss in")
    deviations = np.asarray(deviations, dtype=float)
    if deviations.size == 0 or not np.all(np.isfinite(deviations)):
        raise ValueError("no trimmed thresholds to estimate the loss from")
    good = deviations[np.abs(deviations) <= window]
    if good.size == 0:
        raise ValueError(f"no trimmed threshold within {window} fC of the mean")
    if measurement == 0:
        return float(np.mean(np.abs(good) > limit))
    rejected = (stats.norm.cdf((-limit - good) / measurement)
                + stats.norm.cdf((good - limit) / measurement))
    return float(np.mean(rejected))


def model_deviations(parameters, code, count, seed=YIELD_SEED):
    """Deviations x_i of the trimmed thresholds at the code in fC from their mean.

    The channels are the model's mismatch population, each trimmed by the model's search at the
    model's noise.
    """
    channel = Channel(parameters)
    population = Population(channel, count, seed)
    trims = population.search(channel.noise_rms())
    thresholds = population.threshold(code, trims) / channel.sensitivity()
    return thresholds - np.mean(thresholds)


# chip
@dataclass
class ChannelResult:
    channel: int
    code: int
    cycles: int = None
    trim: int = None
    threshold: float = None
    width: float = None
    deviation: float = None
    passed: bool = False
    reason: str = ""


@dataclass
class ChipResult:
    channels: list
    charges: list
    injections: int
    centre: float = None
    width: float = None
    point_sigma: float = None
    calibration_sigma: float = None
    measurement_sigma: float = None
    guard_band: float = None
    limit: float = None
    expected_loss: float = None
    notes: list = field(default_factory=list)


def trim_channel(device, index, settings, charges):
    result = ChannelResult(index, settings.code)
    result.cycles, result.reason = run_search(device, settings.code, settings.done_margin)
    if result.cycles is None:
        return result

    result.trim = int(device.read("trim"))
    if not result.reason and result.trim in (0, TOP_CODE):
        result.reason = f"trim at rail {result.trim}"

    hits = s_curve(device, charges, settings.injections)
    try:
        result.threshold, result.width = fifty_percent_point(charges, hits, settings.injections)
    except SCurveError as error:
        if not result.reason:
            result.reason = str(error)
    return result


def common_mean(thresholds, start, limit):
    """Mean of the thresholds within the limit of it, repeated from the start until that set holds.

    One far channel cannot pull the mean this way and fail its neighbours.
    """
    centre = start
    inside = None
    for _ in range(len(thresholds) + 1):
        now = np.abs(thresholds - centre) <= limit
        if not np.any(now) or (inside is not None and np.array_equal(now, inside)):
            break
        inside = now
        centre = float(np.mean(thresholds[now]))
    return centre


def trim_chip(devices, settings, deviations=None):
    charges = settings.charges()
    results = [trim_channel(device, index, settings, charges) for index, device in enumerate(devices)]
    chip = ChipResult(results, [float(charge) for charge in charges], settings.injections)

    measured = [result for result in results if not result.reason]
    if not measured:
        chip.notes.append("no channel measured, so no chip mean")
        return chip

    # the chip's median threshold m0 and S-curve width s
    thresholds = np.array([result.threshold for result in measured])
    median = float(np.median(thresholds))
    chip.width = float(np.median([result.width for result in measured]))

    # pass limit L = W - g
    chip.point_sigma = worst_point_sigma(chip.width, charges, settings.injections, median)
    chip.guard_band, chip.measurement_sigma = guard_band(
        chip.point_sigma, settings.calibration, median, settings.guard_sigmas)
    chip.calibration_sigma = settings.calibration * median
    chip.limit = WINDOW_FC - chip.guard_band
    if chip.limit <= 0:
        raise SettingsError(
            f"the measured guard band of {chip.guard_band:.3f} fC ({settings.guard_sigmas:g} sigmas of "
            f"{chip.measurement_sigma:.3f} fC) leaves no pass limit within the {WINDOW_FC} fC window")
    if deviations is not None:
        chip.expected_loss = yield_loss(deviations, chip.measurement_sigma, WINDOW_FC, chip.limit)

    chip.centre = common_mean(thresholds, median, chip.limit)
    for result in measured:
        result.deviation = result.threshold - chip.centre
        if abs(result.deviation) <= chip.limit:
            result.passed = True
        else:
            result.reason = (f"threshold {result.threshold:.3f} fC is {result.deviation:+.3f} fC "
                             f"from the chip mean, beyond {chip.limit:.3f} fC")
    return chip


# report
def number(value, digits=3):
    return "" if value is None else f"{value:.{digits}f}"


def report(chip):
    lines = ["| channel | thr_code | cycles | trim | threshold (fC) | from mean (fC) | result | reason |",
             "|---|---|---|---|---|---|---|---|"]
    for result in chip.channels:
        lines.append(
            f"| {result.channel} | {result.code} | {'' if result.cycles is None else result.cycles} "
            f"| {'' if result.trim is None else result.trim} | {number(result.threshold)} "
            f"| {number(result.deviation)} | {'pass' if result.passed else 'fail'} | {result.reason} |")
    lines.append("")
    charges = ", ".join(f"{charge:g}" for charge in chip.charges)
    lines.append(f"test charges (fC) = {charges}, {chip.injections} injections each")
    figures = {
        "done_cycles": DONE_CYCLES,
        "chip_mean_fc": chip.centre,
        "s_curve_width_fc": chip.width,
        "point_sigma_fc": chip.point_sigma,
        "calibration_sigma_fc": chip.calibration_sigma,
        "measurement_sigma_fc": chip.measurement_sigma,
        "guard_band_fc": chip.guard_band,
        "pass_limit_fc": chip.limit,
        "expected_loss_pct": None if chip.expected_loss is None else 100 * chip.expected_loss,
        "channels_passed": sum(result.passed for result in chip.channels),
        "channels_failed": sum(not result.passed for result in chip.channels),
    }
    for name, value in figures.items():
        if value is None:
            lines.append(f"{name} = none")
        elif isinstance(value, int):
            lines.append(f"{name} = {value}")
        else:
            lines.append(f"{name} = {value:.4g}")
    lines.extend(chip.notes)
    return "\n".join(lines)


# command line
def load_parameters(path):
    try:
        with open(path, encoding="utf-8") as handle:
            document = json.load(handle)
    except OSError as error:
        raise ParameterError(f"cannot read parameter set {path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise ParameterError(f"parameter set {path} is not JSON: {error}") from error
    if not isinstance(document, dict) or not isinstance(document.get("parameters"), dict):
        raise ParameterError(f"parameter set {path} has no parameters object")
    return document["parameters"]


def arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m production.trim",
        description="Run the trim search on every channel of a chip, measure each trimmed "
                    "threshold by an S-curve and test it against the pass limit. The channels "
                    "are drawn from the channel model with the given parameter set.",
        epilog="Exit status is 0 when every channel passes, 1 when any fails and 2 when a setting "
               "or the parameter set is wrong, or when the guard band leaves no pass limit.")
    parser.add_argument("--parameters", required=True, metavar="FILE",
                        help="parameter set of the channel model (JSON with a parameters object)")
    parser.add_argument("--channels", type=int, default=16, help="channels on the chip (16)")
    parser.add_argument("--seed", type=int, default=1, help="seed of the chip's draw and noise (1)")
    parser.add_argument("--code", type=int, default=Settings.code,
                        help="operating threshold code (1)")
    parser.add_argument("--injections", type=int, default=Settings.injections,
                        help="injections at each test charge (100)")
    parser.add_argument("--charge-step", type=float, default=Settings.charge_step,
                        help="spacing of the test charges in fC (0.25)")
    parser.add_argument("--charge-span", type=float, default=Settings.charge_span,
                        help="test charges reach this far either side of the code's nominal "
                             "threshold, in fC (1.0)")
    parser.add_argument("--calibration", type=float, default=Settings.calibration,
                        help="calibration error of the injected charge, relative, one sigma (0.02)")
    parser.add_argument("--guard-sigmas", type=float, default=Settings.guard_sigmas,
                        help="guard band in measurement sigmas (3)")
    parser.add_argument("--done-margin", type=int, default=Settings.done_margin,
                        help=f"clocks past the {DONE_CYCLES} of the search before a channel "
                             "fails for no done (8)")
    parser.add_argument("--model-count", type=int, default=1000,
                        help="channels of the model population behind the expected yield loss (1000)")
    parser.add_argument("--json", metavar="FILE", help="also write the results as JSON")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        settings = Settings(options.code, options.injections, options.charge_step,
                            options.charge_span, options.calibration, options.guard_sigmas,
                            options.done_margin)
        if not 1 <= options.channels <= 1024:
            raise SettingsError(f"setting channels is {options.channels}, outside 1 to 1024")
        if not 10 <= options.model_count <= 100000:
            raise SettingsError(f"setting model-count is {options.model_count}, outside 10 to 100000")
        if options.seed < 0:
            raise SettingsError(f"setting seed is {options.seed}, below 0")
        parameters = load_parameters(options.parameters)
        channels = model_channels(parameters, options.channels, options.seed)
        deviations = model_deviations(parameters, settings.code, options.model_count)
        devices = [ModelDevice(channel, [options.seed, index]) for index, channel in enumerate(channels)]
        chip = trim_chip(devices, settings, deviations)
    except (SettingsError, ParameterError) as error:
        print(f"production.trim: {error}", file=sys.stderr)
        return 2

    print(report(chip))
    if options.json:
        document = asdict(chip)
        document["settings"] = asdict(settings)
        document["done_cycles"] = DONE_CYCLES
        with open(options.json, "w", encoding="utf-8") as handle:
            json.dump(document, handle, indent=1)
            handle.write("\n")
    return 0 if all(result.passed for result in chip.channels) else 1


if __name__ == "__main__":
    sys.exit(main())
