import subprocess
import sys

import pytest

from layout import reduction

from conftest import CASES, ROOT

FINGERS = CASES / "reduction" / "fingers.spice"


def reduce_case(name):
    path = CASES / "reduction" / name
    return reduction.reduce_netlist(path.read_text(), path)


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "XRC":
            found[words[0]] = (words[1:], dict(word.split("=") for word in words if "=" in word))
    return found


def test_fingers_merge_in_both_orientations():
    text, counts = reduce_case("fingers.spice")
    found = devices(text)
    nodes, parameters = found["X0"]
    assert nodes[:5] == ["a", "b", "vcc", "vcc", "sg13_hv_pmos"]
    assert parameters["ng"] == "4"
    assert reduction.number(parameters["w"]) == pytest.approx(40e-6)
    assert reduction.number(parameters["l"]) == pytest.approx(5e-6)
    # the turned fingers bring their source area to the drain of the merged device
    assert reduction.number(parameters["ad"]) == pytest.approx(4e-12)
    assert reduction.number(parameters["as"]) == pytest.approx(8e-12)
    assert reduction.number(parameters["pd"]) == pytest.approx(16e-6)
    assert reduction.number(parameters["ps"]) == pytest.approx(24e-6)
    assert parameters["pre_layout"] == "0"
    assert not {"X1", "X2", "X3"} & set(found)
    assert counts["mos_in"] == 7 and counts["mos_out"] == 3


def test_other_length_and_other_devices_are_kept():
    text, _ = reduce_case("fingers.spice")
    found = devices(text)
    assert found["X4"][1]["ng"] == "1"
    assert reduction.number(found["X4"][1]["l"]) == pytest.approx(1e-6)
    assert found["X6"][0][:4] == ["b", "gnd", "gnd", "gnd"]
    assert "X7 b a gnd rppd l=32u w=1u b=0" in text.splitlines()
    assert "Rfloat0 net_1 0 1e15" in text.splitlines()


def test_shorted_dummies_and_small_capacitors_are_dropped():
    text, counts = reduce_case("fingers.spice")
    found = devices(text)
    assert "X5" not in found and "X8" not in found
    assert counts["dummies"] == 2 and counts["mos_dummies"] == 1
    assert "Cw0" in found and "Cw2" in found and "Cw1" not in found
    assert counts["caps_in"] == 3 and counts["caps_out"] == 2
    assert counts["cap_out"] / counts["cap_in"] == pytest.approx(2.1 / 2.15)


def test_reduced_netlist_is_one_subcircuit():
    text, _ = reduce_case("fingers.spice")
    lines = text.splitlines()
    assert lines[0] == ".subckt pair vcc gnd a b"
    assert lines[-1] == ".ends pair"


def test_garbled_value_fails():
    with pytest.raises(reduction.ReductionError, match="garbled.spice:3"):
        reduce_case("garbled.spice")


def test_unknown_line_fails():
    with pytest.raises(reduction.ReductionError, match="M1"):
        reduce_case("unknown.spice")


def test_mos_without_length_fails():
    text = ".subckt x a b c\nX0 a b c c sg13_hv_nmos w=1u\n.ends x\n"
    with pytest.raises(reduction.ReductionError, match="without l"):
        reduction.reduce_netlist(text)


def test_missing_ends_fails():
    text = ".subckt x a b\nCw0 a b 1f\n"
    with pytest.raises(reduction.ReductionError):
        reduction.reduce_netlist(text)


def run(*args):
    return subprocess.run([sys.executable, "layout/reduction.py", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_writes_and_prints_the_counts(tmp_path):
    result = run(FINGERS, tmp_path / "out" / "pair.spice")
    assert result.returncode == 0, result.stderr
    assert "MOS 7 -> 3" in result.stdout and "97.7 % of the capacitance" in result.stdout
    assert ".ends pair" in (tmp_path / "out" / "pair.spice").read_text()


def test_command_fails_on_a_garbled_line(tmp_path):
    result = run(CASES / "reduction" / "garbled.spice", tmp_path / "pair.spice")
    assert result.returncode != 0 and "two_fF" in result.stderr
    assert not (tmp_path / "pair.spice").exists()


def test_command_fails_on_a_missing_file(tmp_path):
    result = run(tmp_path / "none.spice", tmp_path / "pair.spice")
    assert result.returncode != 0 and "none.spice" in result.stderr


def test_line_after_the_subcircuit_fails():
    text = ".subckt x a b\nCw0 a b 1f\n.ends x\n.end\n"
    assert reduction.reduce_netlist(text)[1]["caps_out"] == 1
    with pytest.raises(reduction.ReductionError, match="after .ends"):
        reduction.reduce_netlist(".subckt x a b\n.ends x\nCw1 a b 1f\n")
