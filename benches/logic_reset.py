"""Reset levels of the co-simulated trim logic: the RTL's against those forced in its bridge."""

import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BRIDGE = ROOT / "benches" / "trim_logic.sp"
RTL = ROOT / "rtl" / "trim_search.sv"
OUTPUTS = [f"thr{bit}" for bit in range(4, -1, -1)] + [f"trim{bit}" for bit in range(4, -1, -1)] + ["rst_en", "done"]
RESISTOR = re.compile(r"^r\S*\s+(\S+)\s+(\S+)\s+\S+\s*$", re.I)
XSPICE = re.compile(r"^a\S*\s+(\[[^\]]*\]|\S+)\s+(\[[^\]]*\]|\S+)\s+(\S+)\s*$", re.I)
TESTBENCH = """\
`timescale 1ns / 1ps
module reset_levels;
    logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, hit = 1'b0;
    logic [4:0] thr, trim;
    logic rst_en, done;
    trim_search dut (.clk(clk), .rst_n(rst_n), .start(start), .hit(hit), .thr_code(5'd1),
                     .thr(thr), .trim(trim), .rst_en(rst_en), .done(done));
    initial begin
        #5 rst_n = 1'b0;
        #10 $display("reset %b %b %b %b", thr, trim, rst_en, done);
        $finish;
    end
endmodule
"""


def nodes(field):
    return field.strip("[]").split()


def bridge_reset_levels(text):
    """Level of each output pin of the bridge subcircuit while rstn is low, as 0 or 1.

    A pin reads 1 when its driver's input comes from a force_high gate with the reset, and 0
    when it comes straight from the logic, whose outputs are 0 until Icarus has run.
    """
    resistors, drivers, forced = {}, {}, set()
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith(("*", ".")):
            continue
        if line.lower().startswith("r"):
            match = RESISTOR.match(line)
            if not match:
                raise ValueError(f"cannot read resistor '{line}'")
            resistors[match.group(2)] = match.group(1)
        elif line.lower().startswith("a"):
            match = XSPICE.match(line)
            if not match:
                raise ValueError(f"cannot read element '{line}'")
            inputs, outputs, model = nodes(match.group(1)), nodes(match.group(2)), match.group(3)
            if model == "force_high":
                if len(outputs) != 1 or "dreset" not in inputs:
                    raise ValueError(f"force_high gate without the reset: '{line}'")
                forced.add(outputs[0])
            elif len(inputs) == len(outputs):
                drivers.update(zip(outputs, inputs))
    levels = {}
    for pin in OUTPUTS:
        source = drivers.get(resistors.get(pin, pin))
        if source is None:
            raise ValueError(f"output {pin} has no bridge behind it")
        levels[pin] = 1 if source in forced else 0
    return levels


def rtl_reset_levels(rtl=RTL):
    """Each output of trim_search held in reset, simulated in Icarus."""
    with tempfile.TemporaryDirectory() as folder:
        bench = Path(folder) / "reset_levels.sv"
        bench.write_text(TESTBENCH)
        program = Path(folder) / "reset_levels.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(program), str(bench), str(rtl)],
                       check=True, capture_output=True, text=True)
        result = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True)
    match = re.search(r"^reset ([01]{5}) ([01]{5}) ([01]) ([01])$", result.stdout, re.M)
    if not match:
        raise ValueError(f"no reset levels in the output of Icarus: {result.stdout!r}")
    bits = match.group(1) + match.group(2) + match.group(3) + match.group(4)
    return {pin: int(bit) for pin, bit in zip(OUTPUTS, bits)}


def mismatches(bridge_text, rtl=RTL):
    """Pins whose forced level in the bridge differs from the RTL's reset value."""
    bridge, logic = bridge_reset_levels(bridge_text), rtl_reset_levels(rtl)
    return {pin: (bridge[pin], logic[pin]) for pin in OUTPUTS if bridge[pin] != logic[pin]}
