#!/usr/bin/env python3
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

DESIGN = "trim_search"
PLATFORM = "ihp-sg13g2"
CORES = 2
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# The kit's extraction rules are nominal, and its min and max rule sets put wire capacitance
# about 11 % either side. The slow corner is timed with 12 % more and the fast one with 12 % less,
# as the sign-off timing check does.
CAPACITANCE = {"slow": 1.12, "fast": 0.88}
CHECKS = {"setup": "max", "hold": "min"}
SECTIONS = ("annotation", "unconnected", "check_setup", "paths", "slack", "end")


class FlowError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def split_sections(text):
    """Text under each '== NAME' line of the timing log, which must hold every section in order."""
    names = re.findall(r"^== (\S+)[ \t]*$", text, re.MULTILINE)
    if tuple(names) != SECTIONS:
        raise FlowError(f"timing log has sections {names}, expected {list(SECTIONS)}")
    parts = re.split(r"^== \S+[ \t]*$\n?", text, flags=re.MULTILINE)
    return dict(zip(SECTIONS, parts[1:]))


def worst_slack(text, side):
    """Lowest 'worst slack max|min X' line of an OpenSTA report, in ns."""
    values = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
    if not values:
        raise FlowError(f"no 'worst slack {side}' line in the timing report")
    slacks = []
    for value in values:
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"unreadable {side} slack '{value}'") from None
        # an unconstrained design reports INF, which is no slack at all
        if not math.isfinite(slack):
            raise FlowError(f"unreadable {side} slack '{value}'")
        slacks.append(slack)
    return min(slacks)


def unannotated_drivers(text):
    """Driver pins that report_parasitic_annotation lists as wholly or partly without parasitics."""
    pins = []
    lines = [line for line in text.splitlines() if line.strip()]
    for kind in ("unannotated", "partially unannotated"):
        if not lines:
            raise FlowError(f"no count of {kind} drivers in the annotation report")
        match = re.fullmatch(rf"Found (\d+) {kind} drivers\.", lines.pop(0).strip())
        if not match:
            raise FlowError(f"no count of {kind} drivers in the annotation report")
        count = int(match[1])
        listed = lines[:count]
        if len(listed) < count or any(not line.startswith(" ") for line in listed):
            raise FlowError(f"the annotation report counts {count} {kind} drivers but lists fewer")
        pins += [line.strip() for line in listed]
        del lines[:count]
    if lines:
        raise FlowError(f"unexpected line in the annotation report: {lines[0]!r}")
    return pins


def check_timing_log(text):
    """Worst setup and hold slack of one corner's log, after checking its parasitics and constraints."""
    sections = split_sections(text)
    unconnected = set(sections["unconnected"].split())
    missing = [pin for pin in unannotated_drivers(sections["annotation"]) if pin not in unconnected]
    if missing:
        raise FlowError(f"{len(missing)} driven nets have no parasitics, such as {missing[0]}")
    if sections["check_setup"].strip():
        first = sections["check_setup"].strip().splitlines()[0]
        raise FlowError(f"check_setup reports a problem: {first}")
    return {check: worst_slack(sections["slack"], side) for check, side in CHECKS.items()}


def scale_capacitance(text, factor):
    """SPEF text with every capacitance multiplied by factor, through its C_UNIT line."""
    units = re.findall(r"^\*C_UNIT (\S+) (PF|FF)\s*$", text, re.MULTILINE)
    if len(units) != 1:
        raise FlowError(f"the SPEF has {len(units)} readable C_UNIT lines, expected one")
    try:
        scale = float(units[0][0]) * factor
    except ValueError:
        raise FlowError(f"unreadable C_UNIT '{units[0][0]}' in the SPEF") from None
    return re.sub(r"^\*C_UNIT \S+ ", f"*C_UNIT {scale:.6g} ", text, count=1, flags=re.MULTILINE)


def count_violations(text):
    """Violations listed in the detailed router's DRC report."""
    violations = 0
    boxes = 0
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            violations += 1
        elif line.startswith("bbox ="):
            boxes += 1
        elif not line.startswith("srcs:"):
            raise FlowError(f"unexpected line in the DRC report: {line!r}")
    if boxes != violations:
        raise FlowError(f"DRC report lists {violations} violations but {boxes} boxes")
    return violations


def flow_home():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    return Path(os.environ["FLOW_HOME"])


def run(command, log, **options):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} stopped with exit code {result.returncode}, see {log}")


def run_flow(root, work, logs):
    command = [
        "make", "-f", str(flow_home() / "Makefile"),
        f"DESIGN_CONFIG={root / 'flow' / 'config.mk'}",
        f"WORK_HOME={work}",
        f"NUM_CORES={CORES}",
    ]
    # make runs inside the work folder, so that the tools' scratch files stay there. KLayout's
    # settings and the report images' runtime folder would otherwise go to the home folder and /tmp.
    runtime = work / "runtime"
    runtime.mkdir(mode=0o700)
    environment = dict(os.environ, KLAYOUT_HOME=str(work / "klayout"), XDG_RUNTIME_DIR=str(runtime))
    run(command, logs / "flow.log", cwd=work, env=environment)


def time_corner(root, results, logs, corner):
    spef = logs / f"{corner}.spef"
    nominal = read_report(results / "6_final.spef")
    spef.write_text(scale_capacitance(nominal, CAPACITANCE[corner]))
    environment = dict(
        os.environ,
        RESULTS_DIR=str(results),
        LIB_FILE=str(flow_home() / "platforms" / PLATFORM / "lib" / LIBRARIES[corner]),
        SDC_FILE=str(root / "flow" / "constraint.sdc"),
        SPEF_FILE=str(spef),
    )
    log = logs / f"timing_{corner}.log"
    openroad = os.environ.get("OPENROAD_EXE", "openroad")
    run([openroad, "-no_init", "-threads", "1", "-exit", str(root / "flow" / "timing.tcl")],
        log, env=environment, cwd=logs)
    try:
        return check_timing_log(read_report(log))
    except FlowError as error:
        raise FlowError(f"{corner} corner: {error}, see {log}") from None


def main():
    root = Path.cwd()
    work = root / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    logs = Path(os.environ.get("SIGNOFF_DIR", work))
    logs.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    run_flow(root, work, logs)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    if not (results / "6_final.odb").is_file():
        raise FlowError(f"the flow left no {results / '6_final.odb'}")

    slacks = {check: [] for check in CHECKS}
    for corner in LIBRARIES:
        for check, slack in time_corner(root, results, logs, corner).items():
            slacks[check].append(slack)
    violations = count_violations(read_report(reports / "5_route_drc.rpt"))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(logs / "flow.log", "a") as stream:
        stream.write(f"\nwall {time.monotonic() - start:.0f} s, "
                     f"cpu {usage.ru_utime + usage.ru_stime:.0f} s\n")

    print(f"setup_slack_ns = {min(slacks['setup']):.3f}")
    print(f"hold_slack_ns = {min(slacks['hold']):.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"trim_flow: {error}", file=sys.stderr)
        sys.exit(1)
