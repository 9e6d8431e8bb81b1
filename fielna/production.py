"""The production trim as a tester runs it, on the simulated part."""

import os
import sys
from pathlib import Path

from . import spice, trim
from .measure import MeasureError
from .wrdata import WrdataError


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise spice.SimulationError(f"{name} is not set")
    return value


class Runs:
    """Deck runs of one bench call, each in its own folder, shared when two parts are the same."""

    def __init__(self, folder, netlist, spiceinit):
        self.folder = folder
        self.netlist = netlist
        self.spiceinit = spiceinit
        self.headers = {}

    def header(self, label, text):
        for known_label, known_text in self.headers.items():
            if known_text == text:
                return known_label
        path = self.folder / f"header_{label}.spice"
        path.write_text(text)
        self.headers[label] = text
        return label

    def header_path(self, label):
        return self.folder / f"header_{label}.spice"

    def trim_readings(self, labels):
        jobs = []
        for label in dict.fromkeys(labels):
            folder = spice.prepare_folder(self.folder / f"trim_{label}", self.spiceinit)
            deck = spice.trim_sweep_deck(self.header_path(label), self.netlist,
                                         f"Fielna trim sweep at 27 C, {label} part")
            jobs.append((deck, folder, "trim", ["trim_sweep.txt"]))
        spice.run_decks(jobs, limit=1)
        return {label: spice.read_trim_sweep(self.folder / f"trim_{label}") for label in labels}

    def trim_codes(self, header_text):
        """Codes picked at 27 C for this part and for the nominal typical part.

        Both are trimmed against one fixed target, the nominal part's mid-scale supply
        current (mean of codes 7 and 8), whatever the corner or mismatch sample.
        """
        tester = self.header("tester", spice.tester_header(header_text))
        typical = self.header("typical", spice.typical_header(header_text))
        readings = self.trim_readings([tester, typical])
        target = 0.5 * (readings[typical][7] + readings[typical][8])
        print(f"trim target (nominal typical mid-scale, mA): {target * 1e3:.4f}", file=sys.stderr)
        for label in (tester, typical):
            currents = " ".join(f"{value * 1e3:.4f}" for value in readings[label])
            print(f"trim readings ({label}, mA): {currents}", file=sys.stderr)
        code = trim.pick_code(dict(enumerate(readings[tester])), target)
        code_typical = trim.pick_code(dict(enumerate(readings[typical])), target)
        return code, code_typical, typical


def runs_from_environment(runs_class=None):
    folder = Path(environment("SIGNOFF_DIR"))
    header_text = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    return (runs_class or Runs)(folder, netlist, spice.find_spiceinit(folder)), header_text


def corner_label(runs, header_text):
    """Register the part at the corner's own temperature, supply and reference spread."""
    return runs.header("corner", spice.header_at(
        header_text, temp=float(environment("SIGNOFF_TEMP")), vdd=float(environment("SIGNOFF_VDD")),
        iref_spread=float(environment("SIGNOFF_IREF_SPREAD"))))


def bench_main(name, main):
    """Run a command bench, exiting non-zero with one line on stderr when a simulation fails."""
    try:
        sys.exit(main())
    except (spice.SimulationError, trim.TrimError, MeasureError, WrdataError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
