#!/usr/bin/env python3
"""Fielna S-parameters and noise after the 27 C production trim, one corner or sample."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fielna import production, spice, trim  # noqa: E402
from fielna.measure import MeasureError, noise_figure_db  # noqa: E402

UNTRIMMED_CODE = 8
F_CENTRE = 145e9


class Runs(production.Runs):
    """Trim runs plus the small-signal runs of this bench."""

    def small_signal(self, points):
        jobs = []
        for label, code in dict.fromkeys(points):
            folder = spice.prepare_folder(self.folder / f"sp_{label}_c{code}", self.spiceinit)
            deck = spice.small_signal_deck(self.header_path(label), self.netlist, code,
                                           f"Fielna S-parameters and noise, {label} part, code {code}")
            jobs.append((deck, folder, "sp", ["sp.txt", "noise.txt"]))
        spice.run_decks(jobs, limit=1)
        return {point: small_signal_figures(self.folder / f"sp_{point[0]}_c{point[1]}") for point in points}


def small_signal_figures(folder):
    freq, s11, s21, _, _, inoise = spice.read_small_signal(folder)
    centre = np.nonzero(np.isclose(freq, F_CENTRE, rtol=0, atol=1.0))[0]
    if centre.size != 1:
        raise MeasureError(f"{folder}: no point at 145 GHz")
    s21_db = 20 * np.log10(np.abs(s21))
    s11_db = 20 * np.log10(np.abs(s11))
    return {
        "s21_min_db": float(np.min(s21_db)),
        "s11_max_db": float(np.max(s11_db)),
        "nf_max_db": float(np.max(noise_figure_db(inoise))),
        "s21_145_db": float(s21_db[centre[0]]),
    }


def main():
    runs, header_text = production.runs_from_environment(Runs)
    corner = production.corner_label(runs, header_text)
    code = runs.trim_code(header_text)
    typical = runs.nominal_part(header_text)
    code_typical = trim.NOMINAL_CODE

    results = runs.small_signal([(corner, code), (typical, code_typical),
                                 (corner, UNTRIMMED_CODE), (typical, UNTRIMMED_CODE)])
    trimmed = results[(corner, code)]
    figures = [
        ("s21_min_db", trimmed["s21_min_db"]),
        ("s11_max_db", trimmed["s11_max_db"]),
        ("nf_max_db", trimmed["nf_max_db"]),
        ("s21_145_db", trimmed["s21_145_db"]),
        ("s21_145_dev_db", abs(trimmed["s21_145_db"] - results[(typical, code_typical)]["s21_145_db"])),
        ("s21_145_untrimmed_dev_db", abs(results[(corner, UNTRIMMED_CODE)]["s21_145_db"]
                                         - results[(typical, UNTRIMMED_CODE)]["s21_145_db"])),
    ]
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.4f}")
    print(f"trim_code = {code}")
    print(f"trim_code_tt = {code_typical}")
    return 0


if __name__ == "__main__":
    production.bench_main("sparam", main)
