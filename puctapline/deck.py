"""Decks built around the shared macro fixture, run in a folder of their own."""

import os
import subprocess
from pathlib import Path

from puctapline.corners import header
from puctapline.tables import spiceinit

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["gilbert", "dac", "bias"]


def paths(text):
    """Deck text with the project's and the kit's paths filled in."""
    return text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def fixture(extra):
    """The macro fixture with its paths filled in, followed by one of the enable fixtures."""
    return paths((ROOT / "benches" / "macro.inc").read_text() + (ROOT / "benches" / extra).read_text())


def models_and_cells(corner=None):
    """Model header and cell netlist: signoff's for this run, or the schematics at a corner."""
    if corner is None:
        return Path(os.environ["SIGNOFF_HEADER"]).read_text(), Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cells = "".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in CELLS)
    return header(corner), cells


def run_text(name, title, text, folder, models=None, cells=None, osdi=(), retried=False):
    """Write and run one deck; fail on any ngspice error or a fallen-back operating point.

    Models and cells default to signoff's for this run. A deck that tries failed operating points
    again (retried) prints ngspice's errors for the failed tries; then only the exit status and the
    transient fallback fail the run here, and the caller must find every point it asked for in the
    data.
    """
    if models is None or cells is None:
        models, cells = models_and_cells()
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n{models}\n{cells}\n{paths(text)}\n.end\n")
    extra = "".join(f"osdi '{Path(library).resolve()}'\n" for library in osdi)
    (folder / ".spiceinit").write_text(spiceinit() + extra)
    with open(folder / f"{name}.log", "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    log = (folder / f"{name}.log").read_text()
    if result.returncode != 0 or (not retried and "Error" in log) or "Transient op" in log:
        raise RuntimeError(f"ngspice run {name} failed; see {folder / (name + '.log')}")


def run(name, title, extra, body, folder, corner=None, retried=False):
    """Run one deck on the macro fixture and an enable fixture."""
    models, cells = models_and_cells(corner)
    run_text(name, title, fixture(extra) + "\n" + body, folder, models, cells, retried=retried)
