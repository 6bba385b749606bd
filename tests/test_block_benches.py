"""The block benches' measurements, run in ngspice on stand-ins with known answers."""

import os
import re
import subprocess

import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches", "blocks")


def run_deck(tmp_path, bench, dut, vdd=1.2):
    """The bench with its device under test swapped for `dut`; the figures it prints."""
    text = open(os.path.join(BENCHES, bench)).read()
    lines = text.splitlines()
    found = [i for i, line in enumerate(lines) if line.startswith("xdut ")]
    assert len(found) == 1
    lines[found[0]] = dut
    lines.insert(1, f".param vdd={vdd}")
    deck = tmp_path / bench
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    log = result.stdout + result.stderr
    if re.search(r"failed|error", log, re.I):
        return {}, log
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M):
        figures[name] = float(value)
    return figures, log


# the shaper side crosses 0.58 V at 1.5 us going down and at 3.5 us going up, at 15 mV/us,
# with inp at 0.58 V: an edge t after a crossing reads dv = -/+ 15 mV/us * t
def comparator(edges):
    points = ["0 0"]
    level = 0
    for time in edges:
        points += [f"{time - 0.5e-9:.4e} {level}", f"{time + 0.5e-9:.4e} {1.2 - level}"]
        level = 1.2 - level
    return "vout out 0 pwl(" + " ".join(points) + ")\nrib ib 0 1k\n"


def test_offset_and_hysteresis_of_a_known_comparator(tmp_path):
    # fires 100 ns after the downward crossing (-1.5 mV), clears 60 ns after the upward one
    # (+0.9 mV): offset -0.3 mV, hysteresis 2.4 mV
    figures, log = run_deck(tmp_path, "disc_offset.sp", comparator([1.6e-6, 3.56e-6]))
    assert figures["edges"] == 2, log
    assert figures["offset_mv"] == pytest.approx(-0.3, abs=0.03)
    assert figures["hysteresis_mv"] == pytest.approx(2.4, abs=0.05)


def test_offset_sign_follows_the_comparator(tmp_path):
    # fires 60 ns early (+0.9 mV) and clears 100 ns late (+1.5 mV): offset +1.2 mV
    figures, log = run_deck(tmp_path, "disc_offset.sp", comparator([1.44e-6, 3.6e-6]))
    assert figures["offset_mv"] == pytest.approx(1.2, abs=0.03), log
    assert figures["hysteresis_mv"] == pytest.approx(0.6, abs=0.05)


def test_every_extra_edge_is_counted(tmp_path):
    figures, log = run_deck(tmp_path, "disc_offset.sp",
                            comparator([1.6e-6, 1.62e-6, 1.64e-6, 3.56e-6]))
    assert figures["edges"] == 4, log


def test_offset_bench_fails_without_a_decision(tmp_path):
    figures, log = run_deck(tmp_path, "disc_offset.sp", "vout out 0 0\nrib ib 0 1k")
    assert figures == {}
    assert "meas tran t_fire" in log and "failed" in log


DEAD_LSB = 'Can\'t evaluate "(current[1,31] - current[0,30])/lsb - 1"'


def test_dnl_bench_fails_without_a_current(tmp_path):
    # every code reads the same current, so the lsb is zero and the dnl cannot be divided by it
    figures, log = run_deck(tmp_path, "dac_dnl.sp", "rout sink 0 1g\nriref iref 0 1k")
    assert figures == {}
    assert len(re.findall(r"^icode\s*=", log, re.M)) == 32, log
    assert DEAD_LSB in log and "argument out of range for divide" in log
    assert not re.search(r"^worst_dnl_lsb\s*=", log, re.M)


@pytest.mark.parametrize("dut", ["xdut vdd 0 sink sref iref b0 b1 b2 b3 b4 nosuchcell",
                                 ".include missing_idac5.sp\nrout sink 0 1g"])
def test_broken_dnl_deck_fails_before_the_sweep(tmp_path, dut):
    figures, log = run_deck(tmp_path, "dac_dnl.sp", dut)
    assert figures == {}
    assert DEAD_LSB not in log and not re.search(r"^icode\s*=", log, re.M), log


# a sink of 80 nA per code, with code 16's step made 1.3 lsb by an extra 24 nA from
# code 16 up, and the idle units on ret
def dac(extra_at=16, extra=24e-9, lsb=80e-9):
    code = "(v(b0)>0.6) + 2*(v(b1)>0.6) + 4*(v(b2)>0.6) + 8*(v(b3)>0.6) + 16*(v(b4)>0.6)"
    return (f"bout sink 0 i = {lsb}*({code}) + {extra}*(({code}) > {extra_at - 0.5})\n"
            f"bret sref 0 i = {lsb}*(31 - ({code}))\nriref iref 0 1k\n")


def test_dnl_of_a_known_dac(tmp_path):
    figures, log = run_deck(tmp_path, "dac_dnl.sp", dac())
    # the mean lsb is (31*80 + 24)/31 nA = 80.774 nA; code 16's step is 104/80.774 - 1
    assert figures["lsb_na"] == pytest.approx(80.774, rel=1e-3), log
    assert figures["worst_dnl_lsb"] == pytest.approx(104 / 80.774 - 1, abs=2e-3)
    assert figures["zero_na"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("extra_at", [3, 28])
def test_dnl_finds_the_step_wherever_it_is(tmp_path, extra_at):
    # a short step (-24 nA) near either end reads as the same worst DNL
    figures, log = run_deck(tmp_path, "dac_dnl.sp", dac(extra_at=extra_at, extra=-24e-9))
    lsb = (31 * 80 - 24) / 31
    assert figures["worst_dnl_lsb"] == pytest.approx(1 - 56 / lsb, abs=2e-3), log
    assert figures["worst_inl_lsb"] > 0.1


def test_dnl_of_a_linear_dac_is_zero(tmp_path):
    figures, log = run_deck(tmp_path, "dac_dnl.sp", dac(extra=0.0))
    assert figures["worst_dnl_lsb"] == pytest.approx(0.0, abs=1e-3), log
    assert figures["worst_inl_lsb"] == pytest.approx(0.0, abs=1e-3)
