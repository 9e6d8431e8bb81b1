"""The production trim as a tester runs it, on the simulated part."""

import os
import sys
from pathlib import Path

from . import spice, trim
from .measure import MeasureError
from .post import PostError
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

    def trim_readings(self, label):
        folder = spice.prepare_folder(self.folder / f"trim_{label}", self.spiceinit)
        deck = spice.trim_sweep_deck(self.header_path(label), self.netlist,
                                     f"Fielna trim sweep at 27 C, {label} part")
        spice.run_deck(deck, folder, "trim", ["trim_sweep.txt"])
        return spice.read_trim_sweep(folder)

    def trim_code(self, header_text):
        """Code picked at 27 C for the corner's part, against the fixed target."""
        tester = self.header("tester", spice.tester_header(header_text))
        readings = self.trim_readings(tester)
        currents = " ".join(f"{value * 1e3:.4f}" for value in readings)
        print(f"trim target (mA): {trim.TARGET_AMPS * 1e3:.4f}", file=sys.stderr)
        print(f"trim readings ({tester}, mA): {currents}", file=sys.stderr)
        return trim.pick_code(dict(enumerate(readings)), trim.TARGET_AMPS)

    def nominal_part(self, header_text):
        """Label of the nominal typical part at 27 C and 2.0 V, trimmed to trim.NOMINAL_CODE."""
        return self.header("typical", spice.typical_header(header_text))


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
    except (spice.SimulationError, trim.TrimError, MeasureError, PostError, WrdataError,
            OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
