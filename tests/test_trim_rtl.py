import re
import shutil

import pytest

from benches import trim_rtl

LOG = """\
FAIL search 12 (offset 250 uV, noise 0 uV, code 11): trim 16, expected 15
trim_search_tb: 297 searches, 77612 checks
failures = 3
"""

def test_count_is_read():
    assert trim_rtl.read_count(LOG, "failures") == 3
    assert trim_rtl.read_count("unknown_outputs = 17\n", "unknown_outputs") == 17
    assert trim_rtl.read_count("unknown_outputs = 0\n\n", "unknown_outputs") == 0


def test_figures_are_not_confused():
    text = "unknown_outputs = 5\nfailures = 2\n"
    assert trim_rtl.read_count(text.splitlines()[1], "failures") == 2
    with pytest.raises(ValueError):
        trim_rtl.read_count(text, "unknown_outputs")


def test_missing_line_fails():
    with pytest.raises(ValueError):
        trim_rtl.read_count(LOG.replace("failures = 3", "failures 3"), "failures")
    with pytest.raises(ValueError):
        trim_rtl.read_count("", "failures")


@pytest.mark.parametrize("value", ["x", "", "3.0", "-1", "3 4", "0x3", "3e0"])
def test_garbled_count_fails(value):
    with pytest.raises(ValueError):
        trim_rtl.read_count(f"failures = {value}\n", "failures")


def test_two_lines_fail():
    with pytest.raises(ValueError):
        trim_rtl.read_count("failures = 0\nfailures = 0\n", "failures")
    with pytest.raises(ValueError):
        trim_rtl.read_count(LOG + "failures = 0\n", "failures")


def test_run_without_its_final_line_fails():
    with pytest.raises(ValueError):
        trim_rtl.read_count(LOG + "trim_search_tb.sv:40: $finish called at 1000 (1ps)\n", "failures")


def test_failed_checks_are_reported():
    assert trim_rtl.reported_lines(LOG) == [LOG.splitlines()[0]]


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; logic a = ; endmodule\n")
    with pytest.raises(RuntimeError):
        trim_rtl.compile_bench([source], tmp_path / "broken.vvp", tmp_path)


def test_simulator_error_fails(tmp_path):
    program = tmp_path / "garbled.vvp"
    program.write_text("not a program\n")
    with pytest.raises(RuntimeError):
        trim_rtl.simulate(program)


def test_bench_without_figure_fails(tmp_path, capsys):
    root = tmp_path / "project"
    for path in [trim_rtl.RTL] + [bench for _, bench, _ in trim_rtl.BENCHES]:
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(trim_rtl.ROOT / path, root / path)
    bench = root / trim_rtl.BENCHES[1][1]
    bench.write_text(bench.read_text().replace('$display("unknown_outputs = %0d", unknown_outputs);', ""))
    assert trim_rtl.main(["--root", str(root), "--out", str(tmp_path / "out")]) != 0
    assert "=" not in capsys.readouterr().out


def test_product_rtl_passes(tmp_path, capsys):
    assert trim_rtl.main(["--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert trim_rtl.read_count(out[-2], "failures") == 0
    assert trim_rtl.read_count(out[-1], "unknown_outputs") == 0
    log = (tmp_path / "trim_search_tb.log").read_text()
    assert "FAIL" not in log
    summary = re.search(r"trim_search_tb: (\d+) searches, (\d+) checks", log)
    assert int(summary.group(1)) > 250 and int(summary.group(2)) > 50000
