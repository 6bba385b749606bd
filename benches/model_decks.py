"""ngspice runs of the model bench: the channel's front end and the discriminator alone."""

import re

from benches.model_compare import NOMINAL_PAD, PULSES, STOP
from benches.model_groups import device_groups, probe_lines, read_probes
from benches.trim_bench import Sample, operating_point_lines, parse_figures, read_waves, write_nodeset
from model.channel import PULSE_FALL, PULSE_RISE

PADS = (5e-12, 20e-12, 30e-12)

OPTIONS = ".options reltol=1e-4 method=gear"
# gmin stepping takes about 5 s on the front end, so it runs once, and the later decks start
# plain Newton from its operating point; the front end's is checked against its transient
NEWTON_OPTIONS = ".options noopiter=0"
NODES = "front_nodes.txt"
FRONT_NODESETS = "front_nodesets.sp"
DISC_NODESETS = "disc_nodesets.sp"
# code inputs and the dac switches they drive get no nodeset, because Newton does not flip an
# inverter held at the first deck's code
CODE_NODE = re.compile(r"^(thr|trim)[0-4](_src)?$|^xthreshold\.(xthr|xtrim)\.(bb|d)[0-4]$")
DISC_NODE = re.compile(r"^(x(bias|refdiv|threshold|disc)\..+|vdd_src|vdd|vss|vref_src|vref|ib_\w+|vgfb|vsref|vthr"
                       r"|shout|hitdisc)$")

# largest steps of the pulse train and of the discriminator's ramp
PULSE_STEP = 2e-9
RAMP_STEP = 5e-9
# the reset cycle ends at 0.35 us; csaout and shout have settled in this window
SETTLED = (1.7e-6, 1.95e-6)
OPERATING_POINT_NODES = (("csaout", "v(csaout)"), ("shout", "v(shout)"))
# the sweep must run past the feedback's limit, where csaout leaves its range
LEAK_SWEEP_STEP = 0.25e-9
LEAK_SWEEP_TOP = 40e-9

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

# (threshold code, trim code) of the static operating points
# the trim step is taken at threshold code 6, where the discriminator stays low at every trim
# code. Newton does not flip it from the first deck's point, and each fired point would cost
# another gmin stepping, as code 0 does.
STATIC_CODES = ((0, 16), (6, 16), (6, 0), (6, 31))


def code_lines(prefix, code, vdd):
    lines = []
    for bit in range(5):
        level = vdd if (code >> bit) & 1 else 0.0
        lines.append(f"v{prefix}{bit} {prefix}{bit}_src 0 dc {level}")
        lines.append(f"r{prefix}{bit} {prefix}{bit}_src {prefix}{bit} 1k")
    return "\n".join(lines)


def alter_code(prefix, code, vdd):
    return "\n".join(f"alter v{prefix}{bit} dc={vdd if (code >> bit) & 1 else 0.0}" for bit in range(5))


class Bench(Sample):
    """The trim bench's environment and .spiceinit, with the model's own decks."""

    def deck(self, title, body, control, nodesets=None):
        lines = [title, f".include {self.header}", f".include {self.netlist}",
                 f".param vdd={self.vdd}", OPTIONS]
        if nodesets:
            lines += [NEWTON_OPTIONS, f".include {self.folder / nodesets}"]
        return "\n".join(lines + [SUPPLIES.format(vdd=self.vdd), body,
                                  ".control", control, ".endc", ".end", ""])

    def run(self, name, text):
        result = self.simulate(name, text)
        if result.returncode != 0 or re.search(r"^\s*Error|Timestep too small", result.stdout + result.stderr, re.M):
            raise RuntimeError(f"{name}: ngspice failed, see {name}.log")
        return parse_figures(result.stdout, unique=True)

    def groups(self):
        return device_groups(self.netlist.read_text())

    def front_body(self):
        """The front end at threshold code 31 and trim 16, a reset cycle, then the pulse train."""
        peak = 2.0 / (PULSE_RISE + PULSE_FALL)
        pulses = "\n".join(
            f"iin{index} qin vss pwl(0 0 {start:.6e} 0 {start + PULSE_RISE:.6e} {peak * charge * 1e-15:.6e} "
            f"{start + PULSE_RISE + PULSE_FALL:.6e} 0)" for index, (charge, start) in enumerate(PULSES))
        return (FRONT.format(root=self.root)
                + THRESHOLD.format(root=self.root, codes=code_lines("thr", 31, self.vdd) + "\n"
                                   + code_lines("trim", 16, self.vdd))
                + f"vhit hit_src vss pwl(0 0 0.3u 0 0.302u {self.vdd} 0.35u {self.vdd} 0.352u 0)\n"
                "rhit hit_src hit 1k\n"
                f"vrsten en_src vss {self.vdd}\nrrsten en_src rst_en 1k\n"
                "iin qin vss dc 0 ac 1\n"
                + pulses + f"\n.param cdet={NOMINAL_PAD:g}\n.option trtol=1\n")

    def operating_point(self):
        self.run("operating_point", self.deck(
            "operating point of the front end", self.front_body(), f"op\nwrnodev {NODES}"))
        write_nodeset(self.folder / NODES, self.folder / FRONT_NODESETS,
                       lambda node: not CODE_NODE.match(node))
        write_nodeset(self.folder / NODES, self.folder / DISC_NODESETS,
                       lambda node: DISC_NODE.match(node) and not CODE_NODE.match(node))

    def front_end(self, groups):
        """Pulse train, leak sweep, AC and noise at each pad, and the static operating points."""
        control = [
            "save shout csaout", f"tran 1n {STOP} 0 {PULSE_STEP}", "delete all",
            "meas tran ped_start find v(shout) at=0.3u",
            "meas tran ped_low min v(shout) from=0.3u to=1.9u",
            f"meas tran tran_csaout avg v(csaout) from={SETTLED[0]} to={SETTLED[1]}",
            f"meas tran tran_shout avg v(shout) from={SETTLED[0]} to={SETTLED[1]}",
            "wrdata pulses.txt v(shout) v(csaout)",
            operating_point_lines(OPERATING_POINT_NODES),
            f"dc iin 0 {LEAK_SWEEP_TOP} {LEAK_SWEEP_STEP}", "wrdata leak.txt v(csaout)",
        ]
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
        control += self.static_lines(groups)
        figures = self.run("front_end", self.deck(
            "front end: pulses, leak, ac, noise and static codes", self.front_body(), "\n".join(control),
            FRONT_NODESETS))
        read_probes(groups, figures)

        small = {}
        for pad in PADS:
            tag = f"{pad * 1e12:.0f}p"
            frequency, csa_re, csa_im, shout_re, shout_im = read_waves(self.folder / f"ac_{tag}.txt", 4)
            noise_frequency, inoise = read_waves(self.folder / f"noise_{tag}.txt", 1)
            small[pad] = {
                "frequency": frequency, "csa": csa_re + 1j * csa_im, "shout": shout_re + 1j * shout_im,
                "noise_frequency": noise_frequency, "inoise": inoise,
                "vnoise": figures[f"vnoise_{tag}"],
            }
        time, shout, csaout = read_waves(self.folder / "pulses.txt", 2)
        leak = read_waves(self.folder / "leak.txt", 1)
        return figures, small, (time, shout, csaout), leak

    def static_lines(self, groups):
        """Operating points at the static codes, with the gm and current of every grouped device."""
        control = []
        for index, (code, trim) in enumerate(STATIC_CODES):
            control += [alter_code("thr", code, self.vdd), alter_code("trim", trim, self.vdd), "op",
                        f"let d_{code}_{trim} = v(vsref) - v(vthr)", f"print d_{code}_{trim}"]
            if index == 0:
                control += ["let baseline_offset = v(shout) - v(vsref)", "print baseline_offset"]
                control += probe_lines(groups)
        return control

    def discriminator(self):
        """Trip points of the discriminator on a slow ramp of shout about vthr, 2 mV/us."""
        body = ("xbias vdd vss ib_csa ib_ota ib_disc ib_thr ib_trim vgfb bias\n"
                "xrefdiv vdd vss vref vsref refdiv\n"
                + THRESHOLD.format(root=self.root, codes=code_lines("thr", 0, self.vdd) + "\n"
                                   + code_lines("trim", 16, self.vdd))
                + "xdisc vdd vss vthr shout hitdisc ib_disc disc\nchitdisc hitdisc vss 20f\n"
                "* the ramp rides on vthr, so its level is relative to the threshold\n"
                "vramp ramp vthr pwl(0 3m 0.5u 3m 3.5u -3m 6.5u 3m)\nrramp ramp shout 1k\n"
                "cshout shout vss 1p\n")
        control = ["save shout vthr hitdisc", f"tran 0.5n 6.5u 0 {RAMP_STEP}",
                   "let difference = v(shout) - v(vthr)", f"let level = v(hitdisc)/{self.vdd}",
                   "meas tran t_fire when level=0.5 rise=1", "meas tran t_clear when level=0.5 fall=1",
                   "meas tran fire_at find difference at=t_fire", "meas tran clear_at find difference at=t_clear"]
        figures = self.run("disc", self.deck("trip points of the discriminator", body, "\n".join(control),
                                             DISC_NODESETS))
        return figures["fire_at"], figures["clear_at"]
