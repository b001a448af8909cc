"""Bandwidth of one tap cell, from the file that the tapcell bench wrote in its run folder."""

import os
from pathlib import Path

from puctapline import ac
from puctapline.wrdata import read_blocks

CODES = (31, -31, 8, -8)


def bandwidths(blocks):
    """{code: -3 dB frequency against 100 MHz, in Hz}; every code of CODES must appear exactly once."""
    found = {}
    for block in blocks:
        code = int(round(block["weight"][0].real))
        if code in found:
            raise ValueError(f"code {code} appears twice")
        found[code] = ac.bandwidth(block["frequency"].real, block["tap"], 100e6)
    missing = [code for code in CODES if code not in found]
    if missing:
        raise ValueError(f"no response at codes {missing}: an operating point failed")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    widths = bandwidths(read_blocks(folder / "tapcell.dat"))
    for code, width in sorted(widths.items()):
        print(f"* code {code:+d}: {width / 1e9:.2f} GHz", flush=True)
    print(f"bandwidth_ghz = {min(widths.values()) / 1e9:.6g}", flush=True)


if __name__ == "__main__":
    main()
