"""Parameters of the channel model from block runs at one corner, and the model against the transistors."""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

# the command starts in the project's root, with benches/ on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import mismatch  # noqa: E402
from model.channel import Channel, ParameterError, pulse_current  # noqa: E402
from model.search import Population, trimmed_statistics  # noqa: E402
from benches.trim_bench import Sample, parse_figures, read_waves  # noqa: E402

PADS = (5e-12, 20e-12, 30e-12)
NOMINAL_PAD = 20e-12
# the pulses of the peak comparison: charge in fC and start
PULSES = ((2.0, 2.0e-6), (20.0, 3.5e-6), (80.0, 5.0e-6))
STOP = 5.6e-6
BASELINE_WINDOW = 200e-9
PEAK_WINDOW = 600e-9
POPULATION = 1000
POPULATION_SEED = 20261222
YIELD_WINDOW_FC = 0.5

OPTIONS = ".options reltol=1e-4 method=gear"

SUPPLIES = """\
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vss vss 0 0
vref vref_src 0 0.6
rvref vref_src vref 100
"""

# threshold block with its codes on sources that the control section can alter
THRESHOLD = """\
xthreshold vdd vss vthr vsref thr0 thr1 thr2 thr3 thr4 trim0 trim1 trim2 trim3 trim4 ib_thr ib_trim threshold
.include {root}/spice/threshold.sp
{codes}
"""

FRONT = """\
xbias vdd vss ib_csa ib_ota ib_disc ib_thr ib_trim vgfb bias
xrefdiv vdd vss vref vsref refdiv
xcsa vdd vss qin csaout rst rstb vgfb ib_csa csa
xshaper vdd vss csaout shout vsref ib_ota shaper
.include {root}/spice/shaper.sp
cshout shout vss 1p
cdet qin vss {{cdet}}
xdisc vdd vss vthr shout hitdisc ib_disc disc
chitdisc hitdisc vss 20f
xreset vdd vss hit rst_en rst rstb reset_delay
xwqin qin vss cparasitic c=50f
xwcsaout csaout vss cparasitic c=30f
xwshout shout vss cparasitic c=40f
xwvthr vthr vss cparasitic c=20f
xwvsref vsref vss cparasitic c=60f
xwhit hitdisc vss cparasitic c=20f
xwrst rst vss cparasitic c=15f
xwrstb rstb vss cparasitic c=15f
"""

# trim code 16 at every step; (threshold code, trim code) of the static runs
STATIC_CODES = ((0, 16), (1, 16), (6, 16), (0, 0), (0, 31))


def code_lines(prefix, code, vdd):
    lines = []
    for bit in range(5):
        level = vdd if (code >> bit) & 1 else 0.0
        lines.append(f"v{prefix}{bit} {prefix}{bit}_src 0 dc {level}")
        lines.append(f"r{prefix}{bit} {prefix}{bit}_src {prefix}{bit} 1k")
    return "\n".join(lines)


def alter_code(prefix, code, vdd):
    return "\n".join(f"alter v{prefix}{bit} dc={vdd if (code >> bit) & 1 else 0.0}" for bit in range(5))


# fits
def fit_csa(frequency, impedance):
    """Charge capacitance, leak and rise of the csa from its transimpedance (V/A)."""
    s = 2j * np.pi * frequency

    def model(x):
        cq, leak, rise = np.exp(x)
        return leak / cq / ((1 + s * leak) * (1 + s * rise))

    def residual(x):
        error = np.log(model(x) / impedance)
        return np.concatenate([error.real, error.imag])

    start = np.log([0.5e-12, 10e-6, 10e-9])
    result = optimize.least_squares(residual, start)
    if not result.success:
        raise RuntimeError("csa fit did not converge")
    return np.exp(result.x), float(np.sqrt(np.mean(result.fun ** 2)))


def fit_shaper(frequency, gain):
    """Gain and time constants of the shaper from shout over csaout."""
    s = 2j * np.pi * frequency

    def model(x):
        a, tau1, tau2, tau3 = np.exp(x)
        return -a * s * tau1 / ((1 + s * tau1) * (1 + s * tau2) * (1 + s * tau3))

    def residual(x):
        error = np.log(model(x) / gain)
        return np.concatenate([error.real, error.imag])

    start = np.log([4.6, 55e-9, 45e-9, 3e-9])
    result = optimize.least_squares(residual, start)
    if not result.success:
        raise RuntimeError("shaper fit did not converge")
    return np.exp(result.x), float(np.sqrt(np.mean(result.fun ** 2)))


def fit_input_noise(frequency, density):
    """Parallel, white series and 1/f series terms of an input noise current (A^2/Hz).

    density = a + b w^2 + c w^2 / f, fitted with non-negative terms and equal weight per point.
    """
    omega = 2 * np.pi * frequency
    basis = np.stack([np.ones_like(frequency), omega ** 2, omega ** 2 / frequency], axis=1)
    terms, _ = optimize.nnls(basis / density[:, None], np.ones_like(frequency))
    return terms


def fit_noise(pads, fits):
    """Input capacitance, white and 1/f series noise from the fits at several pads."""
    pads = np.asarray(pads)
    white = np.array([fit[1] for fit in fits])
    flicker = np.array([fit[2] for fit in fits])
    slope, intercept = np.polyfit(pads, np.sqrt(white), 1)
    if slope <= 0:
        raise RuntimeError("series noise does not grow with the pad")
    c_input = max(intercept / slope, 0.0)
    flicker_density = float(np.mean(flicker / (pads + c_input) ** 2))
    parallel = float(np.mean([fit[0] for fit in fits]))
    return slope ** 2, flicker_density, c_input, parallel


# the last pulse's tail, where csaout falls at the feedback device's limit
TAIL = (5.35e-6, 5.58e-6)
REST = (1.7e-6, 1.95e-6)


def leak_limit(time, csaout, cq, resistance):
    """Limit of the feedback device's current from csaout's fall in the last pulse's tail.

    The tail gives a current I at a step V of csaout from its rest, and I = limit tanh(V / (R limit)).
    """
    rest = (time >= REST[0]) & (time < REST[1])
    tail = (time >= TAIL[0]) & (time < TAIL[1])
    if np.count_nonzero(rest) < 2 or np.count_nonzero(tail) < 10:
        raise ValueError("the waves do not cover the rest and the tail of csaout")
    slope, _ = np.polyfit(time[tail], csaout[tail], 1)
    step = float(np.mean(csaout[tail]) - np.mean(csaout[rest]))
    current = -slope * cq
    if step <= 0 or current <= 0:
        raise ValueError(f"csaout does not fall back from above its rest in the tail ({step:.3g} V, {current:.3g} A)")
    linear = step / resistance
    if current >= linear:
        raise ValueError(f"the tail's current {current:.3g} A is not below the small-signal {linear:.3g} A")
    return optimize.brentq(lambda limit: limit * np.tanh(step / (resistance * limit)) - current,
                           current, current * 1e6)


def pulse_train(time):
    return sum(pulse_current(time, charge * 1e-15, start) for charge, start in PULSES)


def train_peaks(time, shout):
    """Excursion below the baseline just before each pulse of the train, in V."""
    peaks = []
    for _, start in PULSES:
        before = (time >= start - BASELINE_WINDOW) & (time < start)
        after = (time >= start) & (time < start + PEAK_WINDOW)
        if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
            raise ValueError("the waves do not cover a pulse's windows")
        peaks.append(float(np.mean(shout[before]) - np.min(shout[after])))
    return peaks


def worst_error_pct(model_peaks, transistor_peaks):
    """Largest error of the model's peaks relative to the transistors', in percent."""
    if len(model_peaks) != len(transistor_peaks) or not model_peaks:
        raise ValueError("the peaks do not pair up")
    errors = [abs(m - t) / abs(t) * 100 for m, t in zip(model_peaks, transistor_peaks)]
    return max(errors), errors


class Bench(Sample):
    """The trim bench's environment and .spiceinit, with the model's own decks."""

    def deck(self, title, body, control):
        return "\n".join([
            title, f".include {self.header}", f".include {self.netlist}",
            f".param vdd={self.vdd}", OPTIONS, SUPPLIES.format(vdd=self.vdd), body,
            ".control", control, ".endc", ".end", ""])

    def run(self, name, text):
        result = self.simulate(name, text)
        if result.returncode != 0 or re.search(r"^\s*Error|Timestep too small", result.stdout + result.stderr, re.M):
            raise RuntimeError(f"{name}: ngspice failed, see {name}.log")
        return parse_figures(result.stdout, unique=True)

    # device groups whose mismatch sets the offset
    def groups(self):
        cells = mismatch.read_subcircuits(self.netlist.read_text())
        for cell in ("disc", "ota_miller", "idac5", "trim_centre"):
            if cell not in cells:
                raise ValueError(f"{cell} is not in the netlist")
        disc, ota, dac, centre = (cells[c] for c in ("disc", "ota_miller", "idac5", "trim_centre"))
        units = [f"s{bit}" for bit in range(5)]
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
            "xthreshold.xthr": {
                "thr_units": {"units": [d for d in dac if d.gate == "iref"
                                        and d.channel_nets() & set(units) and "vss" in d.channel_nets()]},
            },
            "xthreshold.xtrim": {
                "trim_units": {"units": [d for d in dac if d.gate == "iref"
                                         and d.channel_nets() & set(units) and "vss" in d.channel_nets()]},
            },
            "xthreshold.xcentre": {
                "centre_sink": {"units": [d for d in centre if d.model == "sg13_lv_nmos"
                                          and d.channel_nets() == {"csink", "vss"}]},
                "centre_diode": {"units": [d for d in centre if d.model == "sg13_lv_pmos" and d.gate == "cdiode"
                                           and "cdiode" in d.channel_nets()]},
                "centre_out": {"units": [d for d in centre if d.model == "sg13_lv_pmos" and d.gate == "cdiode"
                                         and "out" in d.channel_nets()]},
            },
        }

    def static(self, groups):
        """Operating point at the static codes, with the gm and current of every grouped device."""
        probes = []
        for prefix, members in groups.items():
            for sides in members.values():
                for devices in sides.values():
                    for device in devices:
                        path = f"@n.{prefix}.{device.name}.n{device.model}"
                        device.path = path
                        probes.append(f"print {path}[gm] {path}[ids]")
        control = []
        for index, (code, trim) in enumerate(STATIC_CODES):
            control += [alter_code("thr", code, self.vdd), alter_code("trim", trim, self.vdd), "op",
                        f"let d_{code}_{trim} = v(vsref) - v(vthr)", f"print d_{code}_{trim}"]
            if index == 0:
                control += ["let baseline_offset = v(shout) - v(vsref)", "print baseline_offset"] + probes
        body = (FRONT.format(root=self.root)
                + THRESHOLD.format(root=self.root, codes=code_lines("thr", 0, self.vdd) + "\n"
                                   + code_lines("trim", 16, self.vdd))
                + "vrsten rst_en vss 0\nvhit hit vss 0\n.param cdet=20p\n")
        figures = self.run("static", self.deck("operating point at the static codes", body, "\n".join(control)))
        for members in groups.values():
            for sides in members.values():
                for devices in sides.values():
                    for device in devices:
                        device.gm = abs(figures[f"{device.path.lower()}[gm]"])
                        device.current = abs(figures[f"{device.path.lower()}[ids]"])
        return figures

    def small_signal(self):
        """AC and noise of the front end at each pad, the reset open, the disc not firing."""
        control = []
        for index, pad in enumerate(PADS):
            tag = f"{pad * 1e12:.0f}p"
            # every noise run adds a spectrum plot and a total plot, numbered on
            control += [
                f"alter cdet = {pad}",
                "ac dec 20 1k 1g",
                "let csa_re = real(v(csaout))", "let csa_im = imag(v(csaout))",
                "let shout_re = real(v(shout))", "let shout_im = imag(v(shout))",
                f"wrdata ac_{tag}.txt csa_re csa_im shout_re shout_im",
                "noise v(shout) iin dec 20 1k 1g",
                f"setplot noise{2 * index + 1}", f"wrdata noise_{tag}.txt inoise_spectrum",
                f"setplot noise{2 * index + 2}", f"let vnoise_{tag} = onoise_total", f"print vnoise_{tag}",
            ]
        body = (FRONT.format(root=self.root)
                + THRESHOLD.format(root=self.root, codes=code_lines("thr", 31, self.vdd) + "\n"
                                   + code_lines("trim", 16, self.vdd))
                + "vrsten rst_en vss 0\nvhit hit vss 0\niin qin vss dc 0 ac 1\n.param cdet=20p\n")
        figures = self.run("small_signal", self.deck("ac and noise of the front end", body, "\n".join(control)))
        data = {}
        for pad in PADS:
            tag = f"{pad * 1e12:.0f}p"
            frequency, csa_re, csa_im, shout_re, shout_im = read_waves(self.folder / f"ac_{tag}.txt", 4)
            noise_frequency, inoise = read_waves(self.folder / f"noise_{tag}.txt", 1)
            data[pad] = {
                "frequency": frequency, "csa": csa_re + 1j * csa_im, "shout": shout_re + 1j * shout_im,
                "noise_frequency": noise_frequency, "inoise": inoise,
                "vnoise": figures[f"vnoise_{tag}"],
            }
        return data

    def discriminator(self):
        """Trip points of the discriminator on a slow ramp of shout about vthr, 2 mV/us."""
        body = ("xbias vdd vss ib_csa ib_ota ib_disc ib_thr ib_trim vgfb bias\n"
                "xrefdiv vdd vss vref vsref refdiv\n"
                + THRESHOLD.format(root=self.root, codes=code_lines("thr", 0, self.vdd) + "\n"
                                   + code_lines("trim", 16, self.vdd))
                + "xdisc vdd vss vthr shout hit ib_disc disc\nchit hit vss 20f\n"
                "* the ramp rides on vthr, so its level is relative to the threshold\n"
                "vramp ramp vthr pwl(0 3m 0.5u 3m 3.5u -3m 6.5u 3m)\nrramp ramp shout 1k\n"
                "cshout shout vss 1p\n")
        control = ["save shout vthr hit", "tran 0.5n 6.5u",
                   "let difference = v(shout) - v(vthr)", f"let level = v(hit)/{self.vdd}",
                   "meas tran t_fire when level=0.5 rise=1", "meas tran t_clear when level=0.5 fall=1",
                   "meas tran fire_at find difference at=t_fire", "meas tran clear_at find difference at=t_clear"]
        figures = self.run("disc", self.deck("trip points of the discriminator", body, "\n".join(control)))
        return figures["fire_at"], figures["clear_at"]

    def pulses(self):
        """Reset cycle with no charge, then 2, 20 and 80 fC at 20 pF, on the transistors."""
        sources = "\n".join(
            f"iin{index} qin vss pwl(0 0 {start:.6e} 0 {start + 30e-9:.6e} {2 * charge * 1e-15 / 110e-9:.6e} "
            f"{start + 110e-9:.6e} 0)" for index, (charge, start) in enumerate(PULSES))
        body = (FRONT.format(root=self.root)
                + THRESHOLD.format(root=self.root, codes=code_lines("thr", 31, self.vdd) + "\n"
                                   + code_lines("trim", 16, self.vdd))
                + f"vhit hit_src vss pwl(0 0 0.3u 0 0.302u {self.vdd} 0.35u {self.vdd} 0.352u 0)\n"
                "rhit hit_src hit 1k\n"
                f"vrsten en_src vss {self.vdd}\nrrsten en_src rst_en 1k\n"
                + sources + "\n.param cdet=20p\n.option trtol=1\n")
        control = ["save shout csaout", f"tran 1n {STOP}",
                   "meas tran ped_start find v(shout) at=0.3u",
                   "meas tran ped_low min v(shout) from=0.3u to=1.9u",
                   "wrdata pulses.txt v(shout) v(csaout)"]
        figures = self.run("pulses", self.deck("reset cycle, then 2, 20 and 80 fc", body, "\n".join(control)))
        time, shout, csaout = read_waves(self.folder / "pulses.txt", 2)
        return time, shout, csaout, figures["ped_start"] - figures["ped_low"]

    def parameters(self):
        groups = self.groups()
        static = self.static(groups)
        small = self.small_signal()
        fire, clear = self.discriminator()
        time, shout, csaout, pedestal = self.pulses()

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
        data = small[NOMINAL_PAD]
        # the band of the 50 ns shaping; above it the OTA's second pole bends the phase
        band = (data["frequency"] >= 1e5) & (data["frequency"] <= 3e7)
        (gain, tau_1, tau_2, tau_3), shaper_error = fit_shaper(
            data["frequency"][band], data["shout"][band] / data["csa"][band])
        white, flicker, c_input, parallel = fit_noise(PADS, [fits[p]["noise"] for p in PADS])

        disc_1, disc_gain = mismatch.stage_offset(groups["xdisc"]["disc_pair"], groups["xdisc"]["disc_load"])
        disc_2, _ = mismatch.stage_offset(groups["xdisc"]["disc_pair2"], groups["xdisc"]["disc_load2"])
        ota, _ = mismatch.stage_offset(groups["xshaper.xota"]["ota_pair"], groups["xshaper.xota"]["ota_load"])
        centre = groups["xthreshold.xcentre"]
        sigma_centre = np.sqrt(sum(mismatch.group_sigma(centre[key]["units"]) ** 2
                                   for key in ("centre_sink", "centre_diode", "centre_out")))

        tau_leak = float(np.mean([fits[p]["leak"] for p in PADS]))
        cq = c_q0 + NOMINAL_PAD * inverse_gain
        parameters = {
            "c_q0": c_q0, "a0": 1.0 / inverse_gain, "tau_leak": tau_leak,
            "leak_limit": leak_limit(time, csaout, cq, tau_leak / cq),
            "tau_rise_0": rise_0, "tau_rise_per_farad": max(rise_slope, 0.0),
            "shaper_gain": gain, "tau_1": tau_1, "tau_2": tau_2, "tau_3": tau_3,
            "noise_parallel": parallel, "noise_white": white, "noise_flicker": flicker, "c_input": c_input,
            "baseline_offset": static["baseline_offset"], "code0_offset": static["d_0_16"],
            "lsb_threshold": (static["d_6_16"] - static["d_0_16"]) / 6,
            "lsb_trim": (static["d_0_31"] - static["d_0_0"]) / 31,
            "disc_trip": fire, "hysteresis": clear - fire, "pedestal": pedestal,
            "sigma_disc": float(np.hypot(disc_1, disc_2 / disc_gain)), "sigma_ota": ota,
            "sigma_unit_threshold": mismatch.unit_sigma(groups["xthreshold.xthr"]["thr_units"]["units"]),
            "sigma_unit_trim": mismatch.unit_sigma(groups["xthreshold.xtrim"]["trim_units"]["units"]),
            "sigma_centre": float(sigma_centre),
        }
        parameters = {name: float(value) for name, value in parameters.items()}
        checks = {"csa_fit_error": max(fits[p]["csa_error"] for p in PADS), "shaper_fit_error": shaper_error,
                  "vnoise": small[NOMINAL_PAD]["vnoise"]}
        return parameters, checks, (time, shout)


def compare(parameters, checks, waves):
    channel = Channel(parameters, NOMINAL_PAD)
    time, shout = waves
    transistor = train_peaks(time, shout)
    grid = np.arange(0.0, STOP, 0.5e-9)
    model = train_peaks(grid, channel.shout(grid, pulse_train(grid)))
    worst, errors = worst_error_pct(model, transistor)

    sensitivity = channel.sensitivity()
    noise = channel.noise_rms()
    population = Population(channel, POPULATION, POPULATION_SEED)
    untrimmed = population.threshold(1, 16) / sensitivity
    codes = population.search(noise)
    trimmed = population.threshold(1, codes) / sensitivity
    _, trimmed_sigma, share = trimmed_statistics(trimmed, YIELD_WINDOW_FC)
    figures = {
        "peak_err_pct": worst,
        "peak_2fc_err_pct": errors[0], "peak_20fc_err_pct": errors[1], "peak_80fc_err_pct": errors[2],
        "sens_mv_per_fc": sensitivity * 1e3,
        "enc_e": channel.enc(),
        "enc_5pf_e": channel.enc(5e-12), "enc_30pf_e": channel.enc(30e-12),
        "noise_rms_mv": noise * 1e3,
        "transistor_noise_rms_mv": checks["vnoise"] * 1e3,
        "untrimmed_sigma_fc": channel.untrimmed_sigma() / sensitivity,
        "untrimmed_mean_fc": float(np.mean(untrimmed)),
        "trimmed_sigma_fc": trimmed_sigma,
        "trimmed_mean_fc": float(np.mean(trimmed)),
        "trim_yield_pct": share * 100,
        "rail_codes": int(np.count_nonzero((codes == 0) | (codes == 31))),
        "baseline_sigma_mv": channel.baseline_sigma() * 1e3,
        "pedestal_fc": parameters["pedestal"] / sensitivity,
    }
    return figures


def main():
    try:
        bench = Bench(os.environ)
        parameters, checks, waves = bench.parameters()
        (bench.folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
        figures = compare(parameters, checks, waves)
    except (KeyError, ValueError, RuntimeError, OSError, ParameterError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 2
    for name, number in figures.items():
        print(f"{name} = {number:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
