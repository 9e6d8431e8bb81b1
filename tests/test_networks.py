import re

import pytest

from conftest import CASES, ROOT

# a quarter wavelength of a 70 ohm line in the kit's stack at 145 GHz is about 120 pH
LONGEST_LINE = 150e-12

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def evaluate(value, params):
    value = value.strip()
    if value.startswith("{") and value.endswith("}"):
        expression = re.sub(r"([0-9.]+(?:e[+-]?\d+)?)([fpnum])\b",
                            lambda m: repr(number(m.group(0))), value[1:-1].lower())
        if re.search(r"[^\w\s.*/+()-]", expression):
            raise ValueError(f"unexpected expression: {value!r}")
        return float(eval(expression, {"__builtins__": {}}, params))
    return number(value)


def inductors(path):
    """(subcircuit, name, henries) of every inductor in a netlist, with its parameters at nominal."""
    params = {"l_scale": 1.0}
    subckt = None
    defaults = {}
    found = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):]):
                params[name.lower()] = evaluate(value, params)
        elif keyword == ".subckt":
            subckt = words[1]
            defaults = {name.lower(): evaluate(value, params)
                        for name, value in re.findall(r"(\w+)=(\S+)", line)}
        elif keyword.startswith(".ends"):
            subckt, defaults = None, {}
        elif keyword.startswith("l"):
            if len(words) != 4:
                raise ValueError(f"{path.name}: inductor line not understood: {raw!r}")
            found.append((subckt, words[0], evaluate(words[3], {**params, **defaults})))
    return found


def test_every_line_of_the_top_netlist_is_drawable():
    lines = inductors(ROOT / "cells" / "fielna.spice")
    assert len(lines) >= 20
    too_long = [(subckt, name, value) for subckt, name, value in lines if value > LONGEST_LINE]
    assert not too_long


def test_a_long_stub_is_found():
    lines = inductors(CASES / "long_stub.spice")
    values = {name: value for _, name, value in lines}
    assert values["lfeed"] == pytest.approx(2154.5e-12)
    assert values["lsup"] == pytest.approx(2 * 40.9e-12)
    assert values["lret"] == pytest.approx(1.5 * 2.5e-12)
    assert [name for _, name, value in lines if value > LONGEST_LINE] == ["lfeed"]


def test_a_garbled_inductor_fails(tmp_path):
    deck = tmp_path / "garbled.spice"
    deck.write_text("* garbled\nlbad a b 12 pico\n")
    with pytest.raises(ValueError):
        inductors(deck)
    deck.write_text("* garbled\nlbad a b twelve\n")
    with pytest.raises(ValueError):
        inductors(deck)
