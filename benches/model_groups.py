"""Device groups whose mismatch sets the channel's offsets, and their sigmas from the kit."""

import copy

import numpy as np

from model import mismatch


def device_groups(netlist):
    """Groups of devices by instance path, from the netlist's subcircuits."""
    cells = mismatch.read_subcircuits(netlist)
    for cell in ("disc", "ota_miller", "idac5", "trim_centre"):
        if cell not in cells:
            raise ValueError(f"{cell} is not in the netlist")
    disc, ota, dac, centre = (cells[c] for c in ("disc", "ota_miller", "idac5", "trim_centre"))
    units = {f"s{bit}" for bit in range(5)}

    # each dac instance gets its own copies, because the probes store their operating point
    def dac_units():
        return {"units": [copy.copy(d) for d in dac if d.gate == "iref" and d.channel_nets() & units
                          and "vss" in d.channel_nets()]}

    return {
        "xdisc": {
            "disc_pair": mismatch.sides(disc, "sg13_lv_pmos", {"inp", "inm"}, ("a", "b")),
            "disc_load": mismatch.sides(disc, "sg13_lv_nmos", {"a", "b"}, ("a", "b")),
            "disc_pair2": mismatch.sides(disc, "sg13_lv_pmos", {"a", "b"}, ("c", "m")),
            "disc_load2": mismatch.sides(disc, "sg13_lv_nmos", {"m"}, ("c", "m")),
        },
        "xshaper.xota": {
            "ota_pair": mismatch.sides(ota, "sg13_lv_pmos", {"inp", "inm"}, ("stage1", "mirror")),
            "ota_load": mismatch.sides(ota, "sg13_lv_nmos", {"mirror"}, ("stage1", "mirror")),
        },
        "xthreshold.xthr": {"thr_units": dac_units()},
        "xthreshold.xtrim": {"trim_units": dac_units()},
        "xthreshold.xcentre": {
            "centre_sink": {"units": [d for d in centre if d.model == "sg13_lv_nmos"
                                      and d.channel_nets() == {"csink", "vss"}]},
            "centre_diode": {"units": [d for d in centre if d.model == "sg13_lv_pmos" and d.gate == "cdiode"
                                       and "cdiode" in d.channel_nets()]},
            "centre_out": {"units": [d for d in centre if d.model == "sg13_lv_pmos" and d.gate == "cdiode"
                                     and "out" in d.channel_nets()]},
        },
    }


def devices(groups):
    for prefix, members in groups.items():
        for sides in members.values():
            for group in sides.values():
                for device in group:
                    yield prefix, device


def probe_lines(groups):
    """Control lines that print the gm and current of every grouped device."""
    lines = []
    for prefix, device in devices(groups):
        device.path = f"@n.{prefix}.{device.name}.n{device.model}"
        lines.append(f"print {device.path}[gm] {device.path}[ids]")
    return lines


def read_probes(groups, figures):
    for _, device in devices(groups):
        device.gm = abs(figures[f"{device.path.lower()}[gm]"])
        device.current = abs(figures[f"{device.path.lower()}[ids]"])


def sigmas(groups):
    """One-sigma offsets of the discriminator and OTA (V), and relative sigmas of the DAC units and trim centre."""
    disc_1, disc_gain = mismatch.stage_offset(groups["xdisc"]["disc_pair"], groups["xdisc"]["disc_load"])
    disc_2, _ = mismatch.stage_offset(groups["xdisc"]["disc_pair2"], groups["xdisc"]["disc_load2"])
    ota, _ = mismatch.stage_offset(groups["xshaper.xota"]["ota_pair"], groups["xshaper.xota"]["ota_load"])
    centre = groups["xthreshold.xcentre"]
    return {
        "sigma_disc": float(np.hypot(disc_1, disc_2 / disc_gain)),
        "sigma_ota": ota,
        "sigma_unit_threshold": mismatch.unit_sigma(groups["xthreshold.xthr"]["thr_units"]["units"]),
        "sigma_unit_trim": mismatch.unit_sigma(groups["xthreshold.xtrim"]["trim_units"]["units"]),
        "sigma_centre": float(np.sqrt(sum(mismatch.group_sigma(centre[key]["units"]) ** 2
                                          for key in ("centre_sink", "centre_diode", "centre_out")))),
    }
