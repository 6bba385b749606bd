import math

import numpy as np
import pytest

from benches import trim_bench

VDD = 1.2
BASELINE = 0.45


def ramp_waves(trip_mv, rate_mv_per_us=5.0, start=2e-6, stop=4e-6, step=1e-9, hit_high_first=False):
    time = np.arange(0.0, stop, step)
    shout = np.full_like(time, BASELINE)
    ramping = time > start
    shout[ramping] -= rate_mv_per_us * 1e-3 * (time[ramping] - start) / 1e-6
    hit = np.where(BASELINE - shout >= trip_mv * 1e-3, VDD, 0.0)
    if hit_high_first:
        hit[:] = VDD
    return time, shout, hit


def test_trip_in_fc_through_the_sensitivity():
    time, shout, hit = ramp_waves(3.0)
    assert trim_bench.trip_charge(time, shout, hit, 2e-6, VDD, BASELINE, 3.0) == pytest.approx(1.0, abs=0.01)
    assert trim_bench.trip_charge(time, shout, hit, 2e-6, VDD, BASELINE, 1.5) == pytest.approx(2.0, abs=0.02)


def test_higher_trip_gives_higher_threshold():
    low = trim_bench.trip_charge(*ramp_waves(2.0), 2e-6, VDD, BASELINE, 3.0)
    high = trim_bench.trip_charge(*ramp_waves(6.0), 2e-6, VDD, BASELINE, 3.0)
    assert low == pytest.approx(2.0 / 3.0, abs=0.01)
    assert high == pytest.approx(2.0, abs=0.01)


def test_hit_that_never_rises_fails():
    time, shout, hit = ramp_waves(3.0)
    with pytest.raises(ValueError):
        trim_bench.trip_charge(time, shout, np.zeros_like(hit), 2e-6, VDD, BASELINE, 3.0)


def test_hit_high_before_the_ramp_fails():
    time, shout, hit = ramp_waves(3.0, hit_high_first=True)
    with pytest.raises(ValueError):
        trim_bench.trip_charge(time, shout, hit, 2e-6, VDD, BASELINE, 3.0)
    time, shout, hit = ramp_waves(3.0)
    with pytest.raises(ValueError):
        trim_bench.trip_charge(time, shout, VDD - hit, 2e-6, VDD, BASELINE, 3.0)


def test_noise_sigma_matches_a_shaped_simulation():
    sensitivity = 3e-3
    target = 0.5e-3
    sigma = trim_bench.noise_charge_sigma(target, sensitivity)
    text = trim_bench.noise_current(7, sigma, 0.0, 400e-6)
    values = [float(item) for item in text[4:-1].split()]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    grid = np.arange(0.0, 400e-6, 1e-9)
    current = np.interp(grid, times, currents)
    tau = trim_bench.TAU_SHAPER
    kernel_time = np.arange(0.0, 20 * tau, 1e-9)
    response = sensitivity * 1e15 * (kernel_time / tau) * np.exp(1 - kernel_time / tau) * 1e-9
    output = np.convolve(current, response)[len(response):len(grid)]
    assert np.std(output) == pytest.approx(target, rel=0.1)
    assert np.std(output) > 0.7 * target


def test_ramp_slope_on_a_crrc():
    sensitivity = 3e-3
    text = trim_bench.ramp_current(1e-6, 0.0, sensitivity, 3e-6)
    values = [float(item) for item in text[4:-1].split()]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    slope = (currents[-1] - currents[-2]) / (times[-1] - times[-2])
    volts_per_amp = sensitivity * 1e15 * math.e * trim_bench.TAU_SHAPER
    assert slope * volts_per_amp == pytest.approx(5e3, rel=1e-6)
    faster = trim_bench.ramp_current(1e-6, 0.0, sensitivity, 3e-6, rate_mv_per_us=20.0)
    end_current = float(faster[4:-1].split()[-1])
    assert end_current == pytest.approx(4 * currents[-1], rel=1e-6)


def test_parse_figures_takes_named_numbers_only():
    text = ("noise = 3\nsens_mv_per_fc = 2.9e+00\nline without figure\nthr = oops\n"
            "baseline            =  4.502e-01 from=  1.5e-06 to=  2e-06\n")
    assert trim_bench.parse_figures(text) == {"noise": 3.0, "sens_mv_per_fc": 2.9, "baseline": 0.4502}


def test_garbled_waves_fail(tmp_path):
    path = tmp_path / "probe.txt"
    path.write_text("0 0.45\n")
    with pytest.raises(ValueError):
        trim_bench.read_waves(path)
    path.write_text("0 0.45 0 x\n")
    with pytest.raises(ValueError):
        trim_bench.read_waves(path)


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert trim_bench.main() != 0


def test_code_sequence_sources_switch_each_bit():
    text = trim_bench.code_sequence_sources("thr", ((0.0, 6), (0.5e-6, 1), (1.2e-6, 6)), VDD)
    lines = [line for line in text.splitlines() if line.startswith("v")]
    assert len(lines) == 5
    assert lines[0].endswith(f"pwl(0 0.0 5.000000e-07 0.0 5.020000e-07 {VDD} 1.200000e-06 {VDD} 1.202000e-06 0.0)")
    assert lines[1].endswith(f"pwl(0 {VDD} 5.000000e-07 {VDD} 5.020000e-07 0.0 1.200000e-06 0.0 1.202000e-06 {VDD})")
    assert lines[3].endswith("pwl(0 0.0 5.000000e-07 0.0 5.020000e-07 0.0 1.200000e-06 0.0 1.202000e-06 0.0)")
