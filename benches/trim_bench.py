"""Trimmed and untrimmed thresholds of one mismatch sample, found by a slow input ramp."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

try:
    from benches import noise_source
except ImportError:
    import noise_source

SEARCH_TEMP = 27.0
TAU_SHAPER = 50e-9
RAMP_MV_PER_US = 5.0
# done rises on the clock edge at 6.35 us and the search takes its last sample of hit 500 ns
# before; the noise covers that sample and has faded out before done
DONE_TIME = 6.354e-6
NOISE_START = 0.2e-6
NOISE_QUIET_FROM = 5.86e-6
NOISE_FADE = 300e-9
SEARCH_RAMP_START = 7.2e-6
BASELINE_WINDOW = 400e-9
# the untrimmed trip lies near 6 fC, and a slow ramp to it would pile enough charge on Cf to
# push csaout out of its range at the fast corner; the figure is read from shout at the trip,
# so the shaper's lag behind the ramp does not enter it
UNTRIMMED_RAMP_MV_PER_US = 20.0

OPTIONS = ".options reltol=1e-4 method=gear"
RETRY_OPTIONS = (".options gmin=1e-11", ".options gmin=1e-11 rshunt=1e12")
FIGURE = re.compile(r"^\s*([A-Za-z_@][\w.@\[\]]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)")

CHANNEL = """\
xdut vdd 0 qin vref thr0 thr1 thr2 thr3 thr4 trim0 trim1 trim2 trim3 trim4 rst_en shout hit channel
.include {root}/spice/channel.sp
.include {root}/spice/shaper.sp
.include {root}/spice/threshold.sp
cshout shout 0 1p
cdet qin detector_return 20p
{detector}
.nodeset v(xdut.xreset.armed)={{vdd}} v(xdut.xreset.armedb)=0
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vref vref_src 0 0.6
rvref vref_src vref 100
"""


def stop_at_trip(ramp_start, vdd):
    """Bench lines that end the transient at the first hit after the ramp's start.

    Only the trip is wanted, and the reset that follows it would cost time for nothing.
    """
    element = f"btrip trip 0 v = v(hit) * (time > {ramp_start:.6e} ? 1 : 0)\n"
    command = f"stop when v(trip) > {0.5 * vdd}\n"
    return element, command


def parse_figures(text, unique=False):
    """Every 'name = number' line of an ngspice log, as floats; with unique, a name printed twice fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            name = match.group(1).lower()
            if unique and name in figures:
                raise ValueError(f"{name} printed twice")
            figures[name] = float(match.group(2))
    return figures


def code_sources(prefix, code, vdd):
    """DC sources with 1 kOhm outputs for a 5-bit code, LSB first."""
    lines = []
    for bit in range(5):
        level = vdd if (code >> bit) & 1 else 0.0
        node = f"{prefix}{bit}"
        lines.append(f"v{node} {node}_src 0 {level}")
        lines.append(f"r{node} {node}_src {node} 1k")
    return "\n".join(lines)


def code_sequence_sources(prefix, codes, vdd):
    """Code sources that step through (time, code) pairs, the first at time 0, with 2 ns edges."""
    lines = []
    for bit in range(5):
        points = []
        level = None
        for time, code in codes:
            new_level = vdd if (code >> bit) & 1 else 0.0
            if level is None:
                points.append(f"0 {new_level}")
            else:
                points.append(f"{time:.6e} {level} {time + 2e-9:.6e} {new_level}")
            level = new_level
        node = f"{prefix}{bit}"
        lines.append(f"v{node} {node}_src 0 pwl({' '.join(points)})")
        lines.append(f"r{node} {node}_src {node} 1k")
    return "\n".join(lines)


def ramp_current(start, charge_offset_fc, sensitivity_v_per_fc, stop, rate_mv_per_us=RAMP_MV_PER_US):
    """PWL of a current drawn from qin: a quick rise to an offset, then a slow ramp.

    A constant current I holds shout at I * S * e * tau below its baseline, where S is the
    peak gain per coulomb, so the slope in A/s follows from the wanted slope of shout.
    """
    gain_v_per_c = sensitivity_v_per_fc * 1e15
    volts_per_amp = gain_v_per_c * math.e * TAU_SHAPER
    offset = charge_offset_fc * sensitivity_v_per_fc / volts_per_amp
    slope = rate_mv_per_us * 1e-3 / 1e-6 / volts_per_amp
    knee = start + 300e-9
    end_current = offset + slope * (stop - knee)
    return f"pwl(0 0 {start:.6e} 0 {knee:.6e} {offset:.6e} {stop:.6e} {end_current:.6e})"


def trip_charge(time, shout, hit, ramp_start, vdd, baseline, sensitivity_v_per_fc):
    """Threshold in fC: shout's distance below its baseline where hit first rises after ramp_start.

    A hit already high at the ramp's start means the channel fires with no charge. Its threshold
    lies below the baseline by an unknown amount, so the sample fails instead of reading 0.
    """
    after = time >= ramp_start
    if not np.any(after):
        raise ValueError("no samples after the ramp's start")
    index = np.argmax(after)
    if hit[index] > 0.5 * vdd:
        raise ValueError("hit is high before the ramp: the channel fires with no charge")
    above = np.nonzero(after & (hit > 0.5 * vdd))[0]
    if len(above) == 0:
        raise ValueError("hit never rose during the ramp")
    crossing = above[0]
    fraction = (0.5 * vdd - hit[crossing - 1]) / (hit[crossing] - hit[crossing - 1])
    shout_trip = shout[crossing - 1] + fraction * (shout[crossing] - shout[crossing - 1])
    return (baseline - shout_trip) * 1e3 / sensitivity_v_per_fc


def quiet_baseline(time, shout, hit, reset, check_from, start, stop, vdd):
    """Time average of shout from start to stop, on a channel that is quiet from check_from.

    A hit or a reset anywhere from check_from to stop fails the sample, because either one
    moves shout off the baseline that the trip is measured from.
    """
    if not (check_from <= start < stop) or time[0] > check_from or time[-1] < stop:
        raise ValueError("the waves do not cover the baseline window")
    checked = (time >= check_from) & (time <= stop)
    if np.any(hit[checked] > 0.5 * vdd):
        raise ValueError("hit rose in the baseline window")
    if np.any(reset[checked] > 0.5 * vdd):
        raise ValueError("the reset closed in the baseline window")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    level = np.interp(grid, time, shout)
    return float(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid)) / (stop - start))


def read_waves(path, signals=2):
    """Time and the signal columns of a wrdata file of as many vectors."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from error
    if table.shape[1] != 2 * signals or table.shape[0] < 10:
        raise ValueError(f"{path}: expected {signals} pairs of time and value columns")
    if np.any(np.diff(table[:, 0]) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    return (table[:, 0],) + tuple(table[:, 2 * index + 1] for index in range(signals))


class Sample:
    def __init__(self, environ):
        self.root = Path(os.getcwd())
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        # a run without mismatch has an empty seed, and its noise record then takes seed 1
        self.seed = int(environ.get("SIGNOFF_SEED") or "1")
        self.write_spiceinit()

    def write_spiceinit(self):
        osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
            lines.append(f"osdi {osdi / (model + '.osdi')}")
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def deck(self, title, temp, body, control, detector="vdetector detector_return 0 0"):
        # the header's own .temp is overridden by the later line, because the trim runs at 27 C
        return "\n".join([
            title,
            f".include {self.header}",
            f".temp {temp}",
            f".include {self.netlist}",
            f".param vdd={self.vdd}",
            OPTIONS,
            CHANNEL.format(root=self.root, vdd=self.vdd, detector=detector),
            body,
            ".control",
            control,
            ".endc",
            ".end",
            "",
        ])

    def logic_subcircuit(self):
        # the co-simulated logic is named from the project root, as in the plain decks
        text = (self.root / "benches" / "trim_logic.sp").read_text()
        vvp = self.root / "build" / "rtl" / "trim_search.vvp"
        if not vvp.exists():
            raise OSError(f"{vvp} is missing: run make rtl")
        return text.replace("$ROOT", str(self.root))

    def run(self, name, text):
        result = self.simulate(name, text)
        for attempt, options in enumerate(RETRY_OPTIONS, start=1):
            if "Timestep too small" not in result.stdout + result.stderr:
                break
            # the kit's MOS models now and then stall with 'timestep too small'; the same
            # circuit is run again with a smaller largest step and more gmin, and every
            # attempt keeps its own log
            (self.folder / f"{name}.log").rename(self.folder / f"{name}.attempt{attempt}.log")
            retry = text.replace(OPTIONS, OPTIONS + "\n" + options)
            retry = re.sub(r"^tran (\d+(?:\.\d+)?)n ",
                           lambda match: f"tran {float(match.group(1)) / (2 * attempt):g}n ",
                           retry, flags=re.M)
            result = self.simulate(name, retry)
        # a d_cosim that cannot load its logic only prints a line and simulates on
        failed = re.search(r"^\s*Error|Unable to open|cannot open file|Timestep too small",
                           result.stdout + result.stderr, re.M)
        if result.returncode != 0 or failed:
            raise RuntimeError(f"{name}: ngspice failed, see {name}.log")
        return parse_figures(result.stdout)

    def simulate(self, name, text):
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        return result

    def gain(self, name, temp, trim, noise):
        """Peak gain for 10 fC at threshold code 6, with the noise at shout where asked."""
        control = ("tran 1n 1.2u\n"
                   "meas tran baseline avg v(shout) from=0.3u to=0.5u\n"
                   "meas tran bottom min v(shout) from=0.5u to=1.2u\n"
                   "let sens_mv_per_fc = (baseline-bottom)*1e3/10\nprint sens_mv_per_fc\n")
        if noise:
            control += ("noise v(shout) vdetector dec 20 1k 1g\n"
                        f"setplot noise1\nwrdata {name}_noise.txt onoise_spectrum\n"
                        "setplot noise2\nlet vnoise_rms = onoise_total\nprint vnoise_rms\n"
                        "ac dec 20 1k 1g\nlet transfer = mag(v(shout))\n"
                        f"wrdata {name}_transfer.txt transfer\n")
        return self.run(name, self.deck(
            f"gain for 10 fc at {temp} c", temp,
            code_sources("thr", 6, self.vdd) + "\n" + code_sources("trim", trim, self.vdd)
            + "\nvrst rst_en 0 0\niin qin 0 pwl(0 0 0.5u 0 0.53u 181.8n 0.61u 0)\n",
            control, detector="vdetector detector_return 0 dc 0 ac 1"))

    def trip(self, name, temp, threshold, trim, offset_fc, sensitivity_mv_per_fc, stop, after="",
             rate_mv_per_us=RAMP_MV_PER_US, threshold_sources=None):
        """Threshold in fC at fixed codes, by a ramp from offset_fc that starts at 2 us."""
        ramp_start = 2e-6
        ramp = ramp_current(ramp_start, offset_fc, sensitivity_mv_per_fc * 1e-3, stop, rate_mv_per_us)
        trip_element, trip_command = stop_at_trip(ramp_start, self.vdd)
        figures = self.run(name, self.deck(
            f"trip at threshold code {threshold}, trim {trim}", temp,
            (threshold_sources or code_sources("thr", threshold, self.vdd)) + "\n"
            + code_sources("trim", trim, self.vdd)
            + f"\nvrst rst_en 0 0\niin qin 0 {ramp}\n" + trip_element,
            trip_command + f"save shout hit trip xdut.vthr\ntran 5n {stop}\ndelete all\n"
            "meas tran baseline avg v(shout) from=1.5u to=2u\n"
            f"wrdata {name}.txt v(shout) v(hit)\n" + after))
        time, shout, hit = read_waves(self.folder / f"{name}.txt")
        charge = trip_charge(time, shout, hit, ramp_start, self.vdd, figures["baseline"],
                             sensitivity_mv_per_fc)
        return charge, figures

    def probe(self):
        gain = self.gain("gain", SEARCH_TEMP, 16, noise=True)
        code6, figures = self.trip(
            "probe", SEARCH_TEMP, 6, 16, 3.5, gain["sens_mv_per_fc"], 3.8e-6,
            "meas tran vthr_code1 avg v(xdut.vthr) from=0.9u to=1.2u\n"
            "meas tran vthr_code6 avg v(xdut.vthr) from=1.7u to=2u\n",
            rate_mv_per_us=UNTRIMMED_RAMP_MV_PER_US,
            threshold_sources=code_sequence_sources("thr", ((0.0, 6), (0.5e-6, 1), (1.2e-6, 6)), self.vdd))
        # five code steps of this sample, from vthr at rest at codes 1 and 6
        step_fc = (figures["vthr_code1"] - figures["vthr_code6"]) * 1e3 / gain["sens_mv_per_fc"]
        return gain, code6 - step_fc

    def noise(self, gain):
        """Source in series with the detector for this sample, checked against its .noise target.

        The samples are played by a filesource, because a PWL would set a breakpoint at each of
        them and slow the search down.
        """
        frequency, density, transfer = noise_source.read_spectrum(
            self.folder / "gain_noise.txt", self.folder / "gain_transfer.txt")
        step = noise_source.STEP
        source = noise_source.source_density(frequency, density, transfer)
        record = noise_source.synthesise(self.seed, frequency, source, step)
        noise_source.check_record(record, step, frequency, density, transfer, gain["vnoise_rms"])
        table = (self.folder / "search_noise.txt").resolve()
        noise_source.write_table(
            table, noise_source.faded(record, step, NOISE_START, NOISE_QUIET_FROM, NOISE_FADE), step)
        return ("adetector %vd([detector_return 0]) detector_noise\n"
                f'.model detector_noise filesource (file="{table}" amploffset=[0] amplscale=[1] '
                "timeoffset=0 timescale=1 timerelative=false amplstep=false)")

    def search(self, gain):
        sensitivity = gain["sens_mv_per_fc"] * 1e-3
        noise = self.noise(gain)
        ramp_start = SEARCH_RAMP_START
        stop = ramp_start + 2e-6
        ramp = ramp_current(ramp_start, 0.0, sensitivity, stop)
        trip_element, trip_command = stop_at_trip(ramp_start, self.vdd)
        figures = self.run("search", self.deck(
            "trim search then the trimmed trip at code 1", SEARCH_TEMP,
            "vcode1 code_one 0 {vdd}\n"
            "vclk clk_src 0 pulse(0 {vdd} 50n 2n 2n 48n 100n)\nrclk clk_src clk 100\n"
            "vrstn rstn_src 0 pwl(0 0 200n 0 202n {vdd})\nrrstn rstn_src rstn 100\n"
            "vstart start_src 0 pwl(0 0 300n 0 302n {vdd} 700n {vdd} 702n 0)\nrstart start_src start 100\n"
            "xlogic vdd clk rstn start hit 0 0 0 0 code_one thr4 thr3 thr2 thr1 thr0 "
            "trim4 trim3 trim2 trim1 trim0 rst_en done trim_logic\n"
            + self.logic_subcircuit() + "\nchitload hit 0 20f\n"
            f"iramp qin 0 {ramp}\n" + trip_element,
            trip_command + "save shout hit xdut.rst trip done trim0 trim1 trim2 trim3 trim4\n"
            f"tran 5n {stop}\ndelete all\n"
            f"let done_level = v(done)/{self.vdd}\n"
            "meas tran t_done when done_level=0.5 rise=1\n"
            f"let trim_level = (v(trim4)*16+v(trim3)*8+v(trim2)*4+v(trim1)*2+v(trim0))/{self.vdd}\n"
            f"meas tran trim_code find trim_level at={ramp_start - 50e-9}\n"
            "wrdata search.txt v(shout) v(hit) v(xdut.rst)\n",
            detector=noise))
        # an extra or a lost clock edge moves done, and the noise would then miss hit samples
        t_done = figures.get("t_done", 1.0)
        if abs(t_done - DONE_TIME) > 50e-9:
            raise RuntimeError(f"search: done at {t_done:.4g} s instead of {DONE_TIME:.4g} s")
        code = int(round(figures["trim_code"]))
        time, shout, hit, reset = read_waves(self.folder / "search.txt", 3)
        baseline = quiet_baseline(time, shout, hit, reset, t_done, ramp_start - BASELINE_WINDOW,
                                  ramp_start, self.vdd)
        trimmed = trip_charge(time, shout, hit, ramp_start, self.vdd, baseline, gain["sens_mv_per_fc"])
        return code, trimmed

    def measure(self, code):
        gain = self.gain("hot_gain", self.temp, code, noise=False)
        charge, _ = self.trip("measure", self.temp, 1, code, 0.0, gain["sens_mv_per_fc"], 4.5e-6)
        return charge


def main():
    try:
        sample = Sample(os.environ)
        gain, untrimmed = sample.probe()
        code, trimmed = sample.search(gain)
        if abs(sample.temp - SEARCH_TEMP) > 0.01:
            trimmed = sample.measure(code)
    except (KeyError, ValueError, RuntimeError, OSError) as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 2
    print(f"sens_mv_per_fc = {gain['sens_mv_per_fc']:.5g}")
    print(f"trim_code = {code}")
    print(f"thr_fc = {trimmed:.5g}")
    print(f"untrimmed_fc = {untrimmed:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
