import numpy as np
import pytest

from scripts import trim_budget


def staircase(levels, start=1e-6, hold=150e-9):
    # uneven steps: 1 ns while a code settles, 10 ns after
    pieces = [np.arange(0.0, start, 10e-9)]
    for index in range(len(levels)):
        begin = start + index * hold
        pieces.append(np.concatenate([np.arange(begin, begin + 50e-9, 1e-9),
                                      np.arange(begin + 50e-9, begin + hold, 10e-9)]))
    time = np.concatenate(pieces + [[start + len(levels) * hold]])
    signal = np.full_like(time, 0.7)
    for index, level in enumerate(levels):
        begin = start + index * hold
        inside = (time >= begin) & (time < begin + hold)
        # a settling tail that the window must leave out
        signal[inside] = level + 5e-3 * np.exp(-(time[inside] - begin) / 10e-9)
    signal[-1] = levels[-1]
    return time, signal


def test_window_levels_read_each_code_after_it_settles():
    levels = [0.47, 0.46, 0.452, 0.445]
    time, signal = staircase(levels)
    starts = 1e-6 + 150e-9 * np.arange(4)
    found = trim_budget.window_levels(time, signal, starts, 150e-9, 50e-9)
    assert found == pytest.approx(levels, abs=1e-6)
    assert trim_budget.window_levels(time, signal, starts[::-1], 150e-9, 50e-9) == pytest.approx(levels[::-1], abs=1e-6)


def test_window_levels_beyond_the_waves_fail():
    time, signal = staircase([0.47, 0.46])
    with pytest.raises(ValueError):
        trim_budget.window_levels(time, signal, [1e-6, 1.15e-6, 1.3e-6], 150e-9, 50e-9)


def test_static_trips_in_fc_and_sign():
    trips = trim_budget.static_trips([0.447, 0.453], 0.450, 0.0, 3.0)
    assert trips == pytest.approx([1.0, -1.0])
    shifted = trim_budget.static_trips([0.447, 0.453], 0.450, -1.5e-3, 1.5)
    assert shifted == pytest.approx([3.0, -1.0])


@pytest.mark.parametrize("trips, best", [([1.2, 0.5, -0.3, -0.9], 2), ([-0.9, -0.3, 0.5, 1.2], 1),
                                         ([0.4, -0.1, -0.6], 1), ([-0.6, -0.1, 0.4], 1),
                                         ([0.2, -0.2], 0), ([-0.2, 0.2], 0)])
def test_best_code_is_the_trip_closest_to_the_baseline(trips, best):
    assert trim_budget.best_code(trips) == best


def test_best_code_of_garbled_trips_fails():
    with pytest.raises(ValueError):
        trim_budget.best_code([])
    with pytest.raises(ValueError):
        trim_budget.best_code([0.1, np.nan])


def test_reference_code_rests_below_the_baseline():
    vthr = np.array([0.47, 0.46, 0.4495, 0.447, 0.44])
    assert trim_budget.reference_code(vthr, 0.45) == 3
    assert trim_budget.reference_code(vthr[::-1], 0.45) == 1
    with pytest.raises(ValueError):
        trim_budget.reference_code(vthr, 0.43)


def test_missing_inputs_fail(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert trim_budget.main([]) != 0
    assert trim_budget.main(["--folder", str(tmp_path), "--header", str(tmp_path / "absent.spice"),
                             "--netlist", str(tmp_path / "absent.spice"), "--vdd", "1.2"]) != 0
    assert "missing" in capsys.readouterr().err
