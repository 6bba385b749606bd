import math
from pathlib import Path

import numpy as np
import pytest

from benches import model_compare, model_decks, model_fits, model_groups
from benches.trim_bench import check_operating_point, parse_figures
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
        "shaper_gain": GAIN, "tau_shaper": TAU, "tau_sum": 2 * TAU, "tau_3": 1e-13,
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
    del parameters["tau_shaper"]
    with pytest.raises(ParameterError, match="tau_shaper"):
        Channel(parameters)


@pytest.mark.parametrize("name, text", [("c_q0", "half a pF"), ("tau_sum", "nan"), ("a0", None)])
def test_garbled_parameter_fails(name, text):
    with pytest.raises(ParameterError, match=name):
        check_parameters(ideal(**{name: text}))


@pytest.mark.parametrize("name, number", [("tau_shaper", -50e-9), ("sigma_disc", -1e-3), ("lsb_trim", 0.0)])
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


# shaper fit
def crrc(frequency, a, tau_1, tau_2, tau_3):
    s = 2j * np.pi * frequency
    return -a * s * tau_1 / ((1 + s * tau_1) * (1 + s * tau_2) * (1 + s * tau_3))


def test_channel_shaper_is_the_crrc_of_its_poles():
    frequency = np.array([1e5, 3e6, 2e7])
    channel = Channel(ideal(shaper_gain=4.0 * 60 / math.sqrt(60 * 40), tau_shaper=math.sqrt(60 * 40) * 1e-9,
                            tau_sum=100e-9, tau_3=2e-9))
    numerator, denominator = channel.shaper_function()
    s = 2j * np.pi * frequency
    model = np.polyval(numerator, s) / np.polyval(denominator, s)
    assert model == pytest.approx(crrc(frequency, 4.0, 60e-9, 40e-9, 2e-9), rel=1e-9)


FIT_BAND = np.logspace(5, 7, 41)


def test_shaper_fit_recovers_an_inverting_crrc():
    (gain, tau_shaper, tau_sum, tau_3), error = model_fits.fit_shaper(FIT_BAND, crrc(FIT_BAND, 4.0, 60e-9, 40e-9, 2e-9))
    assert tau_shaper == pytest.approx(math.sqrt(60 * 40) * 1e-9, rel=1e-4)
    assert tau_sum == pytest.approx(100e-9, rel=1e-4)
    assert tau_3 == pytest.approx(2e-9, rel=1e-3)
    assert gain * tau_shaper == pytest.approx(4.0 * 60e-9, rel=1e-4)
    assert error < 1e-6


@pytest.mark.parametrize("start", [
    (4.0, 60e-9, 40e-9, 2e-9),
    (4.0 * 60 / 40, 40e-9, 60e-9, 2e-9),
    (4.0 * 60 / 2, 2e-9, 40e-9, 60e-9),
    (1.0, 200e-9, 10e-9, 1e-9),
])
def test_shaper_fit_does_not_depend_on_the_start(start):
    expected, _ = model_fits.fit_shaper(FIT_BAND, crrc(FIT_BAND, 4.0, 60e-9, 40e-9, 2e-9))
    found, _ = model_fits.fit_shaper(FIT_BAND, crrc(FIT_BAND, 4.0, 60e-9, 40e-9, 2e-9), start)
    assert found == pytest.approx(expected, rel=1e-4)


def test_shaper_fit_of_equal_poles():
    (gain, tau_shaper, tau_sum, tau_3), _ = model_fits.fit_shaper(
        FIT_BAND, crrc(FIT_BAND, 5.5, 52.6e-9, 52.6e-9, 4.5e-9), (5.5, 52.6e-9, 52.6e-9, 4.5e-9))
    assert (gain, tau_shaper, tau_sum, tau_3) == pytest.approx((5.5, 52.6e-9, 105.2e-9, 4.5e-9), rel=1e-4)


def test_shaper_fit_keeps_a_complex_pair():
    s = 2j * np.pi * FIT_BAND
    gain = -5.2 * s * 54e-9 / ((1 + s * 96e-9 + (s * 54e-9) ** 2) * (1 + s * 3.8e-9))
    found, _ = model_fits.fit_shaper(FIT_BAND, gain)
    assert found == pytest.approx((5.2, 54e-9, 96e-9, 3.8e-9), rel=1e-4)


def test_shaper_poles_must_be_stable_with_a_real_fast_pole():
    with pytest.raises(ValueError, match="right half plane"):
        model_fits.shaper_poles((1e-7, -1e-7, 3e-15, 1e-23))
    # a fast complex pair beside a slow real pole
    b3, b2, b1, _ = np.polymul([50e-9, 1.0], [4e-18, 2e-9, 1.0])
    with pytest.raises(ValueError, match="not real"):
        model_fits.shaper_poles((1e-7, b1, b2, b3))


# csa fit
def test_csa_fit_recovers_its_constants():
    frequency = np.logspace(4, np.log10(5e7), 60)
    impedance = model_fits.csa_transimpedance(frequency, 0.6e-12, 20e-6, 15e-9)
    assert abs(model_fits.csa_transimpedance(1.0, 0.6e-12, 20e-6, 15e-9)) == pytest.approx(20e-6 / 0.6e-12, rel=1e-3)
    (cq, leak, rise), error = model_fits.fit_csa(frequency, impedance)
    assert cq == pytest.approx(0.6e-12, rel=1e-3)
    assert leak == pytest.approx(20e-6, rel=1e-3)
    assert rise == pytest.approx(15e-9, rel=1e-3)
    assert error < 1e-6


def test_input_noise_fit_separates_its_terms():
    frequency = np.logspace(4, 8, 80)
    omega = 2 * np.pi * frequency
    density = 1e-27 + omega ** 2 * 4e-40 + omega ** 2 * 1e-33 / frequency
    parallel, white, flicker = model_fits.fit_input_noise(frequency, density)
    assert parallel == pytest.approx(1e-27, rel=1e-3)
    assert white == pytest.approx(4e-40, rel=1e-3)
    assert flicker == pytest.approx(1e-33, rel=1e-3)


# leak limit from the DC sweep
def leak_sweep(limit, resistance=2e6):
    """csaout against the current drawn from the input, for a tanh-limited feedback at 0.8 V."""
    current = np.arange(0.0, 40e-9, 0.25e-9)
    below = current < 0.999 * limit
    step = np.where(below, resistance * limit * np.arctanh(np.minimum(current / limit, 0.999)), 0.0)
    # past the limit csaout runs towards the rail
    step[~below] = 0.3 + 1e7 * (current[~below] - limit)
    return current, 0.8 + step


@pytest.mark.parametrize("limit", [12e-9, 24e-9])
def test_leak_limit_from_the_sweep(limit):
    current, csaout = leak_sweep(limit)
    found, error = model_fits.fit_leak_limit(current, csaout, 2e6, 0.135)
    assert found == pytest.approx(limit, rel=1e-3)
    assert error < 1e-3


def test_leak_limit_with_csaout_at_the_rail_past_the_largest_step():
    current, csaout = leak_sweep(12e-9)
    railed = np.minimum(csaout, 1.1) - 1e-7 * np.arange(len(csaout)) * (csaout > 1.1)
    found, _ = model_fits.fit_leak_limit(current, railed, 2e6, 0.135)
    assert found == pytest.approx(12e-9, rel=1e-3)
    # a fall below the largest step still fails
    dipped = csaout.copy()
    dipped[10] = dipped[9] - 1e-4
    with pytest.raises(ValueError, match="does not rise"):
        model_fits.fit_leak_limit(current, dipped, 2e6, 0.135)


def test_leak_limit_of_a_linear_feedback_is_far_above_its_currents():
    current = np.arange(0.0, 40e-9, 0.25e-9)
    found, _ = model_fits.fit_leak_limit(current, 0.8 + 5e6 * current, 5e6, 0.135)
    assert found > 10 * 0.135 / 5e6


def test_leak_sweep_must_rise_start_at_rest_and_pass_the_largest_step():
    current, csaout = leak_sweep(12e-9)
    with pytest.raises(ValueError, match="does not rise"):
        model_fits.fit_leak_limit(current, 1.6 - csaout, 2e6, 0.135)
    with pytest.raises(ValueError, match="short of"):
        model_fits.fit_leak_limit(current[:40], csaout[:40], 2e6, 0.135)
    with pytest.raises(ValueError, match="no current"):
        model_fits.fit_leak_limit(current[1:], csaout[1:], 2e6, 0.135)
    with pytest.raises(ValueError, match="fewer than six"):
        model_fits.fit_leak_limit(current[::8], csaout[::8], 2e6, 0.01)


# peaks of the pulse train
def test_train_peaks_below_their_own_baseline():
    time = np.arange(0.0, model_compare.STOP, 1e-9)
    shout = np.full_like(time, 0.45)
    depths = (0.006, 0.06, 0.24)
    for (_, start), depth in zip(model_compare.PULSES, depths):
        shout[(time >= start + 100e-9) & (time < start + 110e-9)] -= depth
    # a positive excursion is no peak
    shout[(time >= 3.0e-6) & (time < 3.1e-6)] += 0.1
    assert model_compare.train_peaks(time, shout) == pytest.approx(depths)


def test_train_peaks_need_the_whole_train():
    time = np.arange(0.0, 4e-6, 1e-9)
    with pytest.raises(ValueError):
        model_compare.train_peaks(time, np.zeros_like(time))


def test_model_train_peaks_follow_the_charge():
    peaks = model_compare.train_peaks(*model_compare.model_train(Channel(ideal())))
    unit = Channel(ideal()).peak(1e-15)
    assert peaks == pytest.approx([charge * unit for charge, _ in model_compare.PULSES], rel=1e-3)


def test_worst_error_in_either_order():
    worst, errors = model_compare.worst_error_pct([1.02, 2.0, 3.0], [1.0, 2.0, 3.3])
    assert worst == pytest.approx(100 * 0.3 / 3.3)
    assert errors[0] == pytest.approx(2.0)
    worst, _ = model_compare.worst_error_pct([3.0, 2.0, 1.02], [3.3, 2.0, 1.0])
    assert worst == pytest.approx(100 * 0.3 / 3.3)
    with pytest.raises(ValueError):
        model_compare.worst_error_pct([1.0], [1.0, 2.0])


# decks
def test_nodesets_from_wrnodev(tmp_path):
    source = tmp_path / "nodes.txt"
    source.write_text("* Intermediate Transient Solution\n.ic v(csaout) = 0.793441\n.ic v(thr0) = 1.2\n"
                      ".ic v(xthreshold.xthr.bb0) = 0\n.ic v(xdisc.a) = 3.5e-01\n")
    target = tmp_path / "nodesets.sp"
    count = model_decks.write_nodeset(source, target, lambda node: not model_decks.CODE_NODE.match(node))
    assert count == 2
    assert target.read_text() == ".nodeset v(csaout)=0.793441\n.nodeset v(xdisc.a)=0.35\n"
    count = model_decks.write_nodeset(source, target, lambda node: bool(model_decks.DISC_NODE.match(node)))
    assert target.read_text().splitlines() == [".nodeset v(xthreshold.xthr.bb0)=0", ".nodeset v(xdisc.a)=0.35"]


def test_nodesets_fail_on_a_garbled_or_missing_file(tmp_path):
    source = tmp_path / "nodes.txt"
    source.write_text(".ic v(csaout) = high\n")
    with pytest.raises(ValueError, match="cannot read"):
        model_decks.write_nodeset(source, tmp_path / "out.sp")
    source.write_text("* nothing solved\n")
    with pytest.raises(ValueError, match="no node"):
        model_decks.write_nodeset(source, tmp_path / "out.sp")
    with pytest.raises(ValueError):
        model_decks.write_nodeset(tmp_path / "missing.txt", tmp_path / "out.sp")


def test_code_nodes_are_only_the_code_inputs_and_their_switches():
    for node in ("thr0", "trim4", "thr3_src", "xthreshold.xthr.bb2", "xthreshold.xtrim.d4"):
        assert model_decks.CODE_NODE.match(node)
    for node in ("vthr", "xthreshold.xthr.s0", "xthreshold.tap", "thr", "xthreshold.xthr.bb5", "csaout"):
        assert not model_decks.CODE_NODE.match(node)


def test_front_end_operating_point_is_checked_against_its_transient():
    names = [name for name, _ in model_decks.OPERATING_POINT_NODES]
    log = ("op_csaout = 0.7934\nop_shout = 0.4501\n"
           "tran_csaout = 0.7934 from= 1.7e-06 to= 1.95e-06\ntran_shout = 0.4500\n")
    check_operating_point("front_end", parse_figures(log, unique=True), names)
    # the csa's power-up state
    with pytest.raises(RuntimeError, match="csaout"):
        check_operating_point("front_end", parse_figures(log.replace("op_csaout = 0.7934", "op_csaout = 1.1986")),
                              names)
    with pytest.raises(RuntimeError, match="tran_shout"):
        check_operating_point("front_end", parse_figures(log.replace("tran_shout", "tran_out")), names)


def test_duplicate_figure_fails():
    with pytest.raises(ValueError, match="twice"):
        parse_figures("d_0_16 = 1\nd_0_16 = 2\n", unique=True)
    figures = parse_figures("@n.xdisc.xm1.nsg13_lv_pmos[gm] = 2.5e-04\n", unique=True)
    assert figures == {"@n.xdisc.xm1.nsg13_lv_pmos[gm]": 2.5e-4}


# mismatch groups of the channel
def schematic_groups():
    root = Path(__file__).resolve().parent.parent
    cells = ("disc", "ota_miller", "idac5", "trim_centre")
    text = "".join((root / "spice" / f"{cell}.sp").read_text() for cell in cells)
    return model_groups.device_groups(text)


def test_each_dac_keeps_its_own_operating_point():
    groups = schematic_groups()
    lines = model_groups.probe_lines(groups)
    assert len(lines) == len(set(lines))
    figures = {}
    for line in lines:
        path = line.split()[1][:-len("[gm]")].lower()
        # gm/Id of 10 in the threshold dac and 20 in the trim dac
        ratio = 20.0 if ".xtrim." in path else 10.0
        figures[f"{path}[gm]"] = ratio * 1e-6
        figures[f"{path}[ids]"] = 1e-6
    model_groups.read_probes(groups, figures)
    threshold = groups["xthreshold.xthr"]["thr_units"]["units"]
    trim = groups["xthreshold.xtrim"]["trim_units"]["units"]
    assert len(threshold) == len(trim) == 31
    assert all(device.gm == pytest.approx(10e-6) for device in threshold)
    assert all(device.gm == pytest.approx(20e-6) for device in trim)
    values = model_groups.sigmas(groups)
    assert values["sigma_unit_trim"] > values["sigma_unit_threshold"]


def test_missing_probe_fails():
    groups = schematic_groups()
    model_groups.probe_lines(groups)
    with pytest.raises(KeyError):
        model_groups.read_probes(groups, {})


def test_netlist_without_a_dac_fails():
    with pytest.raises(ValueError, match="idac5"):
        model_groups.device_groups(".subckt disc a b\n.ends\n.subckt ota_miller a b\n.ends\n"
                                   ".subckt trim_centre a b\n.ends\n")


def test_model_search_follows_the_rtl_timing():
    from model import search
    from production.trim import SEARCH
    assert search.SAMPLES == SEARCH["SAMPLES"] and search.MAJORITY == SEARCH["MAJORITY"]
    # two of the settle clocks are taken by the synchroniser
    assert search.UNCOUNTED == SEARCH["SETTLE"] - 2


def test_a_fire_before_the_counted_samples_is_kept_by_the_hysteresis():
    from model import search
    noise = np.full((2, search.UNCOUNTED + search.SAMPLES), 0.5)
    noise[0, 0] = 2.0
    hits = search.comparator_samples([1.0, 1.0], noise, 1.0)[:, search.UNCOUNTED:]
    assert hits[0].all() and not hits[1].any()


# time walk of an ideal comparator
def crrc_crossing(charge_ratio, threshold_ratio, step=0.05e-9):
    """Crossing time of a CR-RC (step response t/tau exp(-t/tau)) driven by the pad's pulse."""
    from model.channel import PULSE_FALL, PULSE_RISE, pulse_current
    time = np.arange(0.0, 0.6e-6, step)
    current = pulse_current(time, charge_ratio, 0.0, PULSE_RISE, PULSE_FALL)
    kernel = time / TAU * np.exp(-time / TAU)
    output = np.convolve(current, kernel)[:len(time)] * step
    unit = np.convolve(pulse_current(time, 1.0, 0.0), kernel)[:len(time)].max() * step
    index = np.argmax(output >= threshold_ratio * unit)
    return time[index]


def test_walk_of_an_ideal_crrc_matches_a_direct_convolution():
    channel = Channel(ideal())
    expected = crrc_crossing(5.0, 1.0) - crrc_crossing(80.0, 1.0)
    assert channel.walk(1.0) == pytest.approx(expected, abs=0.2e-9)
    assert 20e-9 < channel.walk(1.0) < 25e-9


def test_walk_shrinks_with_the_threshold_and_the_large_pulse_crosses_first():
    channel = Channel(ideal())
    assert channel.walk(0.5) < channel.walk(1.0) < channel.walk(2.0)
    threshold = channel.sensitivity() * 1.0
    assert channel.crossing(80e-15, threshold) < channel.crossing(5e-15, threshold)


def test_crossing_at_the_peak_is_the_peak_time():
    channel = Channel(ideal())
    time = np.arange(0.0, 0.4e-6, 0.25e-9)
    from model.channel import pulse_current
    output = channel.shout(time, pulse_current(time, 10e-15, 0.0))
    peak_time = time[np.argmin(output)]
    assert channel.crossing(10e-15, 0.9999 * channel.peak(10e-15)) == pytest.approx(peak_time, abs=3e-9)


@pytest.mark.parametrize("threshold", [0.0, -1e-3, 1.0])
def test_crossing_that_never_happens_fails(threshold):
    with pytest.raises(ValueError):
        Channel(ideal()).crossing(10e-15, threshold)
