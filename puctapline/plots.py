"""Datasheet plots from the last sign-off run; make plots writes them to doc/."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from puctapline.deck import ROOT
from puctapline.filterbench import LEAD_BITS, PRBS_START, SAMPLES, SETTLE_BITS, STEP, UI
from puctapline.isi import isi_db
from puctapline.prbs import prbs7, recover_pulse
from puctapline.wrdata import read_blocks

RUNS = ROOT / "build" / "signoff" / "puctapline" / "spec"


def pulses(record):
    bits = prbs7()
    grid = PRBS_START + SETTLE_BITS * UI + STEP * np.arange(bits.size * SAMPLES)
    rolled = np.roll(bits, -SETTLE_BITS - LEAD_BITS)
    return {key: recover_pulse(np.interp(grid, record["time"], record[key]), rolled, SAMPLES)
            for key in ("input", "output")}


def filter_pulses(corner="typical"):
    source = RUNS / "filter" / corner / "transient.dat"
    (record,) = read_blocks(source)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for key, shown in pulses(record).items():
        isi, _ = isi_db(shown, SAMPLES)
        time = (np.arange(shown.size) * STEP - LEAD_BITS * UI) * 1e9
        axis.plot(time, shown / np.abs(shown).max(), label=f"{key} pins, ISI {isi:.2f} dB")
    axis.set_xlim(-0.3, 1.5)
    axis.set_xlabel("time from the bit's start (ns)")
    axis.set_ylabel("single-bit response (normalised)")
    axis.set_title(f"filter bench, {corner}, gilbert and dac extracted")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    target = ROOT / "doc" / f"pulse-{corner}.png"
    figure.savefig(target)
    print(f"wrote {target} from {source}")


if __name__ == "__main__":
    filter_pulses(*sys.argv[1:])
