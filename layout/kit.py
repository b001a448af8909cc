# Kit cells for the layout scripts
import hashlib
import json
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
PRIMITIVES = PDK / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
CACHE = ROOT / "build/pcells"

_primitives = None


def fixed_cell(name):
    """A cell of the kit's primitive library, such as npn13G2, with its subcells."""
    global _primitives
    if _primitives is None:
        if not PRIMITIVES.exists():
            raise FileNotFoundError(f"kit primitive library missing: {PRIMITIVES}")
        _primitives = gdstk.read_gds(str(PRIMITIVES))
    for cell in _primitives.cells:
        if cell.name == name:
            return cell
    raise KeyError(f"no cell {name} in {PRIMITIVES.name}")


def pcell(device, **params):
    """One of the kit's KLayout PCells, made once into build/pcells and read back flat."""
    text = json.dumps(params, sort_keys=True)
    digest = hashlib.sha1(f"{device} {text}".encode()).hexdigest()[:10]
    name = f"{device}_{digest}"
    path = CACHE / f"{name}.gds"
    if not path.exists():
        CACHE.mkdir(parents=True, exist_ok=True)
        print(f"pcell: making {device} {text}", flush=True)
        environment = dict(os.environ, KLAYOUT_PATH=str(PDK / "libs.tech/klayout"))
        # one PCell at a time; the kit's library is not safe to run in parallel
        subprocess.run(
            ["klayout", "-zz", "-r", str(Path(__file__).with_name("pcell.py")),
             "-rd", f"cell={device}", "-rd", f"params={text}",
             "-rd", f"name={name}", "-rd", f"out={path}"],
            check=True, env=environment)
        if not path.exists():
            raise RuntimeError(f"pcell: {device} {text} wrote no GDS")
    library = gdstk.read_gds(str(path))
    for cell in library.cells:
        if cell.name == name:
            return cell
    raise RuntimeError(f"pcell: {path.name} has no cell {name}")
