"""Reader for ngspice wrdata files written with wr_vecnames and wr_singlescale."""

from pathlib import Path

import numpy as np


def read_blocks(path):
    """Every block of a wrdata file as a dict of arrays; repeated column names are complex."""
    text = Path(path).read_text()
    blocks = []
    names, rows = None, []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if names is not None:
                blocks.append(_block(names, rows, path))
            names, rows = fields, []
            continue
        if names is None or len(values) != len(names):
            raise ValueError(f"{path}:{number}: {len(values)} values under {0 if names is None else len(names)} names")
        rows.append(values)
    if names is not None:
        blocks.append(_block(names, rows, path))
    if not blocks:
        raise ValueError(f"{path}: no data")
    return blocks


def _block(names, rows, path):
    if not rows:
        raise ValueError(f"{path}: a block under {' '.join(names)} has no rows")
    data = np.array(rows)
    block, column = {}, 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            block[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            block[name] = data[:, column]
            column += 1
    return block
