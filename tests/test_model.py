import math

import numpy as np
import pytest

from benches import model_bench
from model import mismatch
from model.channel import ELECTRON, PARAMETERS, Channel, ParameterError, check_parameters
from model.search import Population, comparator_samples, majority, s_curve, trimmed_statistics

TAU = 50e-9
CF = 0.5e-12
GAIN = 3.0


def ideal(**changes):
    """A CR-RC behind an ideal integrator: no leak, no rise, one fast pole."""
    parameters = {
        "c_q0": CF, "a0": 1e9, "tau_leak": 1.0, "leak_limit": 1.0, "tau_rise_0": 1e-13, "tau_rise_per_farad": 0.0,
        "shaper_gain": GAIN, "tau_1": TAU, "tau_2": TAU, "tau_3": 1e-13,
        "noise_parallel": 0.0, "noise_white": 1e-18, "noise_flicker": 0.0, "c_input": 0.0,
        "baseline_offset": 0.0, "code0_offset": 0.0, "lsb_threshold": 3e-3, "lsb_trim": 1e-3,
        "disc_trip": 0.0, "hysteresis": 1e-3, "pedestal": 0.0,
        "sigma_disc": 0.0, "sigma_ota": 0.0, "sigma_unit_threshold": 0.0, "sigma_unit_trim": 0.0,
        "sigma_centre": 0.0,
    }
    parameters.update(changes)
    return parameters


# shaping
def test_crrc_peak_of_a_step_is_gain_over_e():
    channel = Channel(ideal())
    time = np.arange(0.0, 1e-6, 0.1e-9)
    current = np.where(time < 1e-9, 10e-15 / 1e-9, 0.0)
    # lsim joins the samples by lines, so the pulse's charge is the trapezoid's
    charge = np.trapezoid(current, time)
    assert charge == pytest.approx(10e-15, rel=0.1)
    shout = channel.shout(time, current)
    assert -shout.min() == pytest.approx(GAIN * charge / CF / math.e, rel=0.01)
    assert time[np.argmin(shout)] == pytest.approx(TAU, rel=0.05)
    assert shout.max() < 1e-6


def test_pad_pulse_keeps_089_of_the_step_peak():
    channel = Channel(ideal())
    step_peak = GAIN * 20e-3 / math.e
    assert channel.peak(10e-15) / step_peak == pytest.approx(0.89, abs=0.01)
    assert channel.sensitivity() == pytest.approx(channel.peak(10e-15) / 10, rel=1e-9)


def test_charge_lost_into_the_pad():
    channel = Channel(ideal(a0=100.0))
    # C_q = Cf + Cdet / A0 = 0.5 pF + 0.2 pF at 20 pF
    assert channel.charge_capacitance(20e-12) == pytest.approx(0.7e-12)
    assert channel.peak(10e-15, 20e-12) / channel.peak(10e-15, 5e-12) == pytest.approx(0.55 / 0.7, rel=0.01)


def test_leak_is_linear_for_small_steps_and_limited_for_large():
    channel = Channel(ideal(tau_leak=1e-6, leak_limit=10e-9))
    # 1 us on 0.5 pF is 2 MOhm
    assert channel.leak(1e-3) == pytest.approx(0.5e-9, rel=1e-3)
    assert channel.leak(0.2) == pytest.approx(10e-9, rel=1e-3)
    assert channel.leak(-0.2) == pytest.approx(-100e-9, rel=1e-6)


def test_csaout_falls_at_the_leak_limit():
    channel = Channel(ideal(tau_leak=1e-6, leak_limit=10e-9))
    time = np.arange(0.0, 2e-6, 0.5e-9)
    current = np.where(time < 10e-9, 80e-15 / 10e-9, 0.0)
    csaout = channel.csaout(time, current)
    tail = (time > 0.5e-6) & (time < 1.0e-6)
    slope = np.polyfit(time[tail], csaout[tail], 1)[0]
    assert slope == pytest.approx(-10e-9 / CF, rel=0.01)


def test_limited_leak_loses_less_of_a_large_pulse():
    linear = Channel(ideal(tau_leak=1e-6, leak_limit=1.0))
    limited = Channel(ideal(tau_leak=1e-6, leak_limit=10e-9))
    assert limited.peak(2e-15) == pytest.approx(linear.peak(2e-15), rel=0.002)
    assert limited.peak(80e-15) > 1.02 * linear.peak(80e-15)


def test_nonlinear_csa_agrees_with_the_transfer_function():
    channel = Channel(ideal(tau_leak=1e-6, tau_rise_0=5e-9))
    frequency = np.array([1e5, 3e6])
    time = np.arange(0.0, 40e-6, 1e-9)
    for f in frequency:
        current = 1e-9 * np.sin(2 * np.pi * f * time)
        output = channel.shout(time, current)
        late = time > 30e-6
        amplitude = np.sqrt(2 * np.mean(output[late] ** 2))
        assert amplitude == pytest.approx(1e-9 * abs(channel.response(f)), rel=0.01)


# noise
def test_white_series_noise_of_a_crrc():
    channel = Channel(ideal())
    ct = 20e-12
    expected = ct * math.sqrt(1e-18) * GAIN / (CF * math.sqrt(8 * TAU))
    assert channel.noise_rms(ct) == pytest.approx(expected, rel=0.01)


def test_enc_grows_with_ct():
    channel = Channel(ideal())
    assert channel.enc(20e-12) / channel.enc(10e-12) == pytest.approx(2.0, rel=0.01)
    # the series term against the impulse peak: e Ct e_n / sqrt(8 tau), over 0.89 for the pad's pulse
    impulse = math.e * 20e-12 * 1e-9 / math.sqrt(8 * TAU) / ELECTRON
    assert channel.enc(20e-12) == pytest.approx(impulse / 0.89, rel=0.02)


def test_parallel_noise_does_not_grow_with_ct():
    channel = Channel(ideal(noise_white=0.0, noise_parallel=1e-26))
    assert channel.noise_rms(30e-12) == pytest.approx(channel.noise_rms(5e-12), rel=1e-6)


# parameters
def test_every_parameter_is_needed():
    parameters = ideal()
    assert set(parameters) == set(PARAMETERS)
    del parameters["tau_1"]
    with pytest.raises(ParameterError, match="tau_1"):
        Channel(parameters)


@pytest.mark.parametrize("name, text", [("c_q0", "half a pF"), ("tau_2", "nan"), ("a0", None)])
def test_garbled_parameter_fails(name, text):
    with pytest.raises(ParameterError, match=name):
        check_parameters(ideal(**{name: text}))


@pytest.mark.parametrize("name, number", [("tau_1", -50e-9), ("sigma_disc", -1e-3), ("lsb_trim", 0.0)])
def test_wrong_sign_fails(name, number):
    with pytest.raises(ParameterError, match=name):
        check_parameters(ideal(**{name: number}))


def test_unknown_parameter_fails():
    with pytest.raises(ParameterError, match="tau_4"):
        check_parameters(ideal(tau_4=1e-9))


# thresholds
def test_trim_moves_the_threshold_the_right_way():
    channel = Channel(ideal())
    assert channel.threshold(1, 16) == pytest.approx(3e-3)
    assert channel.threshold(1, 17) - channel.threshold(1, 16) == pytest.approx(1e-3)
    assert channel.threshold(2, 16) - channel.threshold(1, 16) == pytest.approx(3e-3)


def test_untrimmed_sigma_adds_in_quadrature():
    channel = Channel(ideal(sigma_disc=3e-3, sigma_ota=4e-3))
    assert channel.untrimmed_sigma() == pytest.approx(5e-3)


# trim search
def test_majority_of_five():
    four = np.array([[1, 1, 1, 1, 0, 0, 0, 0]], dtype=bool)
    five = np.array([[1, 0, 1, 1, 0, 1, 0, 1]], dtype=bool)
    assert not majority(four)[0]
    assert majority(five)[0]


def test_noiseless_comparator_gives_equal_samples():
    hits = comparator_samples([1e-3, -1e-3], np.zeros((2, 8)), 1e-3)
    assert not hits[0].any()
    assert hits[1].all()


def test_hysteresis_holds_a_fired_comparator():
    noise = np.array([[2e-3, 0.5e-3, 0.5e-3, -0.5e-3]])
    hits = comparator_samples([1e-3], noise, 1e-3)
    assert hits[0].tolist() == [True, True, True, False]


def test_noiseless_search_finds_the_code_below_the_offset():
    channel = Channel(ideal())
    population = Population(channel, 4, seed=1)
    # offsets of -5.5, 0.5, 3.2 and -20 trim steps from the centre
    population.offset = np.array([-5.5e-3, 0.5e-3, 3.2e-3, -20e-3])
    codes = population.search(0.0)
    # the threshold at code 0 falls with trim; the search keeps the largest code still firing
    assert codes.tolist() == [21, 15, 12, 31]
    thresholds = population.threshold(0, codes)
    assert np.all(thresholds[:3] <= 0) and np.all(thresholds[:3] > -1e-3)


def test_trimmed_statistics():
    mean, sigma, share = trimmed_statistics(np.array([1.0, 1.2, 0.8, 2.0]), 0.5)
    assert mean == pytest.approx(1.25)
    assert sigma == pytest.approx(np.std([1.0, 1.2, 0.8, 2.0], ddof=1))
    assert share == pytest.approx(0.75)


def test_s_curve_is_half_at_threshold_and_rises_with_charge():
    probability = s_curve([1.0, 1.5, 0.5], 1.0, 0.5)
    assert probability[0] == pytest.approx(0.5)
    assert probability[1] == pytest.approx(0.8413, abs=1e-3)
    assert probability[2] == pytest.approx(0.1587, abs=1e-3)


# mismatch from the kit
NETLIST = """\
.subckt pair inp inm a b tail vss
xm1 a inp tail tail sg13_lv_pmos w=4u l=1u ng=2
xm2 b inm tail tail sg13_lv_pmos w=4u
+ l=1u ng=2
xm3 a a vss vss sg13_lv_nmos w=1u l=4u
xm4 b a vss vss sg13_lv_nmos w=1u l=4u
.ends
"""


def test_pelgrom_sigma_of_a_device():
    devices = mismatch.read_subcircuits(NETLIST)["pair"]
    assert [d.name for d in devices] == ["xm1", "xm2", "xm3", "xm4"]
    pmos = devices[0]
    assert pmos.sigma_vt() == pytest.approx(2.2e-3 / 2.0)
    nmos = devices[2]
    assert nmos.sigma_vt() == pytest.approx(3.9e-3 / 2.0)


def test_stage_offset_refers_currents_through_gm_over_id():
    devices = mismatch.read_subcircuits(NETLIST)["pair"]
    for device in devices:
        device.current = 10e-6
        device.gm = 200e-6 if device.model == "sg13_lv_pmos" else 100e-6
    pair = mismatch.sides(devices, "sg13_lv_pmos", {"inp", "inm"}, ("a", "b"))
    load = mismatch.sides(devices, "sg13_lv_nmos", {"a"}, ("a", "b"))
    offset, gain = mismatch.stage_offset(pair, load)
    pmos, nmos = devices[0], devices[2]
    expected = math.sqrt(2 * pmos.relative_current_sigma() ** 2 + 2 * nmos.relative_current_sigma() ** 2) / 20.0
    assert offset == pytest.approx(expected)
    assert gain == pytest.approx(2.0)
    # the pair's own share is its sigma_vt, scaled by the current sigma
    assert pmos.relative_current_sigma() > 20.0 * pmos.sigma_vt()


def test_device_without_length_fails():
    with pytest.raises(ValueError, match="no w or l"):
        mismatch.read_subcircuits(".subckt c a b\nxm1 a b 0 0 sg13_lv_nmos w=1u\n.ends\n")


def test_garbled_size_fails():
    with pytest.raises(ValueError, match="not a number"):
        mismatch.read_subcircuits(".subckt c a b\nxm1 a b 0 0 sg13_lv_nmos w=1x l=1u\n.ends\n")


# fits and peaks of the model bench
def test_csa_fit_recovers_its_constants():
    frequency = np.logspace(4, np.log10(5e7), 60)
    s = 2j * np.pi * frequency
    impedance = 20e-6 / 0.6e-12 / ((1 + s * 20e-6) * (1 + s * 15e-9))
    (cq, leak, rise), error = model_bench.fit_csa(frequency, impedance)
    assert cq == pytest.approx(0.6e-12, rel=1e-3)
    assert leak == pytest.approx(20e-6, rel=1e-3)
    assert rise == pytest.approx(15e-9, rel=1e-3)
    assert error < 1e-6


def test_shaper_fit_recovers_an_inverting_crrc():
    frequency = np.logspace(5, np.log10(3e7), 60)
    s = 2j * np.pi * frequency
    gain = -4.0 * s * 60e-9 / ((1 + s * 60e-9) * (1 + s * 40e-9) * (1 + s * 2e-9))
    (a, tau1, tau2, tau3), _ = model_bench.fit_shaper(frequency, gain)
    assert a == pytest.approx(4.0, rel=1e-3)
    assert tau1 == pytest.approx(60e-9, rel=1e-3)
    assert sorted([tau2, tau3]) == pytest.approx([2e-9, 40e-9], rel=1e-3)


def test_input_noise_fit_separates_its_terms():
    frequency = np.logspace(4, 8, 80)
    omega = 2 * np.pi * frequency
    density = 1e-27 + omega ** 2 * 4e-40 + omega ** 2 * 1e-33 / frequency
    parallel, white, flicker = model_bench.fit_input_noise(frequency, density)
    assert parallel == pytest.approx(1e-27, rel=1e-3)
    assert white == pytest.approx(4e-40, rel=1e-3)
    assert flicker == pytest.approx(1e-33, rel=1e-3)


def test_train_peaks_below_their_own_baseline():
    time = np.arange(0.0, model_bench.STOP, 1e-9)
    shout = np.full_like(time, 0.45)
    depths = (0.006, 0.06, 0.24)
    for (_, start), depth in zip(model_bench.PULSES, depths):
        shout[(time >= start + 100e-9) & (time < start + 110e-9)] -= depth
    # a positive excursion is no peak
    shout[(time >= 3.0e-6) & (time < 3.1e-6)] += 0.1
    assert model_bench.train_peaks(time, shout) == pytest.approx(depths)


def test_train_peaks_need_the_whole_train():
    time = np.arange(0.0, 4e-6, 1e-9)
    with pytest.raises(ValueError):
        model_bench.train_peaks(time, np.zeros_like(time))


def test_worst_error_in_either_order():
    worst, errors = model_bench.worst_error_pct([1.02, 2.0, 3.0], [1.0, 2.0, 3.3])
    assert worst == pytest.approx(100 * 0.3 / 3.3)
    assert errors[0] == pytest.approx(2.0)
    worst, _ = model_bench.worst_error_pct([3.0, 2.0, 1.02], [3.3, 2.0, 1.0])
    assert worst == pytest.approx(100 * 0.3 / 3.3)
    with pytest.raises(ValueError):
        model_bench.worst_error_pct([1.0], [1.0, 2.0])


def leak_tail(limit, resistance=2e6, cq=0.5e-12):
    channel = Channel(ideal(c_q0=cq, tau_leak=resistance * cq, leak_limit=limit))
    time = np.arange(0.0, model_bench.STOP, 1e-9)
    current = sum(model_bench.pulse_current(time, charge * 1e-15, start) for charge, start in model_bench.PULSES)
    return time, 0.8 + channel.csaout(time, current)


def test_leak_limit_from_the_tail():
    time, csaout = leak_tail(12e-9)
    assert model_bench.leak_limit(time, csaout, 0.5e-12, 2e6) == pytest.approx(12e-9, rel=0.02)
    time, csaout = leak_tail(24e-9)
    assert model_bench.leak_limit(time, csaout, 0.5e-12, 2e6) == pytest.approx(24e-9, rel=0.02)


def test_leak_limit_needs_a_falling_tail():
    time, csaout = leak_tail(12e-9)
    with pytest.raises(ValueError):
        model_bench.leak_limit(time, 1.6 - csaout, 0.5e-12, 2e6)
    with pytest.raises(ValueError):
        model_bench.leak_limit(time[time < 5e-6], csaout[time < 5e-6], 0.5e-12, 2e6)
    # a tail faster than the small-signal leak does not fit the model
    with pytest.raises(ValueError):
        model_bench.leak_limit(time, csaout, 0.5e-12, 20e6)


def test_duplicate_figure_fails():
    with pytest.raises(ValueError, match="twice"):
        model_bench.parse_figures("d_0_16 = 1\nd_0_16 = 2\n", unique=True)
    figures = model_bench.parse_figures("@n.xdisc.xm1.nsg13_lv_pmos[gm] = 2.5e-04\n", unique=True)
    assert figures == {"@n.xdisc.xm1.nsg13_lv_pmos[gm]": 2.5e-4}
