"""Parameters of the channel model from block runs at one corner, and the model against the transistors."""

import json
import os
import sys
from pathlib import Path

import numpy as np

# the command starts in the project's root, with benches/ on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.model_compare import NOMINAL_PAD, PULSES, compare  # noqa: E402
from benches.model_decks import OPERATING_POINT_NODES, PADS, Bench  # noqa: E402
from benches.model_fits import (  # noqa: E402
    csa_transimpedance, fit_csa, fit_input_noise, fit_leak_limit, fit_noise, fit_shaper)
from benches.model_groups import sigmas  # noqa: E402
from benches.trim_bench import check_operating_point  # noqa: E402
from model.channel import ParameterError  # noqa: E402

SHAPER_BAND = (1e5, 1e7)


def parameters(bench):
    groups = bench.groups()
    bench.operating_point()
    figures, small, (time, shout, _), (sweep_current, sweep_csaout) = bench.front_end(groups)
    check_operating_point("front_end", figures, [name for name, _ in OPERATING_POINT_NODES])
    fire, clear = bench.discriminator()

    # csa and noise at each pad
    fits = {}
    for pad in PADS:
        data = small[pad]
        band = (data["frequency"] >= 1e4) & (data["frequency"] <= 5e7)
        (cq, leak, rise), csa_error = fit_csa(data["frequency"][band], data["csa"][band])
        noise_band = (data["noise_frequency"] >= 1e4) & (data["noise_frequency"] <= 1e8)
        noise = fit_input_noise(data["noise_frequency"][noise_band], data["inoise"][noise_band] ** 2)
        fits[pad] = {"cq": cq, "leak": leak, "rise": rise, "csa_error": csa_error, "noise": noise}
    pads = np.array(PADS)
    inverse_gain, c_q0 = np.polyfit(pads, [fits[p]["cq"] for p in PADS], 1)
    rise_slope, rise_0 = np.polyfit(pads, [fits[p]["rise"] for p in PADS], 1)
    white, flicker, c_input, parallel = fit_noise(PADS, [fits[p]["noise"] for p in PADS])

    tau_leak = float(np.mean([fits[p]["leak"] for p in PADS]))
    cq = c_q0 + NOMINAL_PAD * inverse_gain

    # shaper, from shout over the input current behind the model's csa
    # the shaper's input network loads csaout and lowers the csa's gain by about 15 % in the
    # shaping band, which the one-pole csa does not follow, so the shaper takes it up. The band
    # holds 95 % of the shaped pulse's energy and stops below the OTA's second pole.
    data = small[NOMINAL_PAD]
    band = (data["frequency"] >= SHAPER_BAND[0]) & (data["frequency"] <= SHAPER_BAND[1])
    csa = csa_transimpedance(data["frequency"][band], cq, tau_leak, rise_0 + max(rise_slope, 0.0) * NOMINAL_PAD)
    (gain, tau_shaper, tau_sum, tau_3), shaper_error = fit_shaper(
        data["frequency"][band], data["shout"][band] / csa)

    # leak limit from the DC sweep, up to the largest pulse's step
    largest_step = max(charge for charge, _ in PULSES) * 1e-15 / cq
    leak_limit, leak_error = fit_leak_limit(sweep_current, sweep_csaout, tau_leak / cq, largest_step)

    result = {
        "c_q0": c_q0, "a0": 1.0 / inverse_gain, "tau_leak": tau_leak, "leak_limit": leak_limit,
        "tau_rise_0": rise_0, "tau_rise_per_farad": max(rise_slope, 0.0),
        "shaper_gain": gain, "tau_shaper": tau_shaper, "tau_sum": tau_sum, "tau_3": tau_3,
        "noise_parallel": parallel, "noise_white": white, "noise_flicker": flicker, "c_input": c_input,
        "baseline_offset": figures["baseline_offset"], "code0_offset": figures["d_0_16"],
        "lsb_threshold": (figures["d_6_16"] - figures["d_0_16"]) / 6,
        "lsb_trim": (figures["d_6_31"] - figures["d_6_0"]) / 31,
        "disc_trip": fire, "hysteresis": clear - fire, "pedestal": figures["ped_start"] - figures["ped_low"],
        **sigmas(groups),
    }
    result = {name: float(value) for name, value in result.items()}
    checks = {"csa_fit_error": max(fits[p]["csa_error"] for p in PADS), "shaper_fit_error": shaper_error,
              "leak_fit_error": leak_error, "vnoise": small[NOMINAL_PAD]["vnoise"]}
    return result, checks, (time, shout)


def main():
    try:
        bench = Bench(os.environ)
        values, checks, waves = parameters(bench)
        (bench.folder / "parameters.json").write_text(json.dumps(values, indent=1) + "\n")
        (bench.folder / "checks.json").write_text(json.dumps(checks, indent=1) + "\n")
        figures = compare(values, checks, waves)
    except (KeyError, ValueError, RuntimeError, OSError, ParameterError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 2
    for name, number in figures.items():
        print(f"{name} = {number:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
