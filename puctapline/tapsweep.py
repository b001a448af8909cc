"""Tap sweep over every weight code"""

import argparse
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from puctapline import ac
from puctapline.corners import corners, header
from puctapline.deck import ROOT, fixture, run_text
from puctapline.model import drawn_cells
from puctapline.wrdata import read_blocks

TAP = 1
LIMITS = {"delay_spread_ps": 2.0, "gain_change_db": 1.0}


def body(codes):
    """One AC and one 400 mVppd transient per code, each operating point tried up to three times.

    A failed operating point leaves the previous plot current after an AC, so a plot name equal to
    the last one written marks a failure there (as in the tap bench); after a transient it leaves
    an empty plot, so a time vector of fewer than two points marks it (as in the vce bench). The
    tries, each with the transient fallback off and the fixture's code-aware starting guesses:
    the tap bench's gmin of 1e-11; gmin 1e-10; 1000 Newton iterations and a 1 Gohm shunt on every
    node. Unlike a bench under signoff, whose run fails on any ngspice error, the sweep records
    what each code gave.
    """
    values = " ".join(f"({code})" if code < 0 else str(code) for code in codes)
    tries = """    reset
    optran 1 1 1 0 1n 0
    if attempt = 1
      option gmin=1e-10
    end
    if attempt = 2
      option rshunt=1e9 itl1=1000
    end
"""
    failed = """      echo "tap sweep: code $&value, {what} failed at try $&attempt"
      set previous = "$curplot"
      let attempt = attempt + 1
      if attempt > 2
        let settled = 2
      end
"""
    passed = """      set previous = "$curplot"
      let settled = 1
"""
    ac_check = ('    strcmp same "$curplot" "$previous"\n    if $same = 0\n' + failed.format(what="AC")
                + "    else\n" + passed + "    end\n")
    # an empty time vector makes the test invalid, which ngspice takes as false
    tran_check = ("    if length(time) > 1\n" + passed + "    else\n" + failed.format(what="transient")
                  + "    end\n")

    def tried(command, check, scale, data):
        """One analysis with its tries, and its port voltages written against the code."""
        return f"""  let attempt = 0
  let settled = 0
  while settled = 0
{tries}    {command}
{check}  end
  if settled = 1
    let weight = 0 * {scale} + value
    let input = v(in_p) - v(in_n)
    let output = v(out_p) - v(out_n)
    wrdata {data} weight input output
  end
"""

    return f""".param code0=0 code1=0 code2=0 code3=0
Vsig sig 0 dc 0 ac 1 sin(0 0.4 1g)
Vsigout sigout 0 0
.option method=gear klu gmin=1e-11
.save in_p in_n out_p out_n
.control
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
set appendwrite
compose code_list values {values}
let point = 0
let value = 0
let attempt = 0
let settled = 0
set previous = "$curplot"
while point < length(code_list)
  let value = code_list[point]
  alterparam code{TAP} = $&value
{tried("ac lin 83 1g 5.1g", ac_check, "frequency", "ac.dat")}{tried("tran 5p 4n 0 5p", tran_check, "time", "compress.dat")}  let point = point + 1
end
.endc
"""


def sweep(corner, cells, index, codes):
    folder = ROOT / "build" / "tap" / corner / f"worker{index}"
    for stale in folder.glob("*.dat"):
        stale.unlink()
    print(f"worker {index}: codes {codes[0]} to {codes[-1]} at {corner}", flush=True)
    text = fixture("static.inc") + "\n" + body(codes)
    run_text("sweep", f"tap sweep, worker {index}", text, folder, header(corner), cells, retried=True)
    return folder


def amplitude(block):
    grid = np.arange(2e-9, 4e-9 + 1e-15, 5e-12)
    return [ac.fourier_amplitude(grid, np.interp(grid, block["time"], block[key]), 1e9) for key in ("input", "output")]


def table(folders, codes):
    """Rows of code, gain, delay, gain change and status from the workers' data files.

    The tap's transfer is the port's output over input with the code at 0 taken off. A code with
    no AC or no transient (its operating point failed three times) stays in as a failed row.
    """
    sweeps, compress = {}, {}
    for folder in folders:
        for block in read_blocks(folder / "ac.dat"):
            sweeps[int(round(block["weight"][0].real))] = block
        for block in read_blocks(folder / "compress.dat"):
            compress[int(round(block["weight"][0]))] = amplitude(block)
    if 0 not in sweeps:
        raise ValueError("the sweep has no AC at code 0, against which every tap transfer is taken")
    zero = sweeps[0]["output"] / sweeps[0]["input"]
    rows = []
    for code in codes:
        row = {"code": code}
        if code not in sweeps or (code and code not in compress):
            row["status"] = "no operating point"
            rows.append(row)
            continue
        freq = sweeps[code]["frequency"].real
        transfer = sweeps[code]["output"] / sweeps[code]["input"]
        low = int(np.argmin(abs(freq - 1e9)))
        if code:
            row["gain_db"] = 20 * np.log10(abs(transfer[low] - zero[low]))
            row["delay_ps"] = 1e12 * ac.group_delay(freq, transfer - zero, 5e9)
            large_in, large_out = compress[code]
            row["gain_change_db"] = ac.gain_change_db(large_in, large_out, abs(sweeps[code]["input"][low]),
                                                      abs(sweeps[code]["output"][low]))
        rows.append(row)
    eligible = [row["delay_ps"] for row in rows if abs(row["code"]) >= 8 and "delay_ps" in row]
    if not eligible:
        raise ValueError("no code of at least a quarter of full scale has a delay")
    middle = 0.5 * (max(eligible) + min(eligible))
    for row in rows:
        if "status" in row:
            continue
        faults = []
        if abs(row["code"]) >= 8 and abs(row["delay_ps"] - middle) > LIMITS["delay_spread_ps"] / 2:
            faults.append("delay")
        if row["code"] and abs(row["gain_change_db"]) > LIMITS["gain_change_db"]:
            faults.append("compression")
        row["status"] = " ".join(faults) or "ok"
    return rows, max(eligible) - min(eligible)


def main(corner, jobs):
    if corner not in corners():
        sys.exit(f"unknown corner {corner}; choose from {', '.join(corners())}")
    try:
        cells = drawn_cells()
    except RuntimeError as error:
        sys.exit(f"tap sweep failed: {error}")

    # split the codes over the workers, one ngspice thread each
    codes = list(range(-31, 32))
    chunks = [codes[index::jobs] for index in range(jobs)]
    with ThreadPoolExecutor(jobs) as pool:
        folders = list(pool.map(lambda item: sweep(corner, cells, *item), enumerate(chunks)))
    rows, spread = table(folders, codes)
    output = ROOT / "doc" / f"tap-{corner}.csv"
    with open(output, "w", newline="") as handle:
        handle.write(f"# generated by make tap CORNER={corner} (python -m puctapline.tapsweep), "
                     f"tap {TAP}, gilbert and dac extracted, bias schematic\n")
        writer = csv.DictWriter(handle, ["code", "gain_db", "delay_ps", "gain_change_db", "status"])
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.3f}" if isinstance(value, float) else value) for key, value in row.items()})
    failed = [row["code"] for row in rows if row["status"] != "ok"]
    print(f"delay spread {spread:.2f} ps over |code| >= 8; "
          f"{len(failed)} codes out of limits or without an operating point{': ' + str(failed) if failed else ''}; "
          f"written to {output}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="sweep one tap over every weight code at a corner")
    parser.add_argument("corner")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args()
    main(arguments.corner, max(1, arguments.jobs))
