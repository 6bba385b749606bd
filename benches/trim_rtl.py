"""Icarus benches of the trim search: the self-checking bench and the reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = Path("rtl/trim_search.sv")
BENCHES = (
    ("trim_search_tb", Path("tb/trim_search_tb.sv"), "failures"),
    ("trim_search_reset_tb", Path("tb/trim_search_reset_tb.sv"), "unknown_outputs"),
)
SHOWN_LINES = 20
COUNT = re.compile(r"\d+")


def figure_lines(text, name):
    """Every line of a log that prints the figure name."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=")
    return [line for line in text.splitlines() if pattern.match(line)]


def read_count(text, name):
    """The count of 'name = N', which must be the log's last line and printed once."""
    found = figure_lines(text, name)
    if not found:
        raise ValueError(f"no '{name} =' line")
    if len(found) > 1:
        raise ValueError(f"{len(found)} lines print '{name} ='")
    lines = [line for line in text.splitlines() if line.strip()]
    if lines[-1] != found[0]:
        raise ValueError(f"the run did not end with its '{name} =' line")
    value = found[0].split("=", 1)[1].strip()
    if not COUNT.fullmatch(value):
        raise ValueError(f"'{name}' is not a count: {value!r}")
    return int(value)


def reported_lines(text):
    """The failed checks and unknown outputs that a bench printed."""
    return [line for line in text.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]


def run_tool(command, log, cwd):
    """Runs a tool into a log file; a non-zero exit raises RuntimeError.

    The benches bound their own length in simulated time, so no wall-clock limit is set here.
    """
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise RuntimeError(f"{command[0]} could not run: {error}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} failed with exit {result.returncode}, see {log}")
    return result.stdout


def compile_bench(sources, program, root):
    run_tool(["iverilog", "-g2012", "-Wall", "-o", str(program)] + [str(source) for source in sources],
             program.with_suffix(".compile.log"), root)


def simulate(program):
    return run_tool(["vvp", "-n", str(program)], program.with_suffix(".log"), program.parent)


def run_bench(name, bench, figure, out, root):
    program = out / f"{name}.vvp"
    compile_bench([root / RTL, root / bench], program, root)
    text = simulate(program)
    return read_count(text, figure), reported_lines(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=ROOT)
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if args.out is None:
        print("trim_rtl: no output folder: set SIGNOFF_DIR or give --out", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)

    # both benches must run before any figure is printed
    figures = []
    try:
        for name, bench, figure in BENCHES:
            value, reported = run_bench(name, bench, figure, args.out.resolve(), args.root.resolve())
            for line in reported[:SHOWN_LINES]:
                print(f"{name}: {line}")
            if len(reported) > SHOWN_LINES:
                print(f"{name}: {len(reported) - SHOWN_LINES} more in {name}.log")
            figures.append((figure, value))
    except (RuntimeError, ValueError) as error:
        print(f"trim_rtl: {error}", file=sys.stderr)
        return 1

    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
