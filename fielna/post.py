"""Figures from the vectors that a bench deck wrote: python3 -m fielna.post mu|settle|settle_first|loop|trim"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, spice, trim
from .measure import MeasureError
from .wrdata import WrdataError, read_wrdata

STAGES = (1, 2, 3)
CODES = range(16)
GAIN_STATES = (0, 1)  # gain control as the monitor sets it, and at its largest loss


class PostError(RuntimeError):
    pass


def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise PostError(f"{folder}: no such folder")
    return folder


def post_mu(folder):
    """Lowest mu over stages, codes and both gain-control states (settled, full loss)."""
    pattern = re.compile(r"^mu(_full)?_s(\d+)_c(\d+)\.txt$")
    found = {}
    for path in folder.iterdir():
        match = pattern.match(path.name)
        if match:
            found[(int(match.group(2)), int(match.group(3)), int(bool(match.group(1))))] = path
    expected = {(stage, code, state) for stage in STAGES for code in CODES for state in GAIN_STATES}
    missing = sorted(expected - set(found))
    if missing:
        names = ", ".join(_mu_name(*key) for key in missing[:6])
        raise PostError(f"{len(missing)} stability files missing: {names}")
    extra = sorted(set(found) - expected)
    if extra:
        raise PostError(f"unexpected stability files: {[found[key].name for key in extra]}")

    sets = {}
    for key in sorted(expected):
        freq, (s11, s21, s12, s22) = read_wrdata(found[key], 4, complex_values=True, min_rows=2)
        sets[key] = (freq, s11, s21, s12, s22)
    value, (stage, code, state), _ = measure.mu_min(sets)
    settled, _, _ = measure.mu_min({key: data for key, data in sets.items() if key[2] == 0})
    full, _, _ = measure.mu_min({key: data for key, data in sets.items() if key[2] == 1})
    return [("mu_min", value), ("mu_min_stage", stage), ("mu_min_code", code), ("mu_min_full_loss", state),
            ("mu_min_settled", settled), ("mu_min_at_full_loss", full)]


def _mu_name(stage, code, state):
    return f"mu{'_full' if state else ''}_s{stage}_c{code}.txt"


# gain-control settling: the steer offset within 3 mV of final, about 0.2 dB of stage gain
GAIN_TOLERANCE_V = 3e-3

# The settled values before PD rises are the mean over this window, and the window before it
# must agree within DRIFT_V, so that a receive slot too short for G to settle fails.
SLOT_WINDOW = 200e-9
DRIFT_V = 0.5e-3

STEER_LINES = (1, 2, 3)
PD_START = 1e-3


def steer_drop(time, current, offset, start, end, final_start):
    """How far a steer offset falls below its settled value within one phase, in V.

    The phase runs from `start` to `end`, and the settled values of supply current and offset
    are their means from `final_start` to `end`. The offset counts only from the moment the
    supply current first reaches half its settled value, since before that the stages have
    little gain. The window as long before the settled one must agree within DRIFT_V.
    """
    if not start < final_start < end:
        raise MeasureError("steer drop: windows out of order")
    span = end - final_start
    if final_start - span <= start:
        raise MeasureError("steer drop: phase too short for its settled window")
    final_current = measure.window_mean(time, current, final_start, end)
    settled = measure.window_mean(time, offset, final_start, end)
    before = measure.window_mean(time, offset, final_start - span, final_start)
    if abs(before - settled) > DRIFT_V:
        raise MeasureError(f"steer offset still drifts by {abs(before - settled) * 1e3:.2f} mV at the end of a phase")
    if not final_current > 0:
        raise MeasureError("settled supply current is not positive")
    half = measure.crossing_time(time, current, 0.5 * final_current, rising=True, start=start)
    if half is None or half >= final_start:
        raise MeasureError("supply current never reaches half its settled value")
    inside = (time > half) & (time <= end)
    lowest = min(float(np.min(offset[inside])), float(np.interp(half, time, offset)))
    return settled - lowest


def _wake_record(path):
    time, (current, v_pd, *offsets) = read_wrdata(path, 2 + len(STEER_LINES), min_rows=3)
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        raise PostError("SIGNOFF_VDD is not set, so the PD threshold is unknown")
    vdd = float(vdd)
    time = measure._finite("time", time, min_length=3)
    current = measure._finite("supply current", current, min_length=3)
    v_pd = measure._finite("v(pd)", v_pd, min_length=3)
    offsets = [measure._finite(f"steer offset {line}", offset, min_length=3)
               for line, offset in zip(STEER_LINES, offsets)]
    measure._rising("time", time)
    return time, current, v_pd, offsets, vdd


def _release_figures(time, current, v_pd, offsets, vdd):
    figures = [("settle_ns", measure.settling_ns(time, current, v_pd, vdd))]
    settle = [measure.settling_ns(time, offset, v_pd, vdd, tolerance=GAIN_TOLERANCE_V, name="steer offset")
              for offset in offsets]
    figures.append(("gain_settle_ns", max(settle)))
    return figures


def _release_drops(time, current, offsets, released):
    """Each steer line's fall below its setting from the release to the end of the record."""
    tail = 0.05 * (time[-1] - released)
    return [steer_drop(time, current, offset, released, time[-1], time[-1] - tail) for offset in offsets]


def post_settle(folder):
    time, current, v_pd, offsets, vdd = _wake_record(folder / "wake.txt")

    # Power-on with PD low, PD raised for the transmit slot, then the release. The receive slot
    # ends where PD leaves ground (a thousandth of vcc), since its edge couples into the steer
    # bases at once.
    middle = measure.crossing_time(time, v_pd, 0.5 * vdd, rising=True)
    if middle is None:
        raise MeasureError("v(pd) never rises through vcc/2, so the record holds no receive slot")
    low = np.nonzero((time < middle) & (v_pd <= PD_START * vdd))[0]
    if low.size == 0:
        raise MeasureError("v(pd) is never low before the transmit slot")
    raised = float(time[low[-1]])
    released = measure.crossing_time(time, v_pd, 0.5 * vdd, rising=False, start=middle)
    if released is None:
        raise MeasureError("v(pd) never falls through vcc/2 after the transmit slot")

    figures = _release_figures(time, current, v_pd, offsets, vdd)
    drops = []
    for line, offset, release in zip(STEER_LINES, offsets, _release_drops(time, current, offsets, released)):
        power_on = steer_drop(time, current, offset, time[0], raised, raised - SLOT_WINDOW)
        figures += [(f"steer_drop_power_on_g{line}_mv", power_on * 1e3),
                    (f"steer_drop_release_g{line}_mv", release * 1e3)]
        drops += [power_on, release]
    figures.append(("steer_drop_mv", max(drops) * 1e3))

    after = time >= released
    figures.append(("peak_ma", float(np.max(current[after])) * 1e3))
    return figures


# PD follows the supply up at power-on, so it must pass vcc/2 within this time of the start.
FIRST_RISE_S = 100e-9


def post_settle_first(folder):
    """The first release after a power-on with PD high, which no receive slot precedes."""
    time, current, v_pd, offsets, vdd = _wake_record(folder / "wake_first.txt")
    risen = measure.crossing_time(time, v_pd, 0.5 * vdd, rising=True)
    if risen is None or risen - time[0] > FIRST_RISE_S:
        raise MeasureError("v(pd) does not rise with the supply, so the part was not powered on in power-down")
    released = measure.crossing_time(time, v_pd, 0.5 * vdd, rising=False, start=risen)
    if released is None:
        raise MeasureError("v(pd) never falls through vcc/2 after power-on")
    if np.any(v_pd[(time > risen) & (time < released)] < 0.5 * vdd):
        raise MeasureError("v(pd) falls before the release, so the record holds a receive slot")

    figures = _release_figures(time, current, v_pd, offsets, vdd)
    drops = _release_drops(time, current, offsets, released)
    figures += [(f"steer_drop_g{line}_mv", drop * 1e3) for line, drop in zip(STEER_LINES, drops)]
    figures.append(("steer_drop_mv", max(drops) * 1e3))

    after = time >= released
    figures.append(("peak_ma", float(np.max(current[after])) * 1e3))
    return figures


def post_loop(folder):
    freq, (a, b, c, d) = read_wrdata(folder / "loop.txt", 4, complex_values=True, min_rows=2)
    margin, ugf = measure.phase_margin(freq, measure.tian_loop_gain(a, b, c, d))
    return [("pm_deg", margin), ("ugf_mhz", ugf / 1e6)]


def trim_currents(folder):
    """Stage and supply current of each code, from the stepped record of the trim_dac deck."""
    time, (stage, supply) = read_wrdata(Path(folder) / "trim.txt", 2, min_rows=16)
    if time[-1] < spice.trim_sweep_end() * (1 - 1e-6):
        raise PostError(f"trim.txt ends at {time[-1]:.4g} s, before the last code ({spice.trim_sweep_end():.4g} s)")
    return spice.code_means(time, stage), spice.code_means(time, supply)


def post_trim(folder):
    """Stage-current steps and spans, and the supply current at mid-scale against the trim target."""
    stage_current, supply_current = trim_currents(folder)
    figures = measure.trim_dac_figures(stage_current)
    try:
        distance = trim.target_distance_pct(supply_current[7], supply_current[8])
    except trim.TrimError as error:
        raise PostError(f"trim.txt: {error}")
    result = [(name, figures[name]) for name in ("step_max_pct", "span_down_pct", "span_up_pct")] + [
        ("supply_c7_ma", supply_current[7] * 1e3), ("supply_c8_ma", supply_current[8] * 1e3),
        ("target_error_pct", distance)]

    # The code the part trims to at this corner. Only the nominal part (tt) is held to one,
    # and elsewhere the target may lie beyond the readings, so then no code is printed.
    try:
        result.append(("trimmed_code", trim.pick_code(dict(enumerate(supply_current)), trim.TARGET_AMPS)))
    except trim.TrimError as error:
        print(f"trim.txt: no code at this corner: {error}", file=sys.stderr)
    return result


REDUCTIONS = {"mu": post_mu, "settle": post_settle, "settle_first": post_settle_first, "loop": post_loop,
              "trim": post_trim}


def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.6g}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in REDUCTIONS:
        print(f"usage: python3 -m fielna.post {'|'.join(REDUCTIONS)}", file=sys.stderr)
        return 2
    try:
        figures = REDUCTIONS[argv[0]](_folder())
    except (PostError, MeasureError, WrdataError) as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
