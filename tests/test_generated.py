from pathlib import Path

from scripts import gen_idac5


def test_idac5_netlist_matches_its_generator():
    committed = Path(__file__).resolve().parent.parent / "spice" / "idac5.sp"
    assert committed.read_text() == gen_idac5.netlist()


def test_junction_geometry_of_two_fingers():
    source_area, drain_area, source_perimeter, drain_perimeter = gen_idac5.geometry(10.0, 2)
    assert source_area == 10.0 / 2 * 2 * 0.34
    assert drain_area == 10.0 / 2 * 0.38
    assert drain_perimeter == (5.0 + 0.38) * 2
    assert source_perimeter > drain_perimeter
