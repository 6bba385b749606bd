"""Seeded noise for a voltage source in series with the detector, shaped from .noise."""

import numpy as np

STEP = 20e-9
LOWEST = 80e3
HIGHEST = 17e6
RECORD_POINTS = 2 ** 18
CHECK_LOW = 1e5
CHECK_HIGH = 1.5e7
CHECK_BANDS = 12
BAND_TOLERANCE = 2.0
RMS_TOLERANCE = 0.1


def read_spectrum(noise_path, transfer_path):
    """Frequency, output density in V^2/Hz and transfer magnitude from two wrdata files.

    The noise file holds onoise_spectrum in V/rtHz, the transfer file the magnitude of the AC
    gain from the detector source to the output, both on the same frequency sweep.
    """
    tables = []
    for path in (noise_path, transfer_path):
        try:
            table = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise ValueError(f"{path}: {error}") from error
        if table.shape[0] < 10 or table.shape[1] < 2:
            raise ValueError(f"{path}: expected frequency and value columns")
        tables.append(table)
    noise, transfer = tables
    if noise.shape[0] != transfer.shape[0] or not np.allclose(noise[:, 0], transfer[:, 0], rtol=1e-9):
        raise ValueError(f"{noise_path}, {transfer_path}: frequency sweeps differ")
    frequency = noise[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError(f"{noise_path}: frequencies must rise from above zero")
    density = noise[:, 1] ** 2
    gain = transfer[:, 1]
    if not (np.all(np.isfinite(density)) and np.all(np.isfinite(gain))):
        raise ValueError(f"{noise_path}, {transfer_path}: values are not finite")
    if np.any(density <= 0) or np.any(gain <= 0):
        raise ValueError(f"{noise_path}, {transfer_path}: values must be positive")
    return frequency, density, gain


def source_density(frequency, output_density, gain, lowest=LOWEST, highest=HIGHEST):
    """Density of the detector source (V^2/Hz) that gives output_density through gain.

    Outside lowest to highest the source is left out, because the density referred to the
    detector climbs there while the chain passes little of it. Below, the output noise comes
    from the reference and the shaper rather than the input, and referred back it would swing
    the source by millivolts; above, its fast edges would cost the transient most of its time.
    The band kept is raised by the output power left out, so the output rms stays.
    """
    kept = (frequency >= lowest) & (frequency <= highest)
    if np.count_nonzero(kept) < 2:
        raise ValueError(f"the sweep holds no band from {lowest:.3g} to {highest:.3g} Hz")
    scale = (total_rms(frequency, output_density) / total_rms(frequency[kept], output_density[kept])) ** 2
    return np.where(kept, scale * output_density / gain ** 2, 0.0)


def on_grid(grid, frequency, values):
    """Log-log interpolation of a spectrum onto grid, zero outside the span of positive values."""
    result = np.zeros_like(grid)
    positive = values > 0
    inside = (grid >= frequency[positive][0]) & (grid <= frequency[positive][-1])
    result[inside] = np.exp(np.interp(np.log(grid[inside]), np.log(frequency[positive]),
                                      np.log(values[positive])))
    return result


def interpolation_loss(frequency, step=STEP):
    """Power response of joining samples by straight lines, as a filesource or a PWL does."""
    return np.sinc(frequency * step) ** 4


def synthesise(seed, frequency, density, step=STEP, points=RECORD_POINTS):
    """Periodic Gaussian record whose linear interpolation has the given density (V^2/Hz).

    Each bin gets a complex normal amplitude, and the density is raised by the interpolation
    loss, so the straight lines that ngspice draws between the samples carry the target below
    Nyquist.
    """
    generator = np.random.default_rng(seed)
    grid = np.fft.rfftfreq(points, step)
    wanted = on_grid(grid, frequency, density)
    wanted[1:] /= interpolation_loss(grid[1:], step)
    wanted[0] = 0.0
    wanted[-1] = 0.0
    scale = np.sqrt(wanted * points / (4 * step))
    spectrum = scale * (generator.standard_normal(len(grid)) + 1j * generator.standard_normal(len(grid)))
    return np.fft.irfft(spectrum, n=points)


def periodogram(values, step):
    """One-sided density (V^2/Hz) of a periodic record and its frequency grid."""
    points = len(values)
    spectrum = np.fft.rfft(values)
    density = 2 * step * np.abs(spectrum) ** 2 / points
    density[0] /= 2
    if points % 2 == 0:
        density[-1] /= 2
    return np.fft.rfftfreq(points, step), density


def band_edges(low=CHECK_LOW, high=CHECK_HIGH, bands=CHECK_BANDS):
    return np.geomspace(low, high, bands + 1)


def band_ratios(grid, measured, target, edges):
    """Measured over target power in each band, both densities on the same grid."""
    ratios = []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (grid >= low) & (grid < high)
        if np.count_nonzero(inside) < 4:
            raise ValueError(f"band {low:.3g} to {high:.3g} Hz holds fewer than 4 bins")
        expected = np.sum(target[inside])
        if expected <= 0:
            raise ValueError(f"no target power from {low:.3g} to {high:.3g} Hz")
        ratios.append(np.sum(measured[inside]) / expected)
    return np.array(ratios)


def check_record(values, step, frequency, output_density, gain, output_rms):
    """Compare a synthesised record with its target and raise ValueError if they disagree.

    The spectrum of the record, joined by straight lines, must be within BAND_TOLERANCE in
    power of the density that gives output_density through gain in every band from CHECK_LOW
    to CHECK_HIGH, and the output rms that it gives through gain must be within RMS_TOLERANCE
    of output_rms. Returns the band ratios and the rms ratio.
    """
    grid, measured = periodogram(values, step)
    measured = measured * interpolation_loss(grid, step)
    source = on_grid(grid, frequency, output_density / gain ** 2)
    ratios = band_ratios(grid, measured, source, band_edges())
    worst = ratios[np.argmax(np.abs(np.log(ratios)))]
    if worst > BAND_TOLERANCE or worst < 1 / BAND_TOLERANCE:
        raise ValueError(f"synthesised noise is {worst:.3g} times its target in one band")
    resolution = grid[1] - grid[0]
    rms = np.sqrt(np.sum(measured * on_grid(grid, frequency, gain ** 2)) * resolution)
    rms_ratio = rms / output_rms
    if abs(rms_ratio - 1) > RMS_TOLERANCE:
        raise ValueError(f"synthesised noise gives {rms_ratio:.3g} times the .noise rms at the output")
    return ratios, rms_ratio


def total_rms(frequency, density):
    """Trapezoidal rms of a density over its sweep."""
    return float(np.sqrt(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequency))))


def faded(values, step, start, quiet_from, fade):
    """Samples of the record from time 0, silent until start, faded in and out over fade.

    A voltage in series with a capacitor that stops at once leaves its last excursion as a
    charge on the amplifier, which shows as a pulse of many times the rms, so the source is
    brought to 0 V by a raised cosine. It is 0 V again from quiet_from + fade.
    """
    count = int(round((quiet_from + fade) / step)) + 1
    if fade <= 0 or start < 0 or quiet_from < start + fade or count > len(values):
        raise ValueError(f"record of {len(values)} samples cannot fade out by {quiet_from + fade:.3g} s")
    time = np.arange(count) * step
    rise = np.clip((time - start) / fade, 0.0, 1.0)
    fall = np.clip((time - quiet_from) / fade, 0.0, 1.0)
    weight = 0.5 * (1 - np.cos(np.pi * rise)) * 0.5 * (1 + np.cos(np.pi * fall))
    return weight * values[:count]


def write_table(path, samples, step):
    """Time and value columns for an XSPICE filesource."""
    if len(samples) < 2:
        raise ValueError("a source table needs at least two samples")
    np.savetxt(path, np.column_stack([np.arange(len(samples)) * step, samples]), fmt="%.6e")
