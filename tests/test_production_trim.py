import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from model.channel import Channel
from model.search import Population
from production import trim as production

ROOT = Path(__file__).resolve().parent.parent
TT = ROOT / "tests" / "cases" / "model_tt.json"
CHARGES = np.arange(0.0, 2.01, 0.25)


@pytest.fixture(scope="module")
def parameters():
    return json.loads(TT.read_text())["parameters"]


@pytest.fixture(scope="module")
def tt_channels(parameters):
    return production.model_channels(parameters, 8, 5)


def linear_channel(offset_uv, noise_uv=0.0, hysteresis=1e-3):
    # the bench's channel: 3 mV per threshold code, 1 mV per trim code, 1 mV hysteresis
    codes = np.arange(32)[:, None]
    trims = np.arange(32)[None, :]
    table = (-offset_uv + codes * 3000.0 + (trims - 16) * 1000.0) * 1e-6
    return production.ModelChannel(table, noise_uv * 1e-6, hysteresis, 3e-3)


class Comparator(production.Device):
    """A channel that only answers injections, with a known threshold and width in fC."""

    def __init__(self, threshold, width, seed):
        self.threshold = threshold
        self.width = width
        self.rng = np.random.default_rng(seed)

    def inject(self, charge_fc):
        return int(charge_fc + self.width * self.rng.standard_normal() >= self.threshold)


class NoDone(production.ModelDevice):
    def read(self, pin):
        return 0 if pin == "done" else super().read(pin)


class DoneStuck(production.ModelDevice):
    def read(self, pin):
        return 1 if pin == "done" else super().read(pin)


# search sequence
def test_done_cycles_of_the_rtl():
    assert production.DONE_CYCLES == 73
    assert production.DONE_CYCLES == 3 + 5 * (1 + 4 + 8) + 1 + 4


def test_search_constants_are_read_from_the_rtl():
    text = (ROOT / "rtl" / "trim_search.sv").read_text()
    assert production.rtl_constants(text) == {"TRIM_CENTRE": 16, "PRESET_STEP": 3, "QUIET_CODE": 31,
                                              "SETTLE": 4, "SAMPLES": 8, "MAJORITY": 5}
    assert (production.SETTLE, production.SAMPLES, production.MAJORITY) == (4, 8, 5)
    assert production.rtl_constants(text.replace("4'd4;", "4'd6;"))["SETTLE"] == 6
    assert production.rtl_constants(text.replace("SETTLE      = 4'd4;",
                                                 "SETTLE = 2; // was 4'd4"))["SETTLE"] == 2


@pytest.mark.parametrize("old, new", [("SETTLE      = 4'd4", "SETTLE      = 4'h4"),
                                      ("SETTLE      = 4'd4", "SETTLE      = 4'd2 + 4'd2"),
                                      ("localparam logic [3:0] SETTLE", "// localparam logic [3:0] SETTLE"),
                                      ("MAJORITY", "MAJORITY_OF")])
def test_garbled_rtl_constants_fail(old, new):
    text = (ROOT / "rtl" / "trim_search.sv").read_text()
    assert old in text
    with pytest.raises(ValueError, match="no decimal localparam"):
        production.rtl_constants(text.replace(old, new))


@pytest.mark.parametrize("offset_uv, expected", [(4500, 20), (-4500, 11), (0, 16), (-400, 15),
                                                 (20000, 31), (-20000, 0)])
def test_quiet_channel_trims_to_its_noiseless_code(offset_uv, expected):
    device = production.ModelDevice(linear_channel(offset_uv), 1)
    assert production.run_search(device, 1, 8) == (production.DONE_CYCLES, "")
    assert device.read("trim") == expected


def test_final_preset_releases_the_comparator():
    # the last trial fires, and a hysteresis wider than a code step would hold hit at code 1
    device = production.ModelDevice(linear_channel(5200, hysteresis=4e-3), 1)
    assert production.run_search(device, 1, 8) == (production.DONE_CYCLES, "")
    assert device.read("trim") == 21
    assert device.read("hit") == 0


def run_directed(step_hits):
    """Trim after a search whose hit input is 1 exactly at the given clock edges."""
    logic = production.SearchLogic()
    for edge in range(1, production.DONE_CYCLES + 1):
        logic.edge(int(edge <= production.START_CLOCKS), int(edge in step_hits), 1)
    assert logic.done == 1
    return logic.trim


def test_majority_of_five_keeps_the_bit():
    # the first step's counted samples are the hit inputs at edges 7 to 14
    assert run_directed({7, 8, 9, 10, 11}) == 16
    assert run_directed({10, 11, 12, 13, 14}) == 16
    assert run_directed({7, 8, 9, 10}) == 0
    assert run_directed({5, 6, 7, 8, 9, 10}) == 0
    assert run_directed({6, 7, 8, 9, 10, 15}) == 0
    assert run_directed({11, 12, 13, 14, 15, 16}) == 0
    assert run_directed(set(range(1, 74))) == 31
    assert run_directed(set()) == 0


TESTBENCH = """\
`timescale 1ns / 1ps
module cosim_tb;
    logic clk = 1'b0, rst_n = 1'bx, start = 1'b0, hit = 1'b0;
    logic [4:0] thr_code = 5'd1;
    logic [4:0] thr, trim;
    logic rst_en, done;
    integer source, sink, cases, offset, code, level, threshold, finished, k;
    integer noise [0:127];

    trim_search dut (.clk, .rst_n, .start, .hit, .thr_code, .thr, .trim, .rst_en, .done);
    always #50 clk = ~clk;

    always @(posedge clk) begin
        #1;
        level = noise[k];
        k = k + 1;
        threshold = -offset + thr * 3000 + (trim - 16) * 1000;
        if (hit) hit = level > threshold - 1000;
        else hit = level >= threshold;
    end

    initial begin
        source = $fopen("cases.txt", "r");
        sink = $fopen("results.txt", "w");
        void'($fscanf(source, "%d", cases));
        for (int c = 0; c < cases; c++) begin
            void'($fscanf(source, "%d %d", offset, code));
            for (int i = 0; i < 128; i++) void'($fscanf(source, "%d", noise[i]));
            @(negedge clk);
            k = 0; hit = 0; start = 0; thr_code = code[4:0]; rst_n = 0;
            repeat (2) @(posedge clk);
            @(negedge clk) rst_n = 1;
            repeat (3) @(posedge clk);
            @(negedge clk) start = 1;
            finished = 0;
            for (int cycle = 1; cycle <= LIMIT && !finished; cycle++) begin
                @(posedge clk); #2;
                if (cycle == 4) start = 0;
                if (done) begin
                    $fdisplay(sink, "%0d %0d", cycle, trim);
                    finished = 1;
                end
            end
            if (!finished) $fdisplay(sink, "none %0d", trim);
        end
        $fclose(sink);
        $finish;
    end
endmodule
"""


class Sequence:
    def __init__(self, values):
        self.values = list(values)

    def standard_normal(self):
        return self.values.pop(0)


def test_model_device_follows_the_rtl(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is needed for this test"
    rng = np.random.default_rng(11)
    cases = []
    for index in range(48):
        sigma = [0, 300, 1000, 3000][index % 4]
        cases.append((int(rng.integers(-18000, 18000)), int(rng.integers(1, 32)),
                      np.round(rng.normal(0.0, sigma, 128)).astype(int)))
    lines = [str(len(cases))]
    for offset, code, noise in cases:
        lines += [f"{offset} {code}", " ".join(str(value) for value in noise)]
    (tmp_path / "cases.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "cosim_tb.sv").write_text(TESTBENCH.replace("LIMIT", str(production.DONE_CYCLES + 8)))
    subprocess.run(["iverilog", "-g2012", "-o", "cosim.vvp", "cosim_tb.sv",
                    str(ROOT / "rtl" / "trim_search.sv")], cwd=tmp_path, check=True)
    subprocess.run(["vvp", "-n", "cosim.vvp"], cwd=tmp_path, check=True, capture_output=True)
    rtl = (tmp_path / "results.txt").read_text().split("\n")[:-1]
    assert len(rtl) == len(cases)

    emulated = []
    for offset, code, noise in cases:
        channel = production.ModelChannel(linear_channel(offset).thresholds * 1e6, 1.0, 1000.0, 1.0)
        device = production.ModelDevice(channel, 0)
        device.rng = Sequence(float(value) for value in noise)
        cycles, _ = production.run_search(device, code, 8)
        emulated.append(f"{cycles if cycles is not None else 'none'} {device.read('trim')}")
    assert emulated == rtl
    trims = {int(line.split()[1]) for line in rtl}
    assert {0, 31} <= trims and len(trims) > 8


# s-curve
def expected_hits(threshold, width, injections=100):
    return np.round(injections * stats.norm.cdf((CHARGES - threshold) / width))


@pytest.mark.parametrize("threshold, width", [(1.3, 0.2), (0.7, 0.2), (1.05, 0.1), (0.95, 0.4)])
def test_fifty_percent_point_of_a_known_curve(threshold, width):
    found, fitted = production.fifty_percent_point(CHARGES, expected_hits(threshold, width), 100)
    assert found == pytest.approx(threshold, abs=0.01)
    assert fitted == pytest.approx(width, rel=0.1)


@pytest.mark.parametrize("threshold", [1.3, 0.7])
def test_fifty_percent_point_of_a_noisy_comparator(threshold):
    hits = production.s_curve(Comparator(threshold, 0.22, 3), CHARGES, 100)
    found, width = production.fifty_percent_point(CHARGES, hits, 100)
    assert found == pytest.approx(threshold, abs=0.06)
    assert width == pytest.approx(0.22, rel=0.3)


def test_quiet_and_firing_channels_are_beyond_the_charges():
    with pytest.raises(production.SCurveError, match="above the highest"):
        production.fifty_percent_point(CHARGES, np.zeros(CHARGES.size), 100)
    with pytest.raises(production.SCurveError, match="below the lowest"):
        production.fifty_percent_point(CHARGES, np.full(CHARGES.size, 100), 100)


@pytest.mark.parametrize("charges, hits", [
    (CHARGES, np.append(expected_hits(1.0, 0.2)[:-1], 101)),
    (CHARGES, expected_hits(1.0, 0.2)[:-1]),
    (CHARGES[::-1], expected_hits(1.0, 0.2)),
    (CHARGES, np.where(CHARGES == 1.5, np.nan, expected_hits(1.0, 0.2))),
    (CHARGES, expected_hits(1.0, 0.2) + 0.5),
    (CHARGES[:2], [0, 100]),
])
def test_garbled_s_curve_fails(charges, hits):
    with pytest.raises(production.SCurveError):
        production.fifty_percent_point(charges, hits, 100)


# pass limit
def test_point_sigma_known_answer():
    # w(0) = 2 / pi, w(1) = phi(1)^2 / (Phi(1) (1 - Phi(1))) = 0.43863
    assert production.point_sigma(0.2, [0.8, 1.0, 1.2], 100, 1.0) == pytest.approx(
        0.2 / math.sqrt(100 * (2 / math.pi + 2 * 0.43863)), rel=1e-4)
    assert production.point_sigma(0.2, [0.8, 1.0, 1.2], 400, 1.0) == pytest.approx(0.016255 / 2, rel=1e-3)


def test_point_sigma_matches_the_spread_of_fits():
    rng = np.random.default_rng(21)
    probability = stats.norm.cdf((CHARGES - 1.1) / 0.22)
    fits = [production.fifty_percent_point(CHARGES, rng.binomial(100, probability), 100)[0]
            for _ in range(150)]
    assert np.std(fits, ddof=1) == pytest.approx(production.point_sigma(0.22, CHARGES, 100, 1.1), rel=0.2)


@pytest.mark.parametrize("charges, worst_side", [(np.arange(0.5, 1.01, 0.1), 1.5),
                                                 (np.arange(1.0, 1.51, 0.1), 0.5)])
def test_worst_point_sigma_is_at_the_far_edge(charges, worst_side):
    worst = production.worst_point_sigma(0.2, charges, 100, 1.0)
    assert worst == pytest.approx(production.point_sigma(0.2, charges, 100, worst_side))
    assert worst > 1.5 * production.point_sigma(0.2, charges, 100, 2.0 - worst_side)


def test_guard_band_known_answer():
    assert production.guard_band(0.03, 0.04, 1.0, 3.0) == pytest.approx((0.15, 0.05))
    assert production.guard_band(0.03, 0.02, 2.0, 2.0) == pytest.approx((0.1, 0.05))
    assert production.guard_band(0.0, 0.0, 1.0, 3.0) == (0.0, 0.0)


def test_yield_loss_known_answers():
    assert production.yield_loss([0.0], 0.1, 0.5, 0.3) == pytest.approx(2 * stats.norm.cdf(-3.0))
    assert production.yield_loss([0.45, 0.0], 0.0, 0.5, 0.42) == 0.5
    assert production.yield_loss([0.0, -0.45], 0.0, 0.5, 0.42) == 0.5
    assert production.yield_loss([0.0, 0.6, -0.6], 0.0, 0.5, 0.42) == 0.0
    assert production.yield_loss([0.42], 1e-9, 0.5, 0.42) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        production.yield_loss([0.6, -0.7], 0.02, 0.5, 0.42)
    with pytest.raises(ValueError):
        production.yield_loss([], 0.02, 0.5, 0.42)


@pytest.mark.parametrize("limit", [0.0, -0.1, math.nan])
def test_yield_loss_needs_a_positive_limit(limit):
    with pytest.raises(ValueError, match="pass limit"):
        production.yield_loss([0.0, 0.1], 0.02, 0.5, limit)


# chips on the model
def test_tt_chip_figures_and_guard_band(parameters, tt_channels):
    devices = [production.ModelDevice(channel, [5, index]) for index, channel in enumerate(tt_channels)]
    deviations = production.model_deviations(parameters, 1, 400)
    chip = production.trim_chip(devices, production.Settings(), deviations)
    assert all(result.cycles == 73 for result in chip.channels)

    # these channels have no calibration error, so at most the expected loss's spread fails
    failed = sum(not result.passed for result in chip.channels)
    assert failed <= stats.binom.isf(1e-3, len(devices), chip.expected_loss)

    # the chip's mean against the model's trimmed population, within the spread of its channels
    channel = Channel(parameters)
    population = Population(channel, 1000, 1)
    trimmed = population.threshold(1, population.search(channel.noise_rms())) / channel.sensitivity()
    spread = math.hypot(np.std(trimmed), chip.point_sigma) / math.sqrt(len(devices))
    assert abs(chip.centre - np.mean(trimmed)) <= stats.norm.isf(5e-4) * spread

    # the S-curve's width is the chain's noise referred to the input
    assert chip.width == pytest.approx(channel.noise_rms() / channel.sensitivity(), rel=0.15)
    median = np.median([result.threshold for result in chip.channels])
    assert chip.calibration_sigma == pytest.approx(0.02 * median)
    measurement = math.hypot(chip.point_sigma, 0.02 * median)
    assert chip.measurement_sigma == pytest.approx(measurement)
    assert chip.guard_band == pytest.approx(3.0 * measurement)
    assert chip.limit == pytest.approx(0.5 - chip.guard_band)
    assert 0.35 < chip.limit < 0.46
    assert 0.0 < chip.expected_loss < 0.02


def test_pass_fraction_follows_the_expected_yield(parameters):
    # a calibration error of 15 % per channel, drawn into the devices, dominates the guard band
    count, calibration = 128, 0.15
    channels = production.model_channels(parameters, count, 7)
    scales = 1.0 + calibration * np.random.default_rng(8).standard_normal(count)
    devices = [production.ModelDevice(channel, [7, index], injection_scale=scale)
               for index, (channel, scale) in enumerate(zip(channels, scales))]
    deviations = production.model_deviations(parameters, 1, 1000)
    settings = production.Settings(calibration=calibration, guard_sigmas=2.0)
    chip = production.trim_chip(devices, settings, deviations)
    assert chip.measurement_sigma == pytest.approx(0.15, rel=0.1)
    assert chip.limit == pytest.approx(0.5 - 2.0 * chip.measurement_sigma)
    expected = 1.0 - chip.expected_loss
    assert 0.6 < expected < 0.85

    # the model has one channel in a thousand beyond the window, which the bound absorbs
    low, high = stats.binom.interval(0.999, count, expected)
    passed = sum(result.passed for result in chip.channels)
    assert low <= passed <= high

    # half or twice the measurement sigma would put the expected count outside the bound
    for factor in (0.5, 2.0):
        wrong = 1.0 - production.yield_loss(deviations, factor * chip.measurement_sigma, 0.5, chip.limit)
        assert not low <= count * wrong <= high


def test_failing_channels_fail_with_their_reasons(tt_channels):
    devices = [
        production.ModelDevice(tt_channels[0], 1, offset_fc=8.0),
        production.ModelDevice(tt_channels[1], 2, offset_fc=-8.0),
        NoDone(tt_channels[2], 3),
        production.ModelDevice(tt_channels[3], 4, code_error_fc=0.8),
        production.ModelDevice(tt_channels[4], 5, code_error_fc=-0.75),
        DoneStuck(tt_channels[5], 6),
        production.ModelDevice(tt_channels[6], 7),
        production.ModelDevice(tt_channels[7], 8),
    ]
    chip = production.trim_chip(devices, production.Settings())
    results = chip.channels
    assert (results[0].trim, results[0].reason) == (0, "trim at rail 0")
    assert (results[1].trim, results[1].reason) == (31, "trim at rail 31")
    assert results[2].cycles is None and results[2].reason == "no done after 81 cycles"
    assert results[3].deviation > 0.5 and "from the chip mean" in results[3].reason
    assert results[4].deviation < -0.5 and "from the chip mean" in results[4].reason
    assert results[5].reason == "done high before start"
    assert [result.passed for result in results] == [False] * 6 + [True] * 2
    assert chip.centre == pytest.approx(np.mean([results[6].threshold, results[7].threshold]))


def test_done_margin_sets_the_time_out(tt_channels):
    device = NoDone(tt_channels[0], 1)
    assert production.run_search(device, 1, 0) == (None, "no done after 73 cycles")
    assert production.run_search(device, 1, 3) == (None, "no done after 76 cycles")


def test_model_device_refuses_wrong_pins_and_charges(tt_channels):
    device = production.ModelDevice(tt_channels[0], 1)
    with pytest.raises(KeyError):
        device.set("trim", 3)
    with pytest.raises(KeyError):
        device.read("thr_code")
    with pytest.raises(ValueError):
        device.set("thr_code", 32)
    with pytest.raises(ValueError):
        device.set("start", 2)
    with pytest.raises(ValueError):
        device.inject(-1.0)
    with pytest.raises(ValueError):
        device.inject(math.nan)


# settings and command line
@pytest.mark.parametrize("change", [{"code": 0}, {"code": 32}, {"code": 1.5}, {"code": True},
                                    {"injections": 0}, {"injections": "100"}, {"charge_step": math.nan},
                                    {"charge_step": 0.0}, {"charge_span": 0.1}, {"calibration": -0.1},
                                    {"guard_sigmas": math.inf}, {"done_margin": -1}])
def test_garbled_settings_fail(change):
    with pytest.raises(production.SettingsError):
        production.Settings(**change)


@pytest.mark.parametrize("change, refused", [
    ({"code": 8}, False), ({"code": 9}, True), ({"code": 31}, True),
    ({"code": 9, "calibration": 0.01}, False), ({"code": 31, "calibration": 0.0}, False),
    ({"code": 4, "guard_sigmas": 6.0}, False), ({"code": 5, "guard_sigmas": 5.0}, True),
    ({"code": 1, "calibration": 0.25, "guard_sigmas": 2.0}, True),
])
def test_code_without_a_pass_limit_is_refused(change, refused):
    # the calibration error's guard band alone, k c code 1 fC, against the 0.5 fC window
    if refused:
        with pytest.raises(production.SettingsError, match="no pass limit"):
            production.Settings(**change)
    else:
        production.Settings(**change)


def test_measured_guard_band_without_a_pass_limit_is_refused(tt_channels):
    # the calibration error alone needs 0.4 fC, and ten injections widen it beyond 0.5 fC
    settings = production.Settings(injections=10, calibration=0.04, guard_sigmas=10.0)
    devices = [production.ModelDevice(channel, [9, index]) for index, channel in enumerate(tt_channels[:3])]
    with pytest.raises(production.SettingsError, match="measured guard band of 0.[5-9]"):
        production.trim_chip(devices, settings, np.zeros(10))


def test_charges_centre_on_the_code():
    assert production.Settings().charges() == pytest.approx(CHARGES)
    assert production.Settings(code=4, charge_step=0.5).charges() == pytest.approx([3.0, 3.5, 4.0, 4.5, 5.0])


def test_command_line_runs_a_chip(tmp_path, capsys):
    output = tmp_path / "chip.json"
    assert production.main(["--parameters", str(TT), "--channels", "3", "--model-count", "200",
                            "--json", str(output)]) == 0
    text = capsys.readouterr().out
    assert "done_cycles = 73" in text and "pass_limit_fc = 0.4" in text
    document = json.loads(output.read_text())
    assert [channel["cycles"] for channel in document["channels"]] == [73, 73, 73]
    assert document["settings"]["code"] == 1


def test_missing_or_garbled_parameters_fail(tmp_path, parameters, capsys):
    assert production.main(["--parameters", str(tmp_path / "absent.json")]) == 2
    broken = tmp_path / "broken.json"
    broken.write_text("{\"parameters\": ")
    assert production.main(["--parameters", str(broken)]) == 2
    short = dict(parameters)
    del short["lsb_trim"]
    broken.write_text(json.dumps({"parameters": short}))
    assert production.main(["--parameters", str(broken)]) == 2
    broken.write_text(json.dumps({"parameters": dict(parameters, lsb_threshold="abc")}))
    assert production.main(["--parameters", str(broken)]) == 2
    broken.write_text(json.dumps({"corner": "tt_1p20V_27C"}))
    assert production.main(["--parameters", str(broken)]) == 2
    assert production.main(["--parameters", str(TT), "--injections", "5"]) == 2
    assert production.main(["--parameters", str(TT), "--channels", "0"]) == 2
    assert "production.trim:" in capsys.readouterr().err


@pytest.mark.parametrize("argv, message", [
    (["--code", "31"], "at code 31 the calibration error alone needs a guard band of 1.860 fC"),
    (["--code", "9"], "at code 9 the calibration error alone needs a guard band of 0.540 fC"),
    (["--seed", "-1"], "setting seed is -1, below 0"),
    (["--injections", "10", "--guard-sigmas", "10", "--calibration", "0.04"], "measured guard band"),
])
def test_command_line_refuses_bad_settings(argv, message, capsys):
    assert production.main(["--parameters", str(TT), "--channels", "2", "--model-count", "100"] + argv) == 2
    output = capsys.readouterr()
    assert message in output.err and output.out == ""


def test_command_line_narrow_pass_limit_runs(capsys):
    # at code 8 the 2 % calibration error leaves about 0.015 fC, and most good channels fail
    status = production.main(["--parameters", str(TT), "--channels", "2", "--model-count", "200",
                              "--code", "8"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert status in (0, 1)
    assert 0.0 < float(figures["pass_limit_fc"]) < 0.05
    assert 85.0 < float(figures["expected_loss_pct"]) < 100.0


@pytest.mark.parametrize("argv", [[], ["--parameters", str(TT), "--injections", "many"],
                                  ["--parameters", str(TT), "--calibration", "2%"]])
def test_missing_or_garbled_arguments_fail(argv):
    with pytest.raises(SystemExit) as stop:
        production.main(argv)
    assert stop.value.code == 2
