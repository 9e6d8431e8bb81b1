import math

import pytest

from layout import devices, inductance

CASES = "tests/cases/layout"


def grover(length_um, width_um):
    """Grover's long thin strip, in pH."""
    return 2e-7 * length_um * 1e-6 * (math.log(2 * length_um / width_um) + 0.5 + width_um / (3 * length_um)) * 1e12


def test_long_strip_matches_grover():
    assert inductance.strip(1000, 1) == pytest.approx(grover(1000, 1), rel=1e-3)
    assert inductance.strip(10, 1) == pytest.approx(7.06, abs=0.05)


def test_strip_grows_faster_than_its_length_and_falls_with_width():
    assert inductance.strip(2000, 1) > 2 * inductance.strip(1000, 1)
    assert inductance.strip(3, 12) < inductance.strip(12, 3)
    assert inductance.strip(3, 12) < inductance.strip(3, 6)


def test_zero_length_and_bad_width():
    assert inductance.strip(0, 5) == 0.0
    with pytest.raises(ValueError):
        inductance.strip(3, 0)
    with pytest.raises(ValueError):
        inductance.strip(-1, 3)


def test_stack_heights_and_climb():
    stack = inductance.read_stack(f"{CASES}/stack.itf")
    assert stack["metal1"] == 0.9
    assert stack["metal5"] == 1.5
    assert inductance.climb_height(stack, "metal1", "metal3") == pytest.approx(1.9)
    with pytest.raises(ValueError):
        inductance.climb_height(stack, "metal3", "metal1")


def test_stack_with_a_missing_metal_fails():
    with pytest.raises(ValueError, match="metal3"):
        inductance.read_stack(f"{CASES}/no_metal3.itf")


def test_paths_add_in_series():
    stack = inductance.read_stack(f"{CASES}/stack.itf")
    rows, totals = inductance.estimate(inductance.read_paths(f"{CASES}/stage.paths"), stack)
    assert totals["gnd_rf"] == pytest.approx(grover(1000, 1), rel=1e-3)
    climb = inductance.strip(1.9, 1)
    assert totals["cb_base"] == pytest.approx(inductance.strip(10, 1) + climb)
    assert rows[2][3] == pytest.approx(1.9)


def test_garbled_or_missing_paths_fail():
    with pytest.raises(ValueError, match="not a number"):
        inductance.read_paths(f"{CASES}/garbled.paths")
    with pytest.raises(FileNotFoundError):
        inductance.read_paths(f"{CASES}/none.paths")


def test_stage_netlist_is_read_with_sizes():
    name, ports, parts = devices.read_netlist("cells/cascode.spice")
    assert name == "cascode"
    assert ports[:2] == ["in", "out"] and ports[-1] == "gnd"
    table = {part[0]: part for part in parts}
    assert table["xqce"][1] == "npn13G2" and table["xqce"][3]["Nx"] == "4"
    assert table["xrb"][2] == ["vbias", "feed", "gnd"]
    pcell, values = devices.pcell_params("rppd", table["xrb"][3])
    assert pcell == "rppd" and values == {"w": "1u", "l": "8u", "b": "0"}


def test_ideal_or_unknown_elements_fail():
    with pytest.raises(ValueError, match="ideal"):
        devices.read_netlist(f"{CASES}/ideal.spice")
    with pytest.raises(ValueError, match="unknown model"):
        devices.read_netlist(f"{CASES}/unknown.spice")


def test_a_second_subcircuit_fails():
    with pytest.raises(ValueError, match="more than one"):
        devices.read_netlist(f"{CASES}/two.spice")


def test_both_stages_read_with_the_steering_device():
    for cell, nx in (("cascode", "4"), ("cascode_in", "1")):
        _, ports, parts = devices.read_netlist(f"cells/{cell}.spice")
        table = {part[0]: part for part in parts}
        assert table["xqg"][1] == "npn13G2" and table["xqg"][3]["Nx"] == nx
        assert table["xqg"][2] == ["supply", "steer", "mid", "gnd"]
        assert "vgain" in ports and "xcsteer" in table
