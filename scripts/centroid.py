#!/usr/bin/env python3
"""Common-centroid check of the matched unit arrays in a drawn block.

Unit cells are named ARRAY_GROUP and placed in the top cell; each holds one transistor,
and the centre of its Activ box is the unit's place. Every group's centroid must lie
within a tenth of a unit pitch of the centre of its array (the bounding box of its
units, dummies included).

    centroid.py build/gds/idac5.gds --top idac5 --array unit:ref=16,b0=1,b1=2,b2=4,b3=8,b4=16

Exit 0 when every group is centred, 1 when one is not, 2 when the layout can't be read.
"""

import argparse
import re
import sys

import klayout.db as db

ACTIV = (1, 0)
TOLERANCE = 0.1
DUMMY = "dummy"


class LayoutError(Exception):
    pass


def parse_array(text):
    """'unit:ref=16,b0=1' -> ('unit', {'ref': 16, 'b0': 1}); a group without a count is None."""
    match = re.fullmatch(r"(\w+):([\w=,]+)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"bad array '{text}', expected NAME:GROUP[=COUNT],...")
    groups = {}
    for item in match.group(2).split(","):
        name, _, count = item.partition("=")
        if not name or name == DUMMY or (count and not count.isdigit()):
            raise argparse.ArgumentTypeError(f"bad group '{item}' in '{text}'")
        groups[name] = int(count) if count else None
    return match.group(1), groups


def unit_boxes(path, top_name, array):
    """The Activ box (um) of every ARRAY_* instance in the top cell, by group."""
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"{path}: {error}") from None
    top = layout.cell(top_name) if layout.has_cell(top_name) else None
    if top is None:
        raise LayoutError(f"{path}: no cell '{top_name}'")
    activ = layout.find_layer(*ACTIV)
    pattern = re.compile(rf"{re.escape(array)}_(\w+)")

    boxes = {}
    for inst in top.each_inst():
        match = pattern.fullmatch(inst.cell.name)
        if not match:
            continue
        box = db.Box()
        if activ is not None:
            box = inst.cell.dbbox_per_layer(activ)
        if box.empty():
            raise LayoutError(f"{path}: unit cell '{inst.cell.name}' has no Activ")
        for trans in expand(inst):
            boxes.setdefault(match.group(1), []).append(trans * box)
    if not boxes:
        raise LayoutError(f"{path}: no '{array}_*' units in '{top_name}'")
    return boxes


def expand(inst):
    """Every placement of an instance, arrays unrolled, as DCplxTrans."""
    if not inst.is_regular_array():
        return [inst.dcplx_trans]
    return [db.DCplxTrans(inst.da * i + inst.db * j) * inst.dcplx_trans
            for i in range(inst.na) for j in range(inst.nb)]


def pitch(boxes, axis):
    """Median distance from each unit to its nearest neighbour in the same row (axis x) or
    column (axis y), so that one unit out of place does not change it."""
    def along(box):
        return box.center().x if axis == "x" else box.center().y

    def beside(a, b):
        if axis == "x":
            return a.bottom < b.top and b.bottom < a.top
        return a.left < b.right and b.left < a.right

    nearest = []
    for box in boxes:
        gaps = [abs(along(other) - along(box)) for other in boxes
                if other is not box and beside(box, other)]
        gaps = [gap for gap in gaps if gap > 1e-3]
        if gaps:
            nearest.append(min(gaps))
    if not nearest:
        return None
    nearest.sort()
    return nearest[len(nearest) // 2]


def judge(boxes, groups):
    """One line per group and whether all passed."""
    everything = [box for group in boxes.values() for box in group]
    bounds = db.DBox()
    for box in everything:
        bounds += box
    centre = bounds.center()
    pitch_x, pitch_y = pitch(everything, "x"), pitch(everything, "y")
    pitch_x = pitch_x or pitch_y
    pitch_y = pitch_y or pitch_x
    if pitch_x is None:
        return [("all", False, "a single unit has no pitch")], False

    lines = []
    passed = True
    for name, count in groups.items():
        points = [box.center() for box in boxes.get(name, [])]
        if not points:
            lines.append((name, False, "no units"))
            passed = False
            continue
        if count is not None and len(points) != count:
            lines.append((name, False, f"{len(points)} units, expected {count}"))
            passed = False
            continue
        off_x = (sum(p.x for p in points) / len(points) - centre.x) / pitch_x
        off_y = (sum(p.y for p in points) / len(points) - centre.y) / pitch_y
        good = abs(off_x) <= TOLERANCE + 1e-9 and abs(off_y) <= TOLERANCE + 1e-9
        passed &= good
        lines.append((name, good, f"{len(points)} units, off centre by {off_x:+.3f} x and "
                                  f"{off_y:+.3f} y pitches"))
    for name in sorted(set(boxes) - set(groups) - {DUMMY}):
        lines.append((name, False, "group not expected"))
        passed = False
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--top", required=True)
    parser.add_argument("--array", type=parse_array, action="append", required=True)
    args = parser.parse_args(argv)

    failed = False
    for array, groups in args.array:
        try:
            boxes = unit_boxes(args.gds, args.top, array)
        except LayoutError as error:
            print(f"centroid: {error}", file=sys.stderr)
            return 2
        lines, passed = judge(boxes, groups)
        for name, good, words in lines:
            print(f"{'pass' if good else 'FAIL'} {args.top} {array}_{name}: {words}")
        failed |= not passed
    print(f"centroid {args.top}: {'FAIL' if failed else 'pass'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
