"""Figures from the vectors that a bench deck wrote: python3 -m fielna.post mu|settle|loop|trim"""

import os
import re
import sys
from pathlib import Path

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


def post_settle(folder):
    time, (current, v_pd, offset) = read_wrdata(folder / "wake.txt", 3, min_rows=3)
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        raise PostError("SIGNOFF_VDD is not set, so the PD threshold is unknown")
    return [("settle_ns", measure.settling_ns(time, current, v_pd, float(vdd))),
            ("gain_settle_ns", measure.settling_ns(time, offset, v_pd, float(vdd), tolerance=GAIN_TOLERANCE_V,
                                                   name="steer offset"))]


def post_loop(folder):
    freq, (a, b, c, d) = read_wrdata(folder / "loop.txt", 4, complex_values=True, min_rows=2)
    margin, ugf = measure.phase_margin(freq, measure.tian_loop_gain(a, b, c, d))
    return [("pm_deg", margin), ("ugf_mhz", ugf / 1e6)]


def trim_currents(folder):
    """Stage and supply current of each code, from the stepped record of the trim_dac deck."""
    time, (stage, supply) = read_wrdata(Path(folder) / "trim.txt", 2, min_rows=16)
    if time[-1] < spice.trim_sweep_end() * (1 - 1e-6):
        raise PostError(f"trim.txt ends at {time[-1]:.4g} s, before the last code ({spice.trim_sweep_end():.4g} s)")
    stage_current = [measure.window_mean(time, stage, *spice.code_window(code)) for code in CODES]
    supply_current = [measure.window_mean(time, supply, *spice.code_window(code)) for code in CODES]
    return stage_current, supply_current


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


REDUCTIONS = {"mu": post_mu, "settle": post_settle, "loop": post_loop, "trim": post_trim}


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
