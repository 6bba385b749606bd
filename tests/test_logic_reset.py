import pytest

from benches import logic_reset

BRIDGE = logic_reset.BRIDGE.read_text()
RTL = logic_reset.RTL.read_text()


def test_bridge_forces_the_reset_levels_of_the_rtl():
    assert logic_reset.mismatches(BRIDGE) == {}


def test_bridge_levels_follow_the_force_gates():
    levels = logic_reset.bridge_reset_levels(BRIDGE)
    assert [levels[f"thr{bit}"] for bit in range(5)] == [1] * 5
    assert [levels[f"trim{bit}"] for bit in range(4, -1, -1)] == [1, 0, 0, 0, 0]
    assert levels["rst_en"] == 0 and levels["done"] == 0


def test_rtl_with_another_quiet_code_is_caught(tmp_path):
    changed = tmp_path / "trim_search.sv"
    changed.write_text(RTL.replace("QUIET_CODE  = 5'd31", "QUIET_CODE  = 5'd30"))
    assert logic_reset.rtl_reset_levels(changed)["thr0"] == 0
    assert logic_reset.mismatches(BRIDGE, changed) == {"thr0": (1, 0)}


def test_rtl_with_another_trim_centre_is_caught(tmp_path):
    changed = tmp_path / "trim_search.sv"
    changed.write_text(RTL.replace("TRIM_CENTRE = 5'd16", "TRIM_CENTRE = 5'd8"))
    assert logic_reset.mismatches(BRIDGE, changed) == {"trim4": (1, 0), "trim3": (0, 1)}


def test_bridge_without_a_force_gate_is_caught():
    lines = [line for line in BRIDGE.splitlines() if not line.startswith("aforce2 ")]
    assert logic_reset.mismatches("\n".join(lines)) == {"thr2": (0, 1)}


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("rt4 lt4 thr4 1k", "rt4 lt4"),
    lambda text: text.replace("aforce0 [dt0 dreset] ft0 force_high", "aforce0 [dt0 dclk] ft0 force_high"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("ahigh ")),
    lambda text: "",
])
def test_garbled_bridge_fails(edit):
    with pytest.raises(ValueError):
        logic_reset.bridge_reset_levels(edit(BRIDGE))
