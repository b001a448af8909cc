"""Decks built around the shared macro fixture, run in a folder of their own."""

import os
import subprocess
from pathlib import Path

from puctapline.corners import header
from puctapline.tables import spiceinit

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["gilbert", "dac", "bias"]


def fixture(extra):
    """The macro fixture with its paths filled in, followed by one of the enable fixtures."""
    text = (ROOT / "benches" / "macro.inc").read_text() + (ROOT / "benches" / extra).read_text()
    return text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def models_and_cells(corner=None):
    """Model header and cell netlist: signoff's for this run, or the schematics at a corner."""
    if corner is None:
        return Path(os.environ["SIGNOFF_HEADER"]).read_text(), Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cells = "".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in CELLS)
    return header(corner), cells


def run(name, title, extra, body, folder, corner=None, retried=False):
    """Write and run one deck; fail on any ngspice error or a fallen-back operating point.

    A deck that tries failed operating points again (retried) prints ngspice's errors for the
    failed tries; then only the exit status and the transient fallback fail the run here, and the
    caller must find every point it asked for in the data.
    """
    models, cells = models_and_cells(corner)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n{models}\n{cells}\n{fixture(extra)}\n{body}\n.end\n")
    (folder / ".spiceinit").write_text(spiceinit())
    with open(folder / f"{name}.log", "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text()
    if result.returncode != 0 or (not retried and "Error" in text) or "Transient op" in text:
        raise RuntimeError(f"ngspice run {name} failed; see {folder / (name + '.log')}")
