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
    with pytest.raises(ValueError):
        trim_bench.read_waves(tmp_path / "absent.txt")
    time = np.arange(20) * 1e-9
    np.savetxt(path, np.column_stack([time, time, time, time]))
    with pytest.raises(ValueError):
        trim_bench.read_waves(path, 3)
    np.savetxt(path, np.column_stack([time[::-1], time, time, time]))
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


def quiet_waves(level=BASELINE, hit_at=None, reset_at=None, stop=8e-6):
    # uneven steps, as ngspice writes them: fine before 7.4 us, coarse after
    time = np.concatenate([np.arange(0.0, 7.4e-6, 1e-9), np.arange(7.4e-6, stop, 20e-9)])
    shout = np.full_like(time, level)
    shout[time >= 7.4e-6] += 2e-3
    hit = np.zeros_like(time)
    reset = np.zeros_like(time)
    if hit_at is not None:
        hit[(time >= hit_at) & (time < hit_at + 60e-9)] = VDD
    if reset_at is not None:
        reset[(time >= reset_at) & (time < reset_at + 250e-9)] = VDD
    return time, shout, hit, reset


def test_baseline_is_the_time_average_of_the_window():
    time, shout, hit, reset = quiet_waves()
    baseline = trim_bench.quiet_baseline(time, shout, hit, reset, 6.4e-6, 7.2e-6, 7.6e-6, VDD)
    assert baseline == pytest.approx(BASELINE + 1e-3, abs=2e-5)
    assert np.mean(shout[(time >= 7.2e-6) & (time <= 7.6e-6)]) < BASELINE + 0.2e-3


@pytest.mark.parametrize("hit_at, reset_at", [(7.3e-6, None), (6.5e-6, None), (None, 7.1e-6),
                                              (None, 6.9e-6), (7.0e-6, 7.2e-6)])
def test_hit_or_reset_after_done_fails_the_baseline(hit_at, reset_at):
    time, shout, hit, reset = quiet_waves(hit_at=hit_at, reset_at=reset_at)
    with pytest.raises(ValueError):
        trim_bench.quiet_baseline(time, shout, hit, reset, 6.4e-6, 7.2e-6, 7.6e-6, VDD)


def test_hit_before_done_leaves_the_baseline():
    time, shout, hit, reset = quiet_waves(hit_at=6.0e-6)
    baseline = trim_bench.quiet_baseline(time, shout, hit, reset, 6.4e-6, 7.2e-6, 7.6e-6, VDD)
    assert baseline == pytest.approx(BASELINE + 1e-3, abs=2e-5)


def test_waves_short_of_the_window_fail():
    time, shout, hit, reset = quiet_waves(stop=7.5e-6)
    with pytest.raises(ValueError):
        trim_bench.quiet_baseline(time, shout, hit, reset, 6.4e-6, 7.2e-6, 7.6e-6, VDD)


class FakeSearch(trim_bench.Sample):
    """A sample whose search deck is answered by made-up waves instead of ngspice."""

    def __init__(self, folder, waves, t_done=trim_bench.DONE_TIME):
        self.root = folder
        self.folder = folder
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.vdd = VDD
        self.seed = 1
        self.waves = waves
        self.t_done = t_done

    def logic_subcircuit(self):
        return ""

    def noise(self, gain):
        return "0"

    def run(self, name, text):
        time, shout, hit, reset = self.waves
        np.savetxt(self.folder / "search.txt", np.column_stack([time, shout, time, hit, time, reset]))
        return {"t_done": self.t_done, "trim_code": 17.0}


def search_waves(trip_mv=3.0, **disturbance):
    time, shout, hit, reset = quiet_waves(stop=trim_bench.SEARCH_RAMP_START + 2.4e-6, **disturbance)
    shout[:] = BASELINE
    start = trim_bench.SEARCH_RAMP_START
    ramping = time > start
    shout[ramping] -= 5e-3 * (time[ramping] - start) / 1e-6
    hit[ramping & (BASELINE - shout >= trip_mv * 1e-3)] = VDD
    return time, shout, hit, reset


def test_search_reads_the_trip_from_a_quiet_baseline(tmp_path):
    code, trimmed = FakeSearch(tmp_path, search_waves()).search({"sens_mv_per_fc": 3.0})
    assert code == 17
    assert trimmed == pytest.approx(1.0, abs=0.04)


def test_search_with_a_reset_before_the_ramp_fails(tmp_path):
    done = trim_bench.DONE_TIME
    sample = FakeSearch(tmp_path, search_waves(hit_at=done + 0.1e-6, reset_at=done + 0.3e-6))
    with pytest.raises(ValueError, match="baseline window"):
        sample.search({"sens_mv_per_fc": 3.0})


@pytest.mark.parametrize("t_done", [trim_bench.DONE_TIME - 0.7e-6, trim_bench.DONE_TIME + 0.1e-6])
def test_search_with_a_wrong_number_of_clocks_fails(tmp_path, t_done):
    sample = FakeSearch(tmp_path, search_waves(), t_done=t_done)
    with pytest.raises(RuntimeError, match="done at"):
        sample.search({"sens_mv_per_fc": 3.0})


def test_nodeset_from_wrnodev(tmp_path):
    source = tmp_path / "nodes.txt"
    source.write_text("* Intermediate Transient Solution\n* Circuit: x\n"
                      ".ic v(xdut.csaout) = 0.792781\n.ic v(shout) = 0.45\n"
                      ".ic v(xdut.xthreshold.xthr.d3) = 0.2\n.ic v(thr3) = 1.2\n.ic v(trim0_src) = 0\n"
                      ".ic v(xdut.xthreshold.tap) = -1.5e-3\n")
    target = tmp_path / "nodes.nodeset"
    assert trim_bench.write_nodeset(source, target) == 6
    assert target.read_text().splitlines() == [
        ".nodeset v(xdut.csaout)=0.792781", ".nodeset v(shout)=0.45", ".nodeset v(xdut.xthreshold.xthr.d3)=0.2",
        ".nodeset v(thr3)=1.2", ".nodeset v(trim0_src)=0", ".nodeset v(xdut.xthreshold.tap)=-0.0015"]


@pytest.mark.parametrize("text", ["", "* only a title\n", ".ic v(shout) = oops\n", "garbage\n"])
def test_garbled_or_empty_node_voltages_fail(tmp_path, text):
    source = tmp_path / "nodes.txt"
    source.write_text(text)
    with pytest.raises(ValueError):
        trim_bench.write_nodeset(source, tmp_path / "out.nodeset")
    with pytest.raises(ValueError):
        trim_bench.write_nodeset(tmp_path / "absent.txt", tmp_path / "out.nodeset")


def test_operating_point_within_10_mv_of_the_transient_passes():
    figures = {"op_csaout": 0.7928, "tran_csaout": 0.7950, "op_shout": 0.4510, "tran_shout": 0.4419}
    trim_bench.check_operating_point("gain", figures, ["csaout", "shout"])


@pytest.mark.parametrize("node, offset", [("csaout", 0.0102), ("csaout", -0.0102), ("shout", 0.0102),
                                          ("shout", -0.0102), ("shout", float("nan"))])
def test_operating_point_off_the_transient_fails(node, offset):
    figures = {"op_csaout": 0.79, "tran_csaout": 0.79, "op_shout": 0.45, "tran_shout": 0.45}
    figures[f"op_{node}"] += offset
    with pytest.raises(RuntimeError, match=node):
        trim_bench.check_operating_point("gain", figures, ["csaout", "shout"])


def test_operating_point_not_printed_fails():
    with pytest.raises(RuntimeError, match="op_shout"):
        trim_bench.check_operating_point("gain", {"tran_shout": 0.45}, ["shout"])


def test_operating_point_lines_print_each_node():
    text = trim_bench.operating_point_lines([("csaout", "v(xdut.csaout)"), ("shout", "v(shout)")])
    assert text.splitlines() == ["op", "let op_csaout = v(xdut.csaout)", "print op_csaout",
                                 "let op_shout = v(shout)", "print op_shout"]


@pytest.mark.parametrize("line, factor, expected", [
    ("tran 5n 9.8e-06 0 10n", 2, "tran 2.5n 9.8e-06 0 5n"),
    ("tran 2n 0.6u", 4, "tran 0.5n 0.6u"),
])
def test_retry_shortens_the_step_and_the_largest_step(line, factor, expected):
    assert trim_bench.TRAN_LINE.sub(lambda match: trim_bench.shorter_steps(match, factor), line) == expected


def test_search_without_the_trip_gives_the_code_alone(tmp_path):
    sample = FakeSearch(tmp_path, search_waves())
    assert sample.search({"sens_mv_per_fc": 3.0}, trip=False) == (17, None)
