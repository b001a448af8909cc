"""Datasheet plots from the last sign-off run; make plots writes them to doc/."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from puctapline.deck import ROOT
from puctapline.filterbench import LEAD_BITS, SAMPLES, STEP, UI, recovered_pulse
from puctapline.isi import isi_db
from puctapline.prbs import prbs7
from puctapline.wrdata import read_blocks

RUNS = ROOT / "build" / "signoff" / "puctapline" / "spec"


def draw_pulses(shown, title, target):
    """Single-bit responses, each scaled to its own peak, with their ISI."""
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for label, pulse in shown.items():
        isi, _ = isi_db(pulse, SAMPLES)
        time = (np.arange(pulse.size) * STEP - LEAD_BITS * UI) * 1e9
        axis.plot(time, pulse / np.abs(pulse).max(), label=f"{label}, ISI {isi:.2f} dB")
    axis.set_xlim(-0.3, 1.5)
    axis.set_xlabel("time from the bit's start (ns)")
    axis.set_ylabel("single-bit response (normalised)")
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def pulse_plot(source, target, title):
    """Plot the pulses that the eye bench wrote (time, input, output in CSV)."""
    table = np.loadtxt(source, delimiter=",", skiprows=1, ndmin=2)
    if table.shape[1] != 3:
        raise ValueError(f"{source}: need three columns")
    draw_pulses({"input pins": table[:, 1], "output pins": table[:, 2]}, title, target)


def filter_pulses(corner="typical"):
    source = RUNS / "filter" / corner / "transient.dat"
    (record,) = read_blocks(source)
    bits = prbs7()
    shown = {f"{key} pins": recovered_pulse(record["time"], record[key], bits) for key in ("input", "output")}
    target = ROOT / "doc" / f"pulse-{corner}.png"
    draw_pulses(shown, f"filter bench, {corner}, gilbert and dac extracted", target)
    print(f"wrote {target} from {source}")


if __name__ == "__main__":
    filter_pulses(*sys.argv[1:])
