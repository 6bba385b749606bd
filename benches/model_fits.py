"""Fits of the channel model's parameters to the block runs of the model bench."""

import numpy as np
from scipy import optimize


def csa_transimpedance(frequency, cq, leak, rise):
    """csaout over the current drawn from the input (V/A) of the model's csa."""
    s = 2j * np.pi * np.asarray(frequency)
    return leak / cq / ((1 + s * leak) * (1 + s * rise))


def fit_csa(frequency, impedance):
    """Charge capacitance, leak and rise of the csa from its transimpedance (V/A)."""

    def residual(x):
        error = np.log(csa_transimpedance(frequency, *np.exp(x)) / impedance)
        return np.concatenate([error.real, error.imag])

    start = np.log([0.5e-12, 10e-6, 10e-9])
    result = optimize.least_squares(residual, start)
    if not result.success:
        raise RuntimeError("csa fit did not converge")
    return np.exp(result.x), float(np.sqrt(np.mean(result.fun ** 2)))


def shaper_poles(coefficients):
    """Gain, tau_shaper, tau_sum and tau_3 from the fitted -k s / (1 + b1 s + b2 s^2 + b3 s^3).

    The fastest pole is the OTA's and must be real. The other two, real or a complex pair, are
    kept as their product and sum, because which of them is the CR and which the RC cannot be
    told from the transfer.
    """
    k, b1, b2, b3 = coefficients
    poles = np.roots([b3, b2, b1, 1.0])
    if np.any(poles.real >= 0):
        raise ValueError(f"the shaper fit has a pole in the right half plane: {poles}")
    order = np.argsort(-np.abs(poles))
    fastest, slow = poles[order[0]], poles[order[1:]]
    if abs(fastest.imag) > 1e-9 * abs(fastest):
        raise ValueError("the shaper's fastest pole is not real")
    product = float(np.real(1.0 / (slow[0] * slow[1])))
    total = float(np.real(-1.0 / slow[0] - 1.0 / slow[1]))
    if product <= 0 or total <= 0:
        raise ValueError("the shaper's slow poles do not form a low pass")
    tau_shaper = np.sqrt(product)
    return k / tau_shaper, tau_shaper, total, float(-1.0 / fastest.real)


def fit_shaper(frequency, gain, start=(4.6, 55e-9, 45e-9, 3e-9)):
    """Gain, tau_shaper, tau_sum and tau_3 of the shaper from its transfer (shout over csaout).

    The fit runs on k and the denominator's coefficients, which any order of the poles gives
    alike; start is (A, tau_1, tau_2, tau_3) of -A s tau_1 / ((1 + s tau_1)(1 + s tau_2)(1 + s tau_3)).
    """
    s = 2j * np.pi * frequency

    def model(x):
        k, b1, b2, b3 = np.exp(x)
        return -k * s / (1 + s * (b1 + s * (b2 + s * b3)))

    def residual(x):
        error = np.log(model(x) / gain)
        return np.concatenate([error.real, error.imag])

    a, tau_1, tau_2, tau_3 = start
    taus = np.array([tau_1, tau_2, tau_3])
    first = [a * tau_1, taus.sum(), tau_1 * tau_2 + tau_1 * tau_3 + tau_2 * tau_3, taus.prod()]
    result = optimize.least_squares(residual, np.log(first))
    if not result.success:
        raise RuntimeError("shaper fit did not converge")
    return shaper_poles(np.exp(result.x)), float(np.sqrt(np.mean(result.fun ** 2)))


def fit_input_noise(frequency, density):
    """Parallel, white series and 1/f series terms of an input noise current (A^2/Hz).

    density = a + b w^2 + c w^2 / f, fitted with non-negative terms and equal weight per point.
    """
    omega = 2 * np.pi * frequency
    basis = np.stack([np.ones_like(frequency), omega ** 2, omega ** 2 / frequency], axis=1)
    terms, _ = optimize.nnls(basis / density[:, None], np.ones_like(frequency))
    return terms


def fit_noise(pads, fits):
    """Input capacitance, white and 1/f series noise from the fits at several pads."""
    pads = np.asarray(pads)
    white = np.array([fit[1] for fit in fits])
    flicker = np.array([fit[2] for fit in fits])
    slope, intercept = np.polyfit(pads, np.sqrt(white), 1)
    if slope <= 0:
        raise RuntimeError("series noise does not grow with the pad")
    c_input = max(intercept / slope, 0.0)
    flicker_density = float(np.mean(flicker / (pads + c_input) ** 2))
    parallel = float(np.mean([fit[0] for fit in fits]))
    return slope ** 2, flicker_density, c_input, parallel


def fit_leak_limit(current, csaout, resistance, largest_step):
    """Limit of the csa feedback's current from csaout against a DC current drawn from the input.

    Each point gives the feedback's current I at a step V of csaout from its rest (the first
    point, at no current). The points up to largest_step, the step of the largest pulse, are
    fitted by I = limit tanh(V / (R limit)), with R the small-signal resistance of the AC run.
    Returns the limit and the rms error of the fit over the largest current fitted.
    """
    current = np.asarray(current, dtype=float)
    csaout = np.asarray(csaout, dtype=float)
    if len(current) < 10 or len(current) != len(csaout) or abs(current[0]) > 1e-15:
        raise ValueError("the leak sweep must start at no current and hold at least ten points")
    step = csaout - csaout[0]

    # csaout must rise up to the first point past the largest step; beyond it the amplifier
    # may sit at the rail, where csaout drifts by microvolts either way
    past = int(np.argmax(step > largest_step)) if step.max() > largest_step else len(step) - 1
    if np.any(np.diff(current) <= 0) or np.any(np.diff(step[:past + 1]) <= 0):
        raise ValueError("csaout does not rise with the current drawn from the input")
    if step[past] <= largest_step:
        raise ValueError(f"the sweep ends {step[-1] * 1e3:.3g} mV above rest, "
                         f"short of the largest step of {largest_step * 1e3:.3g} mV")
    used = np.arange(len(step)) < past
    if np.count_nonzero(used) < 6:
        raise ValueError("fewer than six points of the leak sweep lie below the largest step")
    scale = float(current[used].max())

    def residual(x):
        limit = x[0] * scale
        return (limit * np.tanh(step[used] / (resistance * limit)) - current[used]) / scale

    result = optimize.least_squares(residual, [1.0], bounds=([1e-3], [np.inf]))
    if not result.success:
        raise RuntimeError("leak fit did not converge")
    return float(result.x[0] * scale), float(np.sqrt(np.mean(result.fun ** 2)))
