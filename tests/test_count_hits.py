import numpy as np
import pytest

from benches import count_hits

VDD = 1.2


def pulse_train(edges, width=100e-9, stop=15e-6, step=1e-9):
    time = np.arange(0.0, stop, step)
    signal = np.zeros_like(time)
    for edge in edges:
        signal[(time >= edge) & (time < edge + width)] = VDD
    return time, signal


def write_data(path, time, hit, done):
    np.savetxt(path, np.column_stack([time, hit, time, done]))


def run(tmp_path, hit_edges, done_edge=7e-6):
    time, hit = pulse_train(hit_edges)
    _, done = pulse_train([done_edge], width=1.0)
    path = tmp_path / "hits.txt"
    write_data(path, time, hit, done)
    return count_hits.main(["--data", str(path), "--vdd", str(VDD),
                            "--first", "9e-6", "--spacing", "1e-6", "--pulses", "5"])


def test_rising_edge_time_on_a_ramp():
    time = np.linspace(0.0, 1e-6, 1001)
    ramp = VDD * time / 1e-6
    edges = count_hits.rising_edges(time, ramp, 0.3 * VDD, 0.7 * VDD)
    assert edges == pytest.approx([0.7e-6], abs=1e-12)


def test_falling_edge_is_not_a_hit():
    time = np.linspace(0.0, 1e-6, 1001)
    fall = VDD * (1 - time / 1e-6)
    assert len(count_hits.rising_edges(time, fall, 0.3 * VDD, 0.7 * VDD)) == 0


def test_ringing_between_levels_counts_once():
    time = np.linspace(0.0, 1e-6, 11)
    signal = np.array([0, 1.0, 0.5, 1.0, 0.5, 1.0, 0, 0, 1.0, 1.0, 0]) * VDD
    assert len(count_hits.rising_edges(time, signal, 0.3 * VDD, 0.7 * VDD)) == 2


def test_one_hit_per_window(tmp_path, capsys):
    assert run(tmp_path, [9.2e-6, 10.2e-6, 11.2e-6, 12.2e-6, 13.2e-6]) == 0
    assert "count_errors = 0" in capsys.readouterr().out


def test_missing_and_double_hits(tmp_path, capsys):
    assert run(tmp_path, [9.2e-6, 11.2e-6, 11.6e-6, 12.2e-6, 13.2e-6]) == 0
    out = capsys.readouterr().out
    assert "count_errors = 2" in out
    assert "hits_window3 = 2" in out


def test_hit_after_search_counts_but_not_during(tmp_path, capsys):
    edges = [3e-6, 8e-6, 9.2e-6, 10.2e-6, 11.2e-6, 12.2e-6, 13.2e-6]
    assert run(tmp_path, edges) == 0
    out = capsys.readouterr().out
    assert "early_hits = 1" in out
    assert "count_errors = 1" in out


def test_search_never_done_fails(tmp_path):
    time, hit = pulse_train([9.2e-6])
    path = tmp_path / "hits.txt"
    write_data(path, time, hit, np.zeros_like(time))
    assert count_hits.main(["--data", str(path), "--vdd", "1.2", "--first", "9e-6",
                            "--spacing", "1e-6", "--pulses", "5"]) != 0


def test_missing_file_fails(tmp_path):
    assert count_hits.main(["--data", str(tmp_path / "none.txt"), "--vdd", "1.2",
                            "--first", "9e-6", "--spacing", "1e-6", "--pulses", "5"]) != 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "hits.txt"
    path.write_text("0 0 0\n1e-9 nonsense 1e-9 0\n")
    assert count_hits.main(["--data", str(path), "--vdd", "1.2", "--first", "9e-6",
                            "--spacing", "1e-6", "--pulses", "5"]) != 0
