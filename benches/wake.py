#!/usr/bin/env python3
"""Fielna wake-up from power-down at the code trimmed at 27 C."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fielna import production, spice  # noqa: E402
from fielna.post import format_figure, post_settle  # noqa: E402

# The record runs this long past the release, beyond the refresh of the held gates about 1 us in.
RECORD_AFTER_RELEASE = 3e-6


def wake_deck(header, netlist, code):
    stop = spice.PD_RELEASE + RECORD_AFTER_RELEASE
    body = spice.dut_body(header, netlist, code=code, ramp=True, pd_release=spice.PD_RELEASE, receive=True)
    return (
        f"Fielna wake-up from power-down, code {code}\n"
        + body
        + "\n.control\n"
        + "save i(vcc) v(pd) v(xdut.vcas) v(xdut.g1) v(xdut.g2) v(xdut.g3)\n"
        + "* from zero with uic: an operating point with the HBTs off stalls on self-heating\n"
        + f"tran 0.1n {stop:.6g} 0 2n uic\n"
        + "let isup = -i(vcc)\n"
        + "let steer1 = v(xdut.g1) - v(xdut.vcas)\n"
        + "let steer2 = v(xdut.g2) - v(xdut.vcas)\n"
        + "let steer3 = v(xdut.g3) - v(xdut.vcas)\n"
        + "wrdata wake.txt isup v(pd) steer1 steer2 steer3\n"
        + ".endc\n.end\n"
    )


def main():
    runs, header_text = production.runs_from_environment()
    corner = production.corner_label(runs, header_text)
    code = runs.trim_code(header_text)

    folder = spice.prepare_folder(runs.folder / "wake", runs.spiceinit)
    spice.run_deck(wake_deck(runs.header_path(corner), runs.netlist, code), folder, "wake", ["wake.txt"])
    figures = post_settle(folder)

    for name, value in figures:
        print(format_figure(name, value))
    print(format_figure("trim_code", code))
    return 0


if __name__ == "__main__":
    production.bench_main("wake", main)
