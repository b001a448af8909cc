"""Device tables swept in ngspice: gm/ID of sg13_hv_nmos and delay of npn13G2."""

import subprocess
import tempfile
from pathlib import Path

import numpy as np

from puctapline.corners import MODELS, header

OSDI = MODELS.parent / "osdi"


def spiceinit():
    """Start-up lines that load the kit's compiled MOS models."""
    names = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    return "".join(f"osdi '{OSDI / name}'\n" for name in names) + "set num_threads=1\n"


def run_deck(text, name="deck"):
    """Run one ngspice deck in batch mode and return its wrdata columns."""
    with tempfile.TemporaryDirectory(prefix="puctap-") as folder:
        deck = Path(folder) / f"{name}.sp"
        data = Path(folder) / f"{name}.dat"
        deck.write_text(text.replace("@DATA@", str(data)))
        (Path(folder) / ".spiceinit").write_text(spiceinit())
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                capture_output=True, text=True, timeout=600)
        if result.returncode != 0 or not data.exists():
            raise RuntimeError(f"ngspice failed on {name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        return np.loadtxt(data, ndmin=2)


def hv_nmos(corner="typical", length=0.45e-6, vds=0.6):
    """gm/ID, current density and output conductance of sg13_hv_nmos against V_GS."""
    width = 10e-6
    deck = f"""hv nmos gm/ID
{header(corner)}
.option num_threads=1
Vd d 0 {vds}
Vg g 0 0.5
XM d g 0 0 sg13_hv_nmos w={width} l={length} as={width * 0.3e-6} ad={width * 0.3e-6} ps={2 * width + 0.6e-6} pd={2 * width + 0.6e-6}
.control
set wr_singlescale
dc Vg 0.2 2.0 5m
let id = -i(Vd)
let gm = deriv(id, v(g))
wrdata @DATA@ id gm
.endc
.end
"""
    columns = run_deck(deck, "hv_nmos")
    vgs, current, gm = columns[:, 0], columns[:, 1], columns[:, 2]
    return {"vgs": vgs, "id_per_w": current / width, "gm_id": gm / current}


def npn13g2(corner="typical", nx=1, vce=1.0):
    """V_BE and transit delay 1/(2 pi fT) of one npn13G2 against collector current."""
    currents = np.geomspace(10e-6, 3e-3 * nx, 25)
    rows = []
    for current in currents:
        deck = f"""npn13G2 delay
{header(corner)}
.option num_threads=1
Vc c 0 {vce}
Ib 0 b dc {current / 300} ac 1
Ve e 0 0
XQ c b e 0 npn13G2 Nx={nx}
.nodeset v(b)=0.85
.control
set wr_singlescale
op
let vbe = v(b)
let ic = -i(Vc)
ac lin 2 1e10 2e10
let h21 = abs(i(Vc))
let vbe_ac = op1.vbe + 0 * h21
let ic_ac = op1.ic + 0 * h21
wrdata @DATA@ vbe_ac ic_ac h21
.endc
.end
"""
        rows.append(run_deck(deck, "npn13g2")[0, 1:])
    rows = np.array(rows)
    ft = rows[:, 2] * 1e10
    return {"ic": rows[:, 1], "vbe": rows[:, 0], "ft": ft, "delay": 1 / (2 * np.pi * ft)}


def width_for(table, gm_id, current):
    """Width that carries the current at the given gm/ID on a table from hv_nmos."""
    order = np.argsort(table["gm_id"])
    density = np.interp(gm_id, table["gm_id"][order], table["id_per_w"][order])
    return current / density


def vgs_for(table, gm_id):
    order = np.argsort(table["gm_id"])
    return float(np.interp(gm_id, table["gm_id"][order], table["vgs"][order]))
