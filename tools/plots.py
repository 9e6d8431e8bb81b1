#!/usr/bin/env python3
"""Draw the datasheet's curves from the run folders that `signoff sim` leaves at typical."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from band import band  # noqa: E402
from fielna.post import trim_currents  # noqa: E402
from fielna.wrdata import read_wrdata  # noqa: E402

SIM = Path("build/signoff")


def band_plot(run, out):
    code, freq, s21, s11, s22, nf = band(run)
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    ax.plot(freq / 1e9, s21, label="S21")
    ax.plot(freq / 1e9, s11, label="S11")
    ax.plot(freq / 1e9, s22, label="S22")
    ax.plot(freq / 1e9, nf, label="NF (290 K source)")
    ax.axhline(17, color="grey", lw=0.8, ls="--")
    ax.axhline(-7, color="grey", lw=0.8, ls=":")
    ax.axhline(8.5, color="grey", lw=0.8, ls="-.")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB")
    ax.set_title(f"Typical corner, trim code {code}, every cell extracted", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, ncol=2)
    fig.tight_layout()
    fig.savefig(out)


def trim_plot(run, out):
    current, _ = trim_currents(run)
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot(np.arange(16), np.array(current) * 1e3, "o-")
    ax.set_xlabel("trim code")
    ax.set_ylabel("stage current (mA)")
    ax.set_title("Summed stage current against trim code, typical, every cell extracted", fontsize=10)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def wake_plot(run, out):
    time, (supply, pd, *steer) = read_wrdata(Path(run) / "wake.txt", 5)
    # release: the first fall of PD through half its high level
    high = int(np.argmax(pd > 0.5 * pd.max()))
    release = time[high + int(np.argmax(pd[high:] < 0.5 * pd.max()))]
    shown = (time > release - 20e-9) & (time < release + 800e-9)
    after = (time[shown] - release) * 1e9
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.4), dpi=100)
    top.plot(after, supply[shown] * 1e3)
    top.set_ylabel("supply current (mA)")
    top.set_title("Wake-up from power-down, typical, every cell extracted", fontsize=10)
    top.grid(alpha=0.3)
    # the lines are pulled to the supply until the servo hold ends, far off this scale
    for stage, offset in enumerate(steer, 1):
        bottom.plot(after, offset[shown] * 1e3, label=f"g{stage}")
    bottom.set_ylim(-200, 200)
    bottom.set_ylabel("steer offset from vcas (mV)")
    bottom.set_xlabel("time after PD release (ns)")
    bottom.grid(alpha=0.3)
    bottom.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    band_plot(SIM / "fielna.sim.sparam/spec/sparam/tt_iref_spread_1.0", out / "band.png")
    trim_plot(SIM / "fielna.sim.trim_dac/spec/trim_dac/tt", out / "trim.png")
    wake_plot(SIM / "fielna.sim.wake/spec/wake/tt/wake", out / "wake.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
