"""One tap over every weight code and both signs: gain, group delay and compression.

Usage: python -m puctapline.tapsweep CORNER. Results, failures included, go to doc/.
"""

import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from puctapline import ac
from puctapline.corners import corners
from puctapline.deck import ROOT, run
from puctapline.wrdata import read_blocks

TAP = 1
WORKERS = os.cpu_count() or 1
LIMITS = {"delay_spread_ps": 2.0, "gain_change_db": 1.0}


def body(codes):
    values = " ".join(f"({code})" if code < 0 else str(code) for code in codes)
    return f""".param code0=0 code1=0 code2=0 code3=0 amplitude=0.4
Vsig sig 0 dc 0 ac 1 sin(0 {{amplitude}} 1g)
Vsigout sigout 0 0
.option method=gear reltol=1e-4
.save in_p in_n out_p out_n
.control
optran 1 1 1 10n 300n 0
set wr_singlescale
set wr_vecnames
set appendwrite
compose code_list values {values}
compose amplitude_list values 0.4 0.02
let point = 0
while point < length(code_list)
  let value = code_list[point]
  alterparam code{TAP} = $&value
  alterparam amplitude = 0.4
  reset
  optran 1 1 1 10n 300n 0
  ac lin 5 4.9g 5.1g
  let weight = 0 * frequency + code_list[point]
  let port = v(out_p) - v(out_n)
  wrdata delay.dat weight port
  ac lin 1 1g 1g
  let weight = 0 * frequency + code_list[point]
  let port = v(out_p) - v(out_n)
  wrdata gain.dat weight port
  let run = 0
  while run < 2
    let value = amplitude_list[run]
    alterparam amplitude = $&value
    reset
    optran 1 1 1 10n 300n 0
    tran 5p 4n 0 5p
    let weight = 0 * time + code_list[point]
    let input = v(in_p) - v(in_n)
    let output = v(out_p) - v(out_n)
    wrdata compress.dat weight input output
    let run = run + 1
  end
  let point = point + 1
end
.endc
"""


def sweep(corner, index, codes):
    folder = ROOT / "build" / "tap" / corner / f"worker{index}"
    for stale in folder.glob("*.dat"):
        stale.unlink()
    print(f"worker {index}: codes {codes[0]} to {codes[-1]} at {corner}", flush=True)
    run("sweep", f"tap sweep, worker {index}", "static.inc", body(codes), folder, corner)
    return folder


def amplitude(block):
    grid = np.arange(2e-9, 4e-9 + 1e-15, 5e-12)
    return [ac.fourier_amplitude(grid, np.interp(grid, block["time"], block[key]), 1e9) for key in ("input", "output")]


def main(corner):
    if corner not in corners():
        sys.exit(f"unknown corner {corner}; choose from {', '.join(corners())}")
    codes = list(range(-31, 32))
    chunks = [codes[index::WORKERS] for index in range(WORKERS)]
    with ThreadPoolExecutor(WORKERS) as pool:
        folders = list(pool.map(lambda item: sweep(corner, *item), enumerate(chunks)))
    delays, gains, compress = {}, {}, {}
    for folder in folders:
        for block in read_blocks(folder / "delay.dat"):
            delays[int(round(block["weight"][0].real))] = block
        for block in read_blocks(folder / "gain.dat"):
            gains[int(round(block["weight"][0].real))] = block["port"][0]
        for block in read_blocks(folder / "compress.dat"):
            compress.setdefault(int(round(block["weight"][0])), []).append(amplitude(block))
    zero_delay = delays[0]["port"]
    rows = []
    for code in codes:
        row = {"code": code, "gain_db": 20 * np.log10(abs(gains[code] - gains[0]) or 1e-30)}
        if code:
            freq = delays[code]["frequency"].real
            row["delay_ps"] = 1e12 * ac.group_delay(freq, delays[code]["port"] - zero_delay, 5e9)
            small, large = sorted(compress[code])
            row["gain_change_db"] = ac.gain_change_db(large[0], large[1], small[0], small[1])
        rows.append(row)
    eligible = [row["delay_ps"] for row in rows if abs(row["code"]) >= 8]
    middle = 0.5 * (max(eligible) + min(eligible))
    for row in rows:
        faults = []
        if abs(row["code"]) >= 8 and abs(row["delay_ps"] - middle) > LIMITS["delay_spread_ps"] / 2:
            faults.append("delay")
        if row["code"] and abs(row["gain_change_db"]) > LIMITS["gain_change_db"]:
            faults.append("compression")
        row["status"] = " ".join(faults) or "ok"
    output = ROOT / "doc" / f"tap-{corner}.csv"
    with open(output, "w", newline="") as handle:
        handle.write(f"# written by make tap CORNER={corner} (python -m puctapline.tapsweep), tap {TAP}, schematic\n")
        writer = csv.DictWriter(handle, ["code", "gain_db", "delay_ps", "gain_change_db", "status"])
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.3f}" if isinstance(value, float) else value) for key, value in row.items()})
    failed = [row["code"] for row in rows if row["status"] != "ok"]
    print(f"delay spread {max(eligible) - min(eligible):.2f} ps over |code| >= 8; "
          f"{len(failed)} codes out of limits{': ' + str(failed) if failed else ''}; written to {output}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python -m puctapline.tapsweep CORNER")
    main(sys.argv[1])
