#!/usr/bin/env python3
"""Fielna transient gain at 145 GHz after power-down release, trimmed at 27 C."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fielna import production, spice  # noqa: E402
from fielna.measure import gain_db, tone_amplitude  # noqa: E402
from fielna.wrdata import read_wrdata  # noqa: E402

TONE_HZ = 145e9
TONE_DBM = -40.0
# power-on with PD high, before the monitor has made any reading
FIRST_RELEASE = spice.RAMP_TIME + spice.TRANSMIT_SLOT
TONE_DELAY = 200e-9
TONE_LENGTH = 1e-9
PERIODS = 20
MARK_LEAD = 10e-12


def source_emf_amplitude():
    # available power into 50 ohm: P = V^2 / (8 R)
    return (8 * 50 * 10 ** (TONE_DBM / 10) * 1e-3) ** 0.5


def amplify_deck(header, netlist, code, release=spice.PD_RELEASE, receive=True):
    # Without a maximum step ngspice takes a fiftieth of the saved span, about 8 ps, and
    # held the whole wake-up to it. The step may grow to 1 ns before the tone instead, and
    # two breakpoints 10 ps apart bring it down to a fraction of a period where the tone
    # starts, which a large step would jump. Once the tone runs the truncation-error control
    # takes about 25 points a period. Breakpoints inside the tone made the step collapse.
    # The radio frame before the release runs at the same maximum step.
    tone_start = release + TONE_DELAY
    stop = tone_start + TONE_LENGTH
    emf = source_emf_amplitude()
    body = spice.dut_body(header, netlist, code=code, ramp=True, pd_release=release, receive=receive,
                          rf_source=f"dc 0 sin(0 {emf:.6e} {TONE_HZ:.6e} {tone_start:.6e})")
    return (
        "Fielna transient gain at 145 GHz\n"
        + body
        + f"vmark mark 0 pwl(0 0 {tone_start - MARK_LEAD:.9e} 0 {tone_start:.9e} 0)\n"
        + "\n.control\n"
        + "save v(rfout)\n"
        + f"tran 1n {stop:.9e} {stop - 3 * PERIODS / TONE_HZ:.9e} 1n uic\n"
        + "wrdata amplify.txt v(rfout)\n"
        + ".endc\n.end\n"
    )


def _record(folder):
    time, (output,) = read_wrdata(folder / "amplify.txt", 1, min_rows=8 * PERIODS)
    return time, output


def main():
    runs, header_text = production.runs_from_environment()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    corner = production.corner_label(runs, header_text)
    code = runs.trim_code(header_text)

    header = runs.header_path(corner)
    folder = spice.prepare_folder(runs.folder / "amplify", runs.spiceinit)
    first = spice.prepare_folder(runs.folder / "amplify_first", runs.spiceinit)
    settled = spice.prepare_folder(runs.folder / "s21", runs.spiceinit)
    spice.run_decks([
        (amplify_deck(header, runs.netlist, code), folder, "amplify", ["amplify.txt"]),
        (amplify_deck(header, runs.netlist, code, FIRST_RELEASE, receive=False), first, "amplify",
         ["amplify.txt"]),
        (spice.s21_deck(header, runs.netlist, code, TONE_HZ, "Fielna S21 at 145 GHz, settled"), settled,
         "s21", ["s21.txt"]),
    ], limit=1)
    gain, first_gain = (
        gain_db(tone_amplitude(*_record(run), TONE_HZ, PERIODS), source_emf_amplitude())
        for run in (folder, first))
    s21 = spice.read_s21_db(settled, TONE_HZ)

    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"gain_db = {gain:.4f}")
    print(f"s21_db = {s21:.4f}")
    print(f"wake_gain_error_db = {abs(gain - s21):.4f}")
    print(f"first_gain_db = {first_gain:.4f}")
    print(f"first_gain_error_db = {abs(first_gain - s21):.4f}")
    print(f"trim_code = {code}")
    print(f"cpu_s = {end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    production.bench_main("amplify", main)
