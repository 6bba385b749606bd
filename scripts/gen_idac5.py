"""Write spice/idac5.sp: the 5-bit steering DAC, one kit device a line with its junction geometry."""

import sys

Z1, Z2, WMIN = 0.34, 0.38, 0.15
CASCODE_W, CASCODE_L = 16.0, 2.0


def geometry(width, fingers):
    """Source and drain areas (um2) and perimeters (um) by the kit's own finger formula."""
    finger = max(width / fingers, WMIN)
    if fingers % 2:
        area = finger * (Z1 + (fingers - 1) / 2 * Z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)
        return area, area, perimeter, perimeter
    source_area = finger * (2 * Z1 + max(0, (fingers - 2) / 2) * Z2)
    drain_area = finger * Z2 / 2 * fingers
    source_perimeter = 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * Z1 + max(fingers - 2, 0) / 2 * Z2)
    drain_perimeter = (finger + Z2) * fingers
    return source_area, drain_area, source_perimeter, drain_perimeter


def number(value):
    return "%.4g" % value


def device(name, drain, gate, source, bulk, kind, width, length, fingers=1):
    source_area, drain_area, source_perimeter, drain_perimeter = geometry(width, fingers)
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    finger_text = f" ng={fingers}" if fingers > 1 else ""
    return (f"x{name} {drain} {gate} {source} {bulk} {model} w={number(width)}u l={number(length)}u"
            f"{finger_text} as={number(source_area)}p ad={number(drain_area)}p"
            f" ps={number(source_perimeter)}u pd={number(drain_perimeter)}u")


def netlist():
    ratio = int(round((CASCODE_W / CASCODE_L) / (1 / 20)))
    lines = [
        "* written by scripts/gen_idac5.py; edit the script, not this file",
        ".subckt idac5 vdd vss out ret iref b0 b1 b2 b3 b4",
        "",
        "* reference",
        f"* every cascode shares the units' gate and is {ratio} times wider per unit length, so the",
        "* units sit at a fixed drain voltage and the draw from vsref does not depend on whether",
        "* a unit feeds out or ret",
        device("mrc", "iref", "iref", "r", "vss", "n", 16 * CASCODE_W, CASCODE_L, 16)
        + " ; self-cascode top, sixteen cascode units",
    ]
    for index in range(16):
        line = device(f"mref{index}", "r", "iref", "vss", "vss", "n", 1, 20)
        if index == 0:
            line += " ; sixteen units, so each unit sinks iref/16"
        lines.append(line)

    for bit in range(5):
        units = 2 ** bit
        lines += ["", f"* bit {bit}"]
        for index in range(units):
            line = device(f"mu{bit}_{index}", f"s{bit}", "iref", "vss", "vss", "n", 1, 20)
            if bit == 0:
                line += " ; 1x20 um unit, about 2% current mismatch"
            lines.append(line)
        line = device(f"mc{bit}", f"d{bit}", "iref", f"s{bit}", "vss", "n", CASCODE_W * units, CASCODE_L, units)
        if bit == 0:
            line += " ; cascode unit, keeps the vsref draw flat within 0.1%"
        lines.append(line)
        line = device(f"ms{bit}", "out", f"b{bit}", f"d{bit}", "vss", "n", 0.5, 0.5)
        if bit == 0:
            line += " ; small switch, little charge injection"
        lines.append(line)
        lines.append(device(f"mr{bit}", "ret", f"bb{bit}", f"d{bit}", "vss", "n", 0.5, 0.5))
        line = device(f"mip{bit}", f"bb{bit}", f"b{bit}", "vdd", "vdd", "p", 0.3, 0.13)
        if bit == 0:
            line += " ; complement for the ret switch"
        lines.append(line)
        lines.append(device(f"min{bit}", f"bb{bit}", f"b{bit}", "vss", "vss", "n", 0.15, 0.13))
    lines += ["", ".ends idac5"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(netlist())
