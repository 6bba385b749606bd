import numpy as np
import pytest

from benches import noise_source

FREQUENCY = np.geomspace(1e3, 1e9, 121)
POINTS = 2 ** 18


def chain(frequency):
    """Gain of a csa with a 25 kHz feedback corner and a 20 MHz pole into a CR-RC of 50 ns."""
    s = 2j * np.pi * frequency
    tau = 50e-9
    csa = 40 * (s / (2 * np.pi * 25e3)) / (1 + s / (2 * np.pi * 25e3)) / (1 + s / (2 * np.pi * 2e7))
    return csa * 4.6 * s * tau / (1 + s * tau) ** 2


def chain_transfer(frequency):
    return np.abs(chain(frequency))


def detector_density(frequency):
    """Series white and 1/f noise plus parallel noise referred through 20 pF, in V^2/Hz."""
    series = (1.2e-9) ** 2 * (1 + 2e5 / frequency)
    parallel = (20e-15 / (2 * np.pi * frequency * 20e-12)) ** 2
    return series + parallel


def target():
    gain = chain_transfer(FREQUENCY)
    output = detector_density(FREQUENCY) * gain ** 2
    return output, gain


def fine_periodogram(record, step, factor=8):
    """Spectrum of the record joined by straight lines, as ngspice plays a filesource."""
    points = len(record)
    coarse = np.arange(points + 1) * step
    fine = np.arange(points * factor) * step / factor
    wave = np.interp(fine, coarse, np.append(record, record[0]))
    return noise_source.periodogram(wave, step / factor)


def band_ratios_of(record, step, edges):
    grid, measured = fine_periodogram(record, step)
    wanted = noise_source.on_grid(grid, FREQUENCY, detector_density(FREQUENCY))
    return noise_source.band_ratios(grid, measured, wanted, edges)


def reshape_band(record, step, low, high, power_factor):
    spectrum = np.fft.rfft(record)
    grid = np.fft.rfftfreq(len(record), step)
    spectrum[(grid >= low) & (grid < high)] *= np.sqrt(power_factor)
    return np.fft.irfft(spectrum, n=len(record))


@pytest.mark.parametrize("step", [5e-9, 10e-9])
def test_interpolated_spectrum_follows_the_target_from_100_khz_to_30_mhz(step):
    record = noise_source.synthesise(3, FREQUENCY, detector_density(FREQUENCY), step, POINTS)
    ratios = band_ratios_of(record, step, noise_source.band_edges(1e5, 3e7, 12))
    assert np.all(ratios > 0.75) and np.all(ratios < 1.33)


def test_output_rms_through_the_chain_matches_the_noise_total():
    step = noise_source.STEP
    output, gain = target()
    source = noise_source.source_density(FREQUENCY, output, gain)
    record = noise_source.synthesise(4, FREQUENCY, source, step, POINTS)
    grid, measured = fine_periodogram(record, step)
    chain = noise_source.on_grid(grid, FREQUENCY, gain ** 2)
    rms = np.sqrt(np.sum(measured * chain) * (grid[1] - grid[0]))
    assert rms == pytest.approx(noise_source.total_rms(FREQUENCY, output), rel=0.05)


def test_samples_carry_the_interpolation_loss_in_advance():
    step = 10e-9
    band = np.array([2e7, 3e7])
    record = noise_source.synthesise(5, FREQUENCY, detector_density(FREQUENCY), step, POINTS)
    grid, measured = fine_periodogram(record, step)
    wanted = noise_source.on_grid(grid, FREQUENCY, detector_density(FREQUENCY))
    assert noise_source.band_ratios(grid, measured, wanted, band)[0] == pytest.approx(1.0, abs=0.1)
    grid, samples = noise_source.periodogram(record, step)
    wanted = noise_source.on_grid(grid, FREQUENCY, detector_density(FREQUENCY))
    assert noise_source.band_ratios(grid, samples, wanted, band)[0] == pytest.approx(1 / 0.6, rel=0.15)


def test_same_seed_same_record_other_seed_other_record():
    density = detector_density(FREQUENCY)
    first = noise_source.synthesise(9, FREQUENCY, density, 5e-9, 4096)
    assert np.array_equal(first, noise_source.synthesise(9, FREQUENCY, density, 5e-9, 4096))
    assert not np.allclose(first, noise_source.synthesise(10, FREQUENCY, density, 5e-9, 4096))


def test_check_accepts_a_record_that_follows_its_target():
    output, gain = target()
    record = noise_source.synthesise(6, FREQUENCY, output / gain ** 2, 5e-9, POINTS)
    ratios, rms_ratio = noise_source.check_record(record, 5e-9, FREQUENCY, output, gain,
                                                  noise_source.total_rms(FREQUENCY, output))
    assert np.all(np.abs(np.log(ratios)) < np.log(1.3))
    assert rms_ratio == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("scale", [2.5, 1 / 2.5])
def test_check_fails_a_record_off_by_more_than_a_factor_of_two(scale):
    output, gain = target()
    record = noise_source.synthesise(6, FREQUENCY, output / gain ** 2, 5e-9, POINTS)
    with pytest.raises(ValueError):
        noise_source.check_record(record * np.sqrt(scale), 5e-9, FREQUENCY, output, gain,
                                  noise_source.total_rms(FREQUENCY, output))


@pytest.mark.parametrize("low_factor, high_factor, worst_band", [(1.8, 1 / 3, -1), (1 / 3, 1.8, 0),
                                                                 (3.0, 0.6, 0), (0.6, 3.0, -1)])
def test_check_reports_the_worst_band_in_either_order(low_factor, high_factor, worst_band):
    output, gain = target()
    rms = noise_source.total_rms(FREQUENCY, output)
    record = noise_source.synthesise(7, FREQUENCY, output / gain ** 2, 5e-9, POINTS)
    ratios, _ = noise_source.check_record(record, 5e-9, FREQUENCY, output, gain, rms)
    edges = noise_source.band_edges()
    record = reshape_band(record, 5e-9, edges[0], edges[1], low_factor)
    record = reshape_band(record, 5e-9, edges[-2], edges[-1], high_factor)
    expected = ratios[worst_band] * (low_factor if worst_band == 0 else high_factor)
    with pytest.raises(ValueError, match="times its target") as failure:
        noise_source.check_record(record, 5e-9, FREQUENCY, output, gain, rms)
    reported = float(str(failure.value).split(" is ")[1].split()[0])
    assert reported == pytest.approx(expected, rel=0.01)


def test_check_fails_when_the_output_rms_is_off():
    output, gain = target()
    record = noise_source.synthesise(8, FREQUENCY, output / gain ** 2, 5e-9, POINTS)
    rms = noise_source.total_rms(FREQUENCY, output)
    noise_source.check_record(record, 5e-9, FREQUENCY, output, gain, rms)
    with pytest.raises(ValueError, match="rms"):
        noise_source.check_record(record, 5e-9, FREQUENCY, output, gain, 1.3 * rms)
    with pytest.raises(ValueError, match="rms"):
        noise_source.check_record(record, 5e-9, FREQUENCY, output, gain, rms / 1.3)


def write_spectra(folder, frequency, output, gain):
    noise_path, transfer_path = folder / "noise.txt", folder / "transfer.txt"
    np.savetxt(noise_path, np.column_stack([frequency, np.sqrt(output)]))
    np.savetxt(transfer_path, np.column_stack([frequency, gain]))
    return noise_path, transfer_path


def test_read_spectrum_squares_the_density(tmp_path):
    output, gain = target()
    frequency, density, transfer = noise_source.read_spectrum(*write_spectra(tmp_path, FREQUENCY, output, gain))
    assert density == pytest.approx(output, rel=1e-6)
    assert transfer == pytest.approx(gain, rel=1e-6)


def test_missing_or_garbled_spectra_fail(tmp_path):
    output, gain = target()
    noise_path, transfer_path = write_spectra(tmp_path, FREQUENCY, output, gain)
    with pytest.raises(ValueError):
        noise_source.read_spectrum(tmp_path / "absent.txt", transfer_path)
    transfer_path.write_text("1e3 oops\n")
    with pytest.raises(ValueError):
        noise_source.read_spectrum(noise_path, transfer_path)
    write_spectra(tmp_path, FREQUENCY, output, gain)
    np.savetxt(transfer_path, np.column_stack([FREQUENCY * 1.1, gain]))
    with pytest.raises(ValueError, match="sweeps differ"):
        noise_source.read_spectrum(noise_path, transfer_path)
    broken = gain.copy()
    broken[5] = np.nan
    np.savetxt(transfer_path, np.column_stack([FREQUENCY, broken]))
    with pytest.raises(ValueError):
        noise_source.read_spectrum(noise_path, transfer_path)
    broken[5] = 0.0
    np.savetxt(transfer_path, np.column_stack([FREQUENCY, broken]))
    with pytest.raises(ValueError):
        noise_source.read_spectrum(noise_path, transfer_path)


def test_table_lists_every_sample_from_time_zero(tmp_path):
    path = tmp_path / "noise.txt"
    noise_source.write_table(path, np.array([0.0, 0.2, -0.5, -0.2, 0.1]), 10e-9)
    table = np.loadtxt(path)
    assert table[:, 0] == pytest.approx(np.arange(5) * 10e-9)
    assert table[:, 1] == pytest.approx([0.0, 0.2, -0.5, -0.2, 0.1])
    with pytest.raises(ValueError):
        noise_source.write_table(path, np.zeros(1), 10e-9)


def test_faded_record_is_whole_between_the_fades_and_zero_outside():
    step = 5e-9
    record = noise_source.synthesise(11, FREQUENCY, detector_density(FREQUENCY), step, 2 ** 14)
    samples = noise_source.faded(record, step, 200e-9, 5e-6, 300e-9)
    assert len(samples) == round(5.3e-6 / step) + 1
    assert np.all(samples[:round(200e-9 / step) + 1] == 0.0)
    assert samples[-1] == pytest.approx(0.0, abs=1e-15)
    middle = slice(round(500e-9 / step), round(5e-6 / step) + 1)
    assert samples[middle] == pytest.approx(record[middle], abs=1e-15)
    halfway = round(350e-9 / step)
    assert samples[halfway] == pytest.approx(0.5 * record[halfway], rel=1e-9)
    halfway = round(5.15e-6 / step)
    assert samples[halfway] == pytest.approx(0.5 * record[halfway], rel=1e-9)


def test_source_density_keeps_its_band_and_the_output_rms():
    output, gain = target()
    source = noise_source.source_density(FREQUENCY, output, gain, 1e5, 3e7)
    kept = (FREQUENCY >= 1e5) & (FREQUENCY <= 3e7)
    assert np.all(source[~kept] == 0)
    scale = source[kept] * gain[kept] ** 2 / output[kept]
    assert scale == pytest.approx(np.full_like(scale, scale[0]), rel=1e-9)
    assert 1.0 < scale[0] < 1.3
    assert noise_source.total_rms(FREQUENCY, source * gain ** 2) == pytest.approx(
        noise_source.total_rms(FREQUENCY, output), rel=0.02)
    with pytest.raises(ValueError):
        noise_source.source_density(FREQUENCY, output, gain, 2e9, 3e9)


def charge_response(samples, step):
    """Shaped output of the charge that a source in series with 20 pF pushes into the chain."""
    points = 2 * len(samples)
    padded = np.concatenate([samples, np.full(len(samples), samples[-1])])
    charge = 20e-12 * np.diff(padded, prepend=0.0)
    grid = np.fft.rfftfreq(points, step)
    return np.fft.irfft(np.fft.rfft(charge) * chain(grid) / 20e-12, n=points)


def test_fading_out_leaves_no_pulse_after_the_noise():
    step = 5e-9
    quiet_from, fade = 5e-6, 300e-9
    abrupt_tails, faded_tails, levels = [], [], []
    for seed in range(10):
        record = noise_source.synthesise(seed, FREQUENCY, detector_density(FREQUENCY), step, 2 ** 14)
        samples = noise_source.faded(record, step, 0.0, quiet_from, fade)
        stop = len(samples)
        after = slice(stop, stop + int(500e-9 / step))
        abrupt = charge_response(record[:stop] - record[0], step)
        levels.append(np.std(abrupt[int(1e-6 / step):int(quiet_from / step)]))
        abrupt_tails.append(np.max(np.abs(abrupt[after])))
        faded_tails.append(np.max(np.abs(charge_response(samples, step)[after])))
    rms = np.mean(levels)
    assert np.mean(abrupt_tails) > 0.8 * rms
    assert np.max(faded_tails) < 0.15 * rms


def test_fade_beyond_the_record_fails():
    with pytest.raises(ValueError):
        noise_source.faded(np.zeros(100), 10e-9, 0.0, 5e-6, 300e-9)
    with pytest.raises(ValueError):
        noise_source.faded(np.zeros(4096), 10e-9, 0.0, 5e-6, 0.0)
    with pytest.raises(ValueError):
        noise_source.faded(np.zeros(4096), 10e-9, 5e-6, 5e-6, 300e-9)
