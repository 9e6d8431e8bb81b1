import math
import random
import subprocess
import sys

import pytest

from fielna import trim
from fielna.trim import TrimError, pick_code, read_readings_file

from conftest import ROOT

# Stage current of 29 fixed plus code units, 0.1 mA a unit
UNIT = 1e-4


def linear(offset=29):
    return {code: (offset + code) * UNIT for code in range(16)}


def test_known_answers():
    readings = linear()
    assert pick_code(readings, 36.4 * UNIT) == 7
    assert pick_code(readings, 36.6 * UNIT) == 8
    assert pick_code(readings, 29.0 * UNIT) == 0
    assert pick_code(readings, 44.0 * UNIT) == 15
    assert pick_code(readings, 43.2 * UNIT) == 14


def test_ends_within_half_step():
    readings = linear()
    assert pick_code(readings, 28.6 * UNIT) == 0
    assert pick_code(readings, 44.4 * UNIT) == 15


def test_tie_goes_to_lower_code_in_either_order():
    readings = {code: float(code + 1) for code in range(16)}
    target = 8.5  # codes 7 and 8 tie exactly
    assert pick_code(readings, target) == 7
    assert pick_code(list(reversed(list(readings.items()))), target) == 7
    assert pick_code([(8, 9.0), (7, 8.0)] + [(c, float(c + 1)) for c in range(16) if c not in (7, 8)], target) == 7


def test_shuffled_order():
    pairs = list(linear().items())
    rng = random.Random(5)
    for _ in range(5):
        rng.shuffle(pairs)
        assert pick_code(pairs, 33.2 * UNIT) == 4


def test_unequal_steps():
    currents = [1.00, 1.03, 1.05, 1.08, 1.10, 1.14, 1.17, 1.20, 1.22, 1.26, 1.29, 1.31, 1.35, 1.37, 1.41, 1.44]
    readings = dict(enumerate(currents))
    assert pick_code(readings, 1.215) == 8
    assert pick_code(readings, 1.105) == 4


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), -1e-3, "abc", "", "1e-3x", True, [1.0]])
def test_unreadable_reading(bad):
    readings = linear()
    readings[5] = bad
    with pytest.raises(TrimError):
        pick_code(readings, 36.5 * UNIT)


def test_missing_reading():
    readings = linear()
    del readings[11]
    with pytest.raises(TrimError, match="11"):
        pick_code(readings, 36.5 * UNIT)


def test_duplicated_reading():
    pairs = list(linear().items()) + [(3, 32 * UNIT)]
    with pytest.raises(TrimError, match="twice"):
        pick_code(pairs, 36.5 * UNIT)


@pytest.mark.parametrize("code", [-1, 16, 2.5, "x", None])
def test_code_out_of_range(code):
    pairs = list(linear().items())
    pairs[3] = (code, pairs[3][1])
    with pytest.raises(TrimError):
        pick_code(pairs, 36.5 * UNIT)


def test_all_equal_readings():
    # reference missing: every code reads the same
    with pytest.raises(TrimError):
        pick_code({code: 3.65e-3 for code in range(16)}, 3.65e-3)


def test_all_zero_readings():
    with pytest.raises(TrimError):
        pick_code({code: 0.0 for code in range(16)}, 3.65e-3)


def test_msb_pair_swapped():
    readings = linear()
    readings[7], readings[8] = readings[8], readings[7]
    with pytest.raises(TrimError, match="step"):
        pick_code(readings, 36.5 * UNIT)


def test_falling_readings():
    readings = {code: (44 - code) * UNIT for code in range(16)}
    with pytest.raises(TrimError):
        pick_code(readings, 36.5 * UNIT)


def test_target_one_step_beyond_each_end():
    readings = linear()
    with pytest.raises(TrimError, match="outside"):
        pick_code(readings, 45.0 * UNIT)
    with pytest.raises(TrimError, match="outside"):
        pick_code(readings, 28.0 * UNIT)


def test_reference_low_part_out_of_reach():
    # reference 22 % low: code 15 reads 0.94 of the target
    target = 3.65e-3
    readings = {code: 0.94 * target * (29 + code) / 44 for code in range(16)}
    with pytest.raises(TrimError):
        pick_code(readings, target)


@pytest.mark.parametrize("target", [float("nan"), -1.0, 0.0, "amps"])
def test_bad_target(target):
    with pytest.raises(TrimError):
        pick_code(linear(), target)


def _cli(tmp_path, text, target):
    path = tmp_path / "readings.txt"
    path.write_text(text)
    return subprocess.run([sys.executable, "-m", "fielna.trim", str(path), "--target", str(target)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_prints_code(tmp_path):
    text = "# code amps\n" + "".join(f"{code} {(29 + code) * UNIT:.6e}\n" for code in reversed(range(16)))
    result = _cli(tmp_path, text, 3.42e-3)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "5"


def test_cli_fails_on_garbled_line(tmp_path):
    text = "".join(f"{code} {(29 + code) * UNIT:.6e}\n" for code in range(16)) + "16\n"
    result = _cli(tmp_path, text, 3.34e-3)
    assert result.returncode != 0
    assert result.stdout.strip() == ""


def test_cli_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "fielna.trim", str(tmp_path / "none.txt"), "--target", "1e-3"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0


def test_readings_file_parser(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("0 1e-3\n\n1, 2e-3  # comment\n")
    assert read_readings_file(path) == [("0", "1e-3"), ("1", "2e-3")]


def test_target_distance_known_answer():
    assert trim.target_distance_pct(10e-3, 12e-3, 11.055e-3) == pytest.approx(0.5, rel=1e-9)
    assert trim.target_distance_pct(10e-3, 12e-3, 11e-3) == pytest.approx(0.0, abs=1e-12)


def test_target_distance_either_side():
    above = trim.target_distance_pct(10e-3, 12e-3, 11.11e-3)
    below = trim.target_distance_pct(10e-3, 12e-3, 10.89e-3)
    assert above == pytest.approx(1.0) and below == pytest.approx(1.0)


def test_target_distance_refuses_garbled_readings():
    for low, high in (("ten", 12e-3), (float("nan"), 12e-3), (-10e-3, 12e-3), (12e-3, 10e-3)):
        with pytest.raises(trim.TrimError):
            trim.target_distance_pct(low, high, 11e-3)


def test_target_constant_is_a_plain_current():
    assert isinstance(trim.TARGET_AMPS, float) and 1e-3 < trim.TARGET_AMPS < 0.1
    assert trim.NOMINAL_CODE in range(16)
