import pytest

from benches import trim_flow
from benches.trim_flow import FlowError

# report_worst_slack lines as OpenROAD prints them, after a path report
TIMING = """\
Startpoint: thr[4]$_DFFE_PN1P_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: thr[4]$_DFFE_PN1P_ (rising edge-triggered flip-flop clocked by clk)
                                     0.145   slack (MET)

worst slack max {setup}
worst slack min {hold}
"""

# detailed router's DRC report, in the format of an early iteration on this design
VIOLATION = """\
violation type: Metal Spacing
\tsrcs: net:_068_
\tbbox = (91.5800, 93.3850) - (91.7800, 93.5150) on Layer Metal2
"""
SHORT = """\
violation type: Short
\tsrcs: net:_049_ net:_053_
\tbbox = (88.6950, 55.1200) - (88.9000, 55.2950) on Layer Metal3
"""


def test_slacks_read_by_side():
    text = TIMING.format(setup="4.6762", hold="0.1445")
    assert trim_flow.worst_slack(text, "max") == pytest.approx(4.6762)
    assert trim_flow.worst_slack(text, "min") == pytest.approx(0.1445)


def test_negative_slack_keeps_its_sign():
    text = TIMING.format(setup="-0.3125", hold="-0.0200")
    assert trim_flow.worst_slack(text, "max") == pytest.approx(-0.3125)
    assert trim_flow.worst_slack(text, "min") == pytest.approx(-0.02)


@pytest.mark.parametrize("first, second", [("0.4136", "0.1445"), ("0.1445", "0.4136")])
def test_two_slacks_give_the_worst_in_either_order(first, second):
    text = TIMING.format(setup="50.0", hold=first) + f"worst slack min {second}\n"
    assert trim_flow.worst_slack(text, "min") == pytest.approx(0.1445)


@pytest.mark.parametrize("first, second", [("-1.25", "2.5"), ("2.5", "-1.25")])
def test_negative_slack_wins_in_either_order(first, second):
    text = f"worst slack max {first}\nworst slack max {second}\n"
    assert trim_flow.worst_slack(text, "max") == pytest.approx(-1.25)


def test_missing_slack_fails():
    with pytest.raises(FlowError):
        trim_flow.worst_slack("worst slack max 4.68\n", "min")
    with pytest.raises(FlowError):
        trim_flow.worst_slack("", "max")


@pytest.mark.parametrize("value", ["INF", "-INF", "nan", "4.6x", "--"])
def test_garbled_slack_fails(value):
    with pytest.raises(FlowError):
        trim_flow.worst_slack(f"worst slack max {value}\n", "max")


def test_clean_route_has_no_violations():
    assert trim_flow.count_violations("") == 0
    assert trim_flow.count_violations("\n\n") == 0


def test_violations_counted():
    assert trim_flow.count_violations(VIOLATION) == 1
    assert trim_flow.count_violations(VIOLATION + SHORT + VIOLATION) == 3


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        trim_flow.count_violations(VIOLATION + "Segmentation fault\n")
    with pytest.raises(FlowError):
        trim_flow.count_violations(VIOLATION + SHORT.splitlines()[0] + "\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        trim_flow.read_report(tmp_path / "5_route_drc.rpt")
    (tmp_path / "5_route_drc.rpt").write_text(VIOLATION)
    assert trim_flow.count_violations(trim_flow.read_report(tmp_path / "5_route_drc.rpt")) == 1


# one corner's timing log, cut to its sections, as flow/timing.tcl prints it
LOG = """\
OpenROAD 26Q2
[INFO ORD-0030] Using 1 thread(s).
== annotation
Found {unannotated} unannotated drivers.
{pins}Found 0 partially unannotated drivers.
== unconnected
clkload0/Y
clkload1/Y
== check_setup
{problems}== paths
Startpoint: hit (input port clocked by clk)
                                     4.676   slack (MET)

== slack
worst slack max {setup}
worst slack min {hold}
== end
"""


def timing_log(setup="4.6762", hold="0.1445", pins=(" clkload0/Y", " clkload1/Y"), problems=""):
    return LOG.format(unannotated=len(pins), pins="".join(pin + "\n" for pin in pins),
                      problems=problems, setup=setup, hold=hold)


def test_timing_log_gives_setup_and_hold():
    slacks = trim_flow.check_timing_log(timing_log(setup="4.6762", hold="0.1445"))
    assert slacks["setup"] == pytest.approx(4.6762)
    assert slacks["hold"] == pytest.approx(0.1445)
    slacks = trim_flow.check_timing_log(timing_log(setup="0.1445", hold="-4.6762"))
    assert slacks["setup"] == pytest.approx(0.1445)
    assert slacks["hold"] == pytest.approx(-4.6762)


def test_path_report_slack_is_not_read():
    text = timing_log().replace("worst slack max 4.6762\n", "")
    with pytest.raises(FlowError):
        trim_flow.check_timing_log(text)


@pytest.mark.parametrize("section", trim_flow.SECTIONS)
def test_missing_section_fails(section):
    text = timing_log().replace(f"== {section}\n", "")
    with pytest.raises(FlowError):
        trim_flow.check_timing_log(text)


def test_sections_out_of_order_fail():
    text = timing_log().replace("== check_setup\n", "== swap\n")
    text = text.replace("== unconnected\n", "== check_setup\n").replace("== swap\n", "== unconnected\n")
    with pytest.raises(FlowError):
        trim_flow.check_timing_log(text)


def test_truncated_log_fails():
    text = timing_log()
    with pytest.raises(FlowError):
        trim_flow.check_timing_log(text[:text.index("== slack")])
    with pytest.raises(FlowError):
        trim_flow.check_timing_log("")


def test_check_setup_problem_fails():
    problem = "Warning: There are 2 unconstrained endpoints.\n  done\n  rst_en\n"
    with pytest.raises(FlowError, match="check_setup"):
        trim_flow.check_timing_log(timing_log(problems=problem))


def test_unconnected_drivers_may_lack_parasitics():
    assert trim_flow.check_timing_log(timing_log(pins=()))["setup"] == pytest.approx(4.6762)
    assert trim_flow.check_timing_log(timing_log(pins=(" clkload1/Y",)))["hold"] == pytest.approx(0.1445)


def test_driven_net_without_parasitics_fails():
    with pytest.raises(FlowError, match="parasitics"):
        trim_flow.check_timing_log(timing_log(pins=(" clkload0/Y", " input2/X")))


def test_partly_annotated_driver_fails():
    text = timing_log().replace("Found 0 partially unannotated drivers.\n",
                                "Found 1 partially unannotated drivers.\n hold58/X\n")
    with pytest.raises(FlowError, match="parasitics"):
        trim_flow.check_timing_log(text)


@pytest.mark.parametrize("report", [
    "Found 3 unannotated drivers.\n clkload0/Y\nFound 0 partially unannotated drivers.\n",
    "Found 0 unannotated drivers.\n",
    "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\nSegmentation fault\n",
    "Found some unannotated drivers.\nFound 0 partially unannotated drivers.\n",
    "",
])
def test_garbled_annotation_report_fails(report):
    with pytest.raises(FlowError):
        trim_flow.unannotated_drivers(report)


def test_annotation_report_lists_both_kinds():
    report = ("Found 1 unannotated drivers.\n clkload0/Y\n"
              "Found 2 partially unannotated drivers.\n input2/X\n hold58/X\n")
    assert trim_flow.unannotated_drivers(report) == ["clkload0/Y", "input2/X", "hold58/X"]


SPEF = """\
*SPEF "ieee 1481-1999"
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*D_NET net1 0.0021
*CAP
1 input2:X 0.0021
*END
"""


def test_capacitance_scaled_through_its_unit():
    slow = trim_flow.scale_capacitance(SPEF, 1.12)
    assert "*C_UNIT 1.12 PF\n" in slow
    assert slow.replace("*C_UNIT 1.12 PF", "*C_UNIT 1 PF") == SPEF
    assert "*C_UNIT 0.88 PF\n" in trim_flow.scale_capacitance(SPEF, 0.88)
    femto = SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 2 FF")
    assert "*C_UNIT 1.76 FF\n" in trim_flow.scale_capacitance(femto, 0.88)


def test_slow_corner_takes_the_larger_capacitance():
    assert trim_flow.CAPACITANCE["slow"] > 1 > trim_flow.CAPACITANCE["fast"]
    assert set(trim_flow.CAPACITANCE) == set(trim_flow.LIBRARIES)


@pytest.mark.parametrize("text", [
    SPEF.replace("*C_UNIT 1 PF\n", ""),
    SPEF.replace("*C_UNIT 1 PF\n", "*C_UNIT 1 PF\n*C_UNIT 1 PF\n"),
    SPEF.replace("*C_UNIT 1 PF", "*C_UNIT one PF"),
    SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 HENRY"),
    "",
])
def test_garbled_capacitance_unit_fails(text):
    with pytest.raises(FlowError):
        trim_flow.scale_capacitance(text, 1.12)
