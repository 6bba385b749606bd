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
# done rises on the clock edge at 7.35 us and the search takes its last sample of hit 700 ns
# before; the noise covers that sample and has faded out before done
DONE_TIME = 7.354e-6
NOISE_START = 0.2e-6
NOISE_QUIET_FROM = 6.66e-6
NOISE_FADE = 300e-9
SEARCH_RAMP_START = 7.8e-6
BASELINE_WINDOW = 400e-9
# the untrimmed trip lies near 6 fC, and a slow ramp to it would pile enough charge on Cf to
# push csaout out of its range at the fast corner; the figure is read from shout at the trip,
# so the shaper's lag behind the ramp does not enter it
UNTRIMMED_RAMP_MV_PER_US = 20.0

OPTIONS = ".options reltol=1e-4 method=gear"
# every deck after the first starts Newton from the first deck's checked operating point
FOLLOWER_OPTIONS = ".options noopiter=0"
# largest distance of a small-signal run's operating point from the transient's settled level
OPERATING_POINT_TOLERANCE = 10e-3
OPERATING_POINT_NODES = (("csaout", "v(xdut.csaout)"), ("shout", "v(shout)"))
RETRY_OPTIONS = (".options gmin=1e-11", ".options gmin=1e-11 rshunt=1e12")
TRAN_LINE = re.compile(r"^tran (\d+(?:\.\d+)?)n (\S+)(?: 0 (\d+(?:\.\d+)?)n)?", re.M)
NODE_VOLTAGE = re.compile(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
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


# ngspice drops trtol from 7 to 1 in any circuit with an XSPICE device, unless xtrtol sets it;
# at 7 the co-simulation stalls now and then with 'timestep too small', and a stalled search
# is run again by the retries below
COSIMULATION_TOLERANCE = "set xtrtol=7\n"


def shorter_steps(match, factor):
    """A 'tran STEPn STOP [0 MAXn]' line with its step and largest step divided by factor."""
    line = f"tran {float(match.group(1)) / factor:g}n {match.group(2)}"
    if match.group(3):
        line += f" 0 {float(match.group(3)) / factor:g}n"
    return line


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


def operating_point_lines(nodes):
    """Control lines that print op_NAME for each (name, vector) pair from a plain operating point."""
    lines = ["op"]
    for name, vector in nodes:
        lines += [f"let op_{name} = {vector}", f"print op_{name}"]
    return "\n".join(lines) + "\n"


def check_operating_point(run, figures, names, tolerance=OPERATING_POINT_TOLERANCE):
    """Fail when a node's op_NAME lies more than tolerance from its settled transient level tran_NAME.

    A small-signal analysis solves its own operating point, and a plain Newton solve can leave
    the csa in its power-up state, where every small-signal figure would be wrong.
    """
    for name in names:
        try:
            point, settled = figures[f"op_{name}"], figures[f"tran_{name}"]
        except KeyError as error:
            raise RuntimeError(f"{run}: {error.args[0]} was not printed") from error
        if not (math.isfinite(point) and math.isfinite(settled)) or abs(point - settled) > tolerance:
            raise RuntimeError(f"{run}: operating point of {name} at {point:.4g} V, "
                               f"the transient settles at {settled:.4g} V")


def nodeset_name(temp):
    return f"operating_point_{temp:g}c.nodeset"


def write_nodeset(source, target, keep=lambda node: True):
    """Turn the '.ic v(node) = value' lines that wrnodev writes into .nodeset lines, for the nodes kept."""
    try:
        lines = Path(source).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{source}: {error}") from error
    nodesets = []
    for line in lines:
        if not line.strip() or line.startswith("*"):
            continue
        match = NODE_VOLTAGE.match(line)
        if not match:
            raise ValueError(f"{source}: cannot read '{line}'")
        if keep(match.group(1)):
            nodesets.append(f".nodeset v({match.group(1)})={float(match.group(2)):.9g}")
    if not nodesets:
        raise ValueError(f"{source}: no node voltages")
    Path(target).write_text("\n".join(nodesets) + "\n")
    return len(nodesets)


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
        self.process = environ["SIGNOFF_PROCESS"]
        # a run without mismatch has an empty seed, and its noise record then takes seed 1
        self.seed = int(environ.get("SIGNOFF_SEED") or "1")
        self.write_spiceinit()

    def write_spiceinit(self):
        osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
            lines.append(f"osdi {osdi / (model + '.osdi')}")
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def deck(self, title, temp, body, control, detector="vdetector detector_return 0 0", follower=True):
        # the header's own .temp is overridden by the later line, because the trim runs at 27 C
        lines = [title, f".include {self.header}", f".temp {temp}", f".include {self.netlist}",
                 f".param vdd={self.vdd}", OPTIONS]
        if follower:
            lines += [FOLLOWER_OPTIONS, f".include {self.folder / nodeset_name(temp)}"]
        return "\n".join(lines + [CHANNEL.format(root=self.root, vdd=self.vdd, detector=detector), body,
                                  ".control", control, ".endc", ".end", ""])

    def operating_point(self, temp):
        """The sample's operating point at code 31, solved by gmin stepping, as nodesets for later decks.

        A plain Newton solve from zero can end in the csa's power-up state, and gmin stepping
        takes over a thousand iterations, so it is solved once and the later decks at 27 C start
        from it. Newton converges from it in a few iterations at the same codes; at other codes
        it may not, and ngspice then falls back to gmin stepping.
        """
        name = f"operating_point_{temp:g}c"
        self.run(name, self.deck(
            f"operating point at threshold code 31, trim 16 and {temp} c", temp,
            code_sources("thr", 31, self.vdd) + "\n" + code_sources("trim", 16, self.vdd) + "\nvrst rst_en 0 0\n",
            f"op\nwrnodev {name}.nodes\n", follower=False))
        write_nodeset(self.folder / f"{name}.nodes", self.folder / nodeset_name(temp))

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
            retry = TRAN_LINE.sub(lambda match: shorter_steps(match, 2 * attempt), retry)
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

    def gain(self, name, temp, trim, noise, follower=True):
        """Peak gain for 10 fC at threshold code 31, with the noise at shout where asked.

        At a lower code the discriminator fires during the pulse, and its edge kicks shout.
        """
        control = ("tran 2n 0.6u\n"
                   "meas tran tran_shout avg v(shout) from=0.1u to=0.3u\n"
                   "meas tran tran_csaout avg v(xdut.csaout) from=0.1u to=0.3u\n"
                   "meas tran bottom min v(shout) from=0.3u to=0.6u\n"
                   "let sens_mv_per_fc = (tran_shout-bottom)*1e3/10\nprint sens_mv_per_fc\n")
        if noise:
            control += (operating_point_lines(OPERATING_POINT_NODES)
                        + "noise v(shout) vdetector dec 20 1k 1g\n"
                        f"setplot noise1\nwrdata {name}_noise.txt onoise_spectrum\n"
                        "setplot noise2\nlet vnoise_rms = onoise_total\nprint vnoise_rms\n"
                        "ac dec 20 1k 1g\nlet transfer = mag(v(shout))\n"
                        f"wrdata {name}_transfer.txt transfer\n")
        figures = self.run(name, self.deck(
            f"gain for 10 fc at {temp} c", temp,
            code_sources("thr", 31, self.vdd) + "\n" + code_sources("trim", trim, self.vdd)
            + "\nvrst rst_en 0 0\niin qin 0 pwl(0 0 0.3u 0 0.33u 181.8n 0.41u 0)\n",
            control, detector="vdetector detector_return 0 dc 0 ac 1", follower=follower))
        if noise:
            check_operating_point(name, figures, [node for node, _ in OPERATING_POINT_NODES])
        return figures

    def trip(self, name, temp, threshold, trim, offset_fc, sensitivity_mv_per_fc, stop, after="",
             rate_mv_per_us=RAMP_MV_PER_US, threshold_sources=None, ramp_start=2e-6, follower=True,
             largest_step="5n"):
        """Threshold in fC at fixed codes, by a ramp from offset_fc, with the baseline just before."""
        ramp = ramp_current(ramp_start, offset_fc, sensitivity_mv_per_fc * 1e-3, stop, rate_mv_per_us)
        trip_element, trip_command = stop_at_trip(ramp_start, self.vdd)
        figures = self.run(name, self.deck(
            f"trip at threshold code {threshold}, trim {trim}", temp,
            (threshold_sources or code_sources("thr", threshold, self.vdd)) + "\n"
            + code_sources("trim", trim, self.vdd)
            + f"\nvrst rst_en 0 0\niin qin 0 {ramp}\n" + trip_element,
            trip_command + f"save shout hit trip xdut.vthr\ntran 5n {stop} 0 {largest_step}\ndelete all\n"
            f"meas tran baseline avg v(shout) from={ramp_start - 0.5e-6:.6e} to={ramp_start:.6e}\n"
            f"wrdata {name}.txt v(shout) v(hit)\n" + after, follower=follower))
        time, shout, hit = read_waves(self.folder / f"{name}.txt")
        charge = trip_charge(time, shout, hit, ramp_start, self.vdd, figures["baseline"],
                             sensitivity_mv_per_fc)
        return charge, figures

    def probe(self, gain):
        """Threshold at code 1 with the trim at its centre, from the trip at code 6 less five steps."""
        code6, figures = self.trip(
            "probe", SEARCH_TEMP, 6, 16, 3.5, gain["sens_mv_per_fc"], 3.4e-6,
            "meas tran vthr_code1 avg v(xdut.vthr) from=0.5u to=0.8u\n"
            "meas tran vthr_code6 avg v(xdut.vthr) from=1.3u to=1.6u\n",
            rate_mv_per_us=UNTRIMMED_RAMP_MV_PER_US, ramp_start=1.6e-6, largest_step="10n",
            threshold_sources=code_sequence_sources("thr", ((0.0, 6), (0.1e-6, 1), (0.8e-6, 6)), self.vdd))
        # five code steps of this sample, from vthr at rest at codes 1 and 6
        step_fc = (figures["vthr_code1"] - figures["vthr_code6"]) * 1e3 / gain["sens_mv_per_fc"]
        return code6 - step_fc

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

    def search(self, gain, trip=True):
        """Trim code found by the search and, with trip, the trimmed threshold at code 1 right after.

        Without trip the run ends shortly after done, because a threshold measured at another
        temperature needs only the code.
        """
        sensitivity = gain["sens_mv_per_fc"] * 1e-3
        noise = self.noise(gain)
        if trip:
            ramp_start = SEARCH_RAMP_START
            stop = ramp_start + 2e-6
            trip_element, trip_command = stop_at_trip(ramp_start, self.vdd)
            ramp = f"iramp qin 0 {ramp_current(ramp_start, 0.0, sensitivity, stop)}\n" + trip_element
            code_at = ramp_start - 50e-9
        else:
            stop = DONE_TIME + 100e-9
            ramp, trip_command = "", ""
            code_at = stop - 20e-9
        figures = self.run("search", self.deck(
            "trim search then the trimmed trip at code 1", SEARCH_TEMP,
            "vcode1 code_one 0 {vdd}\n"
            "vclk clk_src 0 pulse(0 {vdd} 50n 2n 2n 48n 100n)\nrclk clk_src clk 100\n"
            "vrstn rstn_src 0 pwl(0 0 100n 0 102n {vdd})\nrrstn rstn_src rstn 100\n"
            "vstart start_src 0 pwl(0 0 120n 0 122n {vdd} 520n {vdd} 522n 0)\nrstart start_src start 100\n"
            "xlogic vdd clk rstn start hit 0 0 0 0 code_one thr4 thr3 thr2 thr1 thr0 "
            "trim4 trim3 trim2 trim1 trim0 rst_en done trim_logic\n"
            + self.logic_subcircuit() + "\nchitload hit 0 20f\n" + ramp,
            COSIMULATION_TOLERANCE + trip_command
            + "save shout hit xdut.rst trip done trim0 trim1 trim2 trim3 trim4\n"
            f"tran 5n {stop:.6e} 0 5n\ndelete all\n"
            f"let done_level = v(done)/{self.vdd}\n"
            "meas tran t_done when done_level=0.5 rise=1\n"
            f"let trim_level = (v(trim4)*16+v(trim3)*8+v(trim2)*4+v(trim1)*2+v(trim0))/{self.vdd}\n"
            f"meas tran trim_code find trim_level at={code_at:.6e}\n"
            "wrdata search.txt v(shout) v(hit) v(xdut.rst)\n",
            detector=noise))
        # an extra or a lost clock edge moves done, and the noise would then miss hit samples
        t_done = figures.get("t_done", 1.0)
        if abs(t_done - DONE_TIME) > 50e-9:
            raise RuntimeError(f"search: done at {t_done:.4g} s instead of {DONE_TIME:.4g} s")
        code = int(round(figures["trim_code"]))
        if not trip:
            return code, None
        time, shout, hit, reset = read_waves(self.folder / "search.txt", 3)
        baseline = quiet_baseline(time, shout, hit, reset, t_done, ramp_start - BASELINE_WINDOW,
                                  ramp_start, self.vdd)
        trimmed = trip_charge(time, shout, hit, ramp_start, self.vdd, baseline, gain["sens_mv_per_fc"])
        return code, trimmed

    def measure(self, code):
        """Trimmed threshold at code 1 at the sample's own temperature, with the search's code.

        Both decks solve their operating points by gmin stepping, because Newton from an
        operating point at other codes converged no better and a deck of its own costs more.
        """
        gain = self.gain("hot_gain", self.temp, code, noise=False, follower=False)
        charge, _ = self.trip("measure", self.temp, 1, code, 0.0, gain["sens_mv_per_fc"], 3.5e-6,
                              ramp_start=1e-6, follower=False)
        return charge


def main():
    try:
        sample = Sample(os.environ)
        at_search_temp = abs(sample.temp - SEARCH_TEMP) < 0.01
        sample.operating_point(SEARCH_TEMP)
        gain = sample.gain("gain", SEARCH_TEMP, 16, noise=True)
        # the threshold before trim is a row of typical process at the search temperature alone
        untrimmed = sample.probe(gain) if at_search_temp and sample.process == "tt" else None
        code, trimmed = sample.search(gain, trip=at_search_temp)
        if not at_search_temp:
            trimmed = sample.measure(code)
    except (KeyError, ValueError, RuntimeError, OSError) as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 2
    print(f"sens_mv_per_fc = {gain['sens_mv_per_fc']:.5g}")
    print(f"trim_code = {code}")
    print(f"thr_fc = {trimmed:.5g}")
    if untrimmed is not None:
        print(f"untrimmed_fc = {untrimmed:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
