import os
import subprocess
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import centroid  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "centroid.py")

# 3 x 3 units at a 2 x 25 um pitch: bit 0 in the centre, bit 1 across it, dummies around
SYMMETRIC = ["DDD",
             "101",
             "DDD"]


def write_gds(path, rows, pitch=(2.0, 25.0), moves=None, prefix="unit", nested=False, activ=True):
    """A top cell 'dac' with one instance per character: '0','1',... are bits, 'D' dummies."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("dac")
    layer = layout.layer(1, 0) if activ else layout.layer(8, 0)
    cells = {}
    for row_index, row in enumerate(rows):
        for column, char in enumerate(row):
            if char == ".":
                continue
            group = "dummy" if char == "D" else f"b{char}" if char.isdigit() else char
            name = f"{prefix}_{group}"
            if name not in cells:
                cell = layout.create_cell(name)
                device = layout.create_cell(name + "_device")
                # an asymmetric gate contact outside the Activ box must not move the centre
                device.shapes(layer).insert(db.DBox(0, 0, 1.0, 20.0))
                device.shapes(layout.layer(8, 0)).insert(db.DBox(-3.0, 0, 1.0, 1.0))
                cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
                cells[name] = cell
            x = column * pitch[0]
            y = -row_index * pitch[1]
            if moves and (row_index, column) in moves:
                dx, dy = moves[(row_index, column)]
                x, y = x + dx, y + dy
            target = top
            if nested:
                target = layout.create_cell(f"wrap_{row_index}_{column}")
                top.insert(db.DCellInstArray(target.cell_index(), db.DTrans()))
            target.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(x, y)))
    layout.write(str(path))
    return path


def run(path, *arrays):
    args = [str(path), "--top", "dac"]
    for array in arrays or ("unit:b0=1,b1=2",):
        args += ["--array", array]
    return centroid.main(args)


def test_symmetric_array_passes(tmp_path):
    assert run(write_gds(tmp_path / "a.gds", SYMMETRIC)) == 0


def test_unit_moved_one_pitch_is_half_a_pitch_off(tmp_path, capsys):
    # bit 1's right unit moved onto the dummy above it: its centroid moves 0.5 pitch up
    path = write_gds(tmp_path / "a.gds", SYMMETRIC, moves={(1, 2): (0.0, 25.0)})
    assert run(path) == 1
    out = capsys.readouterr().out
    assert "FAIL dac unit_b1: 2 units, off centre by +0.000 x and +0.500 y pitches" in out
    assert "pass dac unit_b0" in out


@pytest.mark.parametrize("rows, expected", [(["DD1", "D0D", "DD1"], "+1.000"),
                                           (["1DD", "D0D", "1DD"], "-1.000")])
def test_sign_of_the_offset_follows_the_move(tmp_path, capsys, rows, expected):
    # both units of bit 1 in the right or the left column: one pitch off in x
    path = write_gds(tmp_path / "a.gds", rows)
    assert run(path) == 1
    out = capsys.readouterr().out
    assert f"off centre by {expected} x and +0.000 y" in out


@pytest.mark.parametrize("dx, result", [(0.1, 0), (0.5, 1), (-0.1, 0), (-0.5, 1)])
def test_tolerance_is_a_tenth_of_the_pitch(tmp_path, dx, result):
    # moving one of bit 1's two units by dx moves its centroid by dx/2 = 0.025 or 0.125 pitch
    path = write_gds(tmp_path / "a.gds", SYMMETRIC, moves={(1, 0): (dx, 0.0)})
    assert run(path) == result


def test_every_group_of_several_arrays_is_judged(tmp_path, capsys):
    # a cross-coupled pair passes, one with a side shifted fails, in both orders
    path = write_gds(tmp_path / "b.gds", ["DabD", "DbaD"], prefix="pair")
    assert run(path, "pair:a,b") == 0
    path = write_gds(tmp_path / "c.gds", ["DabbaD", "DbaabD"], prefix="pair")
    assert run(path, "pair:a,b") == 0
    path = write_gds(tmp_path / "d.gds", ["DaabbD", "DaabbD"], prefix="pair")
    assert run(path, "pair:a,b") == 1
    out = capsys.readouterr().out
    assert "FAIL dac pair_a: 4 units, off centre by -1.000 x" in out
    assert "FAIL dac pair_b: 4 units, off centre by +1.000 x" in out
    path = write_gds(tmp_path / "e.gds", ["DbbaaD", "DbbaaD"], prefix="pair")
    assert run(path, "pair:a,b") == 1
    out = capsys.readouterr().out
    assert "FAIL dac pair_a: 4 units, off centre by +1.000 x" in out


def test_count_missing_and_unexpected_groups_fail(tmp_path, capsys):
    path = write_gds(tmp_path / "a.gds", SYMMETRIC)
    assert run(path, "unit:b0=1,b1=4") == 1
    assert "2 units, expected 4" in capsys.readouterr().out
    assert run(path, "unit:b0=1,b1=2,b2=4") == 1
    assert "FAIL dac unit_b2: no units" in capsys.readouterr().out
    assert run(path, "unit:b0=1") == 1
    assert "FAIL dac unit_b1: group not expected" in capsys.readouterr().out


def test_units_nested_below_the_top_are_not_units(tmp_path):
    path = write_gds(tmp_path / "a.gds", SYMMETRIC, nested=True)
    assert run(path) == 2


def test_arrayed_instances_are_unrolled(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("dac")
    for name, x0 in (("unit_b1", 0.0), ("unit_b0", 2.0)):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 1, 20))
        if name == "unit_b1":
            # two units four um apart either side of bit 0
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, 0), db.DVector(4, 0),
                                         db.DVector(0, 0), 2, 1))
        else:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, 0)))
    path = tmp_path / "a.gds"
    layout.write(str(path))
    assert run(path) == 0
    boxes = centroid.unit_boxes(str(path), "dac", "unit")
    assert sorted(box.center().x for box in boxes["b1"]) == [0.5, 4.5]


def test_missing_garbled_and_wrong_inputs_fail(tmp_path):
    assert run(tmp_path / "none.gds") == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a layout" * 5)
    assert run(garbled) == 2
    path = write_gds(tmp_path / "a.gds", SYMMETRIC)
    assert centroid.main([str(path), "--top", "other", "--array", "unit:b0,b1"]) == 2
    assert run(path, "pair:a,b") == 2
    no_activ = write_gds(tmp_path / "b.gds", SYMMETRIC, activ=False)
    assert run(no_activ) == 2
    with pytest.raises(SystemExit):
        centroid.main([str(path), "--top", "dac", "--array", "unit:b0=x"])


def test_command_line_exit_codes(tmp_path):
    good = write_gds(tmp_path / "a.gds", SYMMETRIC)
    bad = write_gds(tmp_path / "b.gds", SYMMETRIC, moves={(1, 2): (0.0, 25.0)})
    for path, code in ((good, 0), (bad, 1), (tmp_path / "none.gds", 2)):
        result = subprocess.run([sys.executable, SCRIPT, str(path), "--top", "dac",
                                 "--array", "unit:b0=1,b1=2"], capture_output=True, text=True)
        assert result.returncode == code, result.stdout + result.stderr


def test_a_unit_slightly_off_its_place_leaves_the_pitch(tmp_path, capsys):
    # one unit 0.5 um right of its 2 um grid: the pitch stays 2 um, bit 1 is 0.125 pitch off
    path = write_gds(tmp_path / "a.gds", SYMMETRIC, moves={(1, 0): (0.5, 0.0)})
    assert run(path) == 1
    assert "FAIL dac unit_b1: 2 units, off centre by +0.125 x and +0.000 y" in capsys.readouterr().out
