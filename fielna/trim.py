"""Production trim: pick the bias code from the supply current read at each code."""

import argparse
import math
import sys

from . import TRIM_CODES

# Target supply current at 27 C and 2.0 V, the nominal typical part's mid-scale (mean of
# codes 7 and 8). The nominal part read 21.981 and 22.556 mA there in `signoff sim
# signoff/fielna.toml trim_dac --corner tt` (reduced bias extraction), once the servo's
# error amplifier ran at twice its first currents. When the trim_target row fails, set it
# again from that bench's supply_c7_ma and supply_c8_ma, a little under their mean, so that
# the nominal part keeps code 7.
TARGET_AMPS = 22.26e-3

# The target ties codes 7 and 8 of the nominal part, and ties go to the lower code.
NOMINAL_CODE = 7


class TrimError(ValueError):
    """The readings or the target do not allow a code to be chosen."""


def _reading(code, value):
    if isinstance(value, bool):
        raise TrimError(f"code {code}: reading {value!r} is not a current")
    if isinstance(value, str):
        try:
            value = float(value)
        except ValueError:
            raise TrimError(f"code {code}: reading {value!r} is not a number")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"code {code}: reading {value!r} is not a number")
    if not math.isfinite(value):
        raise TrimError(f"code {code}: reading {value} is not finite")
    if value < 0:
        raise TrimError(f"code {code}: reading {value} is negative")
    return value


def _code(code):
    if isinstance(code, bool):
        raise TrimError(f"code {code!r} is not an integer")
    if isinstance(code, str):
        try:
            code = int(code.strip(), 10)
        except ValueError:
            raise TrimError(f"code {code!r} is not an integer")
    if isinstance(code, float):
        if not code.is_integer():
            raise TrimError(f"code {code!r} is not an integer")
        code = int(code)
    if not isinstance(code, int):
        raise TrimError(f"code {code!r} is not an integer")
    if code not in TRIM_CODES:
        raise TrimError(f"code {code} is outside 0 to {TRIM_CODES[-1]}")
    return code


def check_readings(pairs):
    """Return the 16 readings in code order from (code, amps) pairs in any order."""
    readings = {}
    for code, value in pairs:
        code = _code(code)
        if code in readings:
            raise TrimError(f"code {code} is read twice")
        readings[code] = _reading(code, value)
    missing = [code for code in TRIM_CODES if code not in readings]
    if missing:
        raise TrimError(f"no reading for code(s) {', '.join(map(str, missing))}")
    currents = [readings[code] for code in TRIM_CODES]

    # A DAC that does not move, or a swapped bit, shows as a step well
    # below the mean. Half the mean step is the limit.
    mean_step = (currents[-1] - currents[0]) / (len(currents) - 1)
    if not mean_step > 0:
        raise TrimError("readings do not rise from code 0 to code 15")
    for code in TRIM_CODES[:-1]:
        step = currents[code + 1] - currents[code]
        if step < 0.5 * mean_step:
            raise TrimError(
                f"step from code {code} to {code + 1} is {step:.4g} A, "
                f"below half the mean step ({0.5 * mean_step:.4g} A)")
    return currents, mean_step


def pick_code(pairs, target):
    """Return the code whose reading is nearest the target current.

    `pairs` is an iterable of (code, amps) or a mapping code -> amps. Ties
    go to the lower code. Raises TrimError instead of returning a code when
    the readings are incomplete or garbled, do not rise, or the target lies
    more than half a step outside them.
    """
    if hasattr(pairs, "items"):
        pairs = pairs.items()
    target = _reading("target", target)
    if target == 0:
        raise TrimError("target current is zero")
    currents, mean_step = check_readings(pairs)

    low = currents[0] - 0.5 * mean_step
    high = currents[-1] + 0.5 * mean_step
    if target < low or target > high:
        raise TrimError(
            f"target {target:.6g} A is more than half a step outside the readings "
            f"({currents[0]:.6g} to {currents[-1]:.6g} A)")

    # Differences within a part in 1e12 of the target count as ties.
    tolerance = 1e-12 * target
    best = None
    for code in TRIM_CODES:
        distance = abs(currents[code] - target)
        if best is None or distance < best[1] - tolerance:
            best = (code, distance)
    return best[0]


def target_distance_pct(low, high, target=TARGET_AMPS):
    """Distance of the target from the mean of the readings at codes 7 and 8, in % of that mean."""
    low = _reading(7, low)
    high = _reading(8, high)
    target = _reading("target", target)
    if not high > low:
        raise TrimError(f"reading at code 8 ({high:.6g} A) is not above code 7 ({low:.6g} A)")
    middle = 0.5 * (low + high)
    return 100.0 * abs(target - middle) / middle


def read_readings_file(path):
    """Read 'code amps' lines; blank lines and '#' comments are ignored."""
    pairs = []
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise TrimError(f"{path}: {error.strerror}")
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.replace(",", " ").split()
        if len(words) != 2:
            raise TrimError(f"{path}:{number}: expected 'code amps', got {line!r}")
        pairs.append((words[0], words[1]))
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m fielna.trim",
        description="Pick the Fielna trim code from supply currents read at 27 C.")
    parser.add_argument("readings", help="file of 'code amps' lines, codes 0 to 15")
    parser.add_argument("--target", required=True, help="target supply current in A")
    args = parser.parse_args(argv)
    try:
        code = pick_code(read_readings_file(args.readings), args.target)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
