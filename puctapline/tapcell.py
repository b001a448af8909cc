"""Tap cell figures from the tapcell bench."""

import os
import re
from collections import defaultdict
from pathlib import Path

import numpy as np

from puctapline import ac
from puctapline.wrdata import read_blocks

CODES = (31, -31, 8, -8)
GAIN_CODES = (31, -31)
GAIN_FREQUENCY = 1e9
PAIRS = (("inp", "inn"), ("fp", "fn"), ("ea", "eb"), ("i1", "i2"), ("outp", "outn"))
CELL = "gilbert"
GROUND = "gnd"
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def by_code(blocks):
    """{code: block}; a code written twice means a failed point left an earlier plot behind."""
    found = {}
    for block in blocks:
        code = int(round(block["weight"][0].real))
        if code in found:
            raise ValueError(f"code {code} appears twice")
        found[code] = block
    return found


def bandwidths(blocks):
    """{code: -3 dB frequency against 100 MHz, in Hz}; every code of CODES must appear exactly once."""
    found = by_code(blocks)
    missing = [code for code in CODES if code not in found]
    if missing:
        raise ValueError(f"no response at codes {missing}: an operating point failed")
    return {code: ac.bandwidth(found[code]["frequency"].real, found[code]["tap"], 100e6) for code in CODES}


def at_frequency(block, name, frequency):
    """The complex response of one column at one frequency, interpolated on a log axis."""
    freq = block["frequency"].real
    if not freq[0] <= frequency <= freq[-1]:
        raise ValueError(f"{frequency} Hz lies outside the sweep")
    response = np.asarray(block[name], dtype=complex)
    if not np.all(np.isfinite(response)):
        raise ValueError(f"the {name} response holds a non-finite value")
    where = np.log(frequency)
    return complex(np.interp(where, np.log(freq), response.real), np.interp(where, np.log(freq), response.imag))


def gains_db(blocks, frequency=GAIN_FREQUENCY):
    """{code: |H(code) - H(0)| in dB at the frequency}, port to port, for each code of GAIN_CODES."""
    found = by_code(blocks)
    missing = [code for code in (0, *GAIN_CODES) if code not in found]
    if missing:
        raise ValueError(f"no port response at codes {missing}: an operating point failed")
    reference = at_frequency(found[0], "port", frequency)
    gains = {}
    for code in GAIN_CODES:
        difference = abs(at_frequency(found[code], "port", frequency) - reference)
        if difference == 0:
            raise ValueError(f"code {code} gives the same port response as code 0")
        gains[code] = 20 * np.log10(difference)
    return gains


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"can't read the capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def ground_capacitances(text, cell=CELL, ground=GROUND):
    """{net: capacitance to the ground net in F} of the capacitors in one subcircuit of a netlist."""
    inside, seen, totals = False, False, defaultdict(float)
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell
            seen = seen or inside
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("c"):
            if len(fields) < 4:
                raise ValueError(f"line {number}: a capacitor needs two nets and a value: {line.strip()}")
            first, second, size = fields[1], fields[2], value(fields[3])
            if second == ground and first != ground:
                totals[first] += size
            elif first == ground and second != ground:
                totals[second] += size
    if not seen:
        raise ValueError(f"the netlist holds no subcircuit {cell}")
    return dict(totals)


def mismatches(capacitances, pairs=PAIRS):
    """{pair: |difference| in percent of the pair's mean}; a net with no capacitance to ground fails."""
    result = {}
    for pair in pairs:
        missing = [net for net in pair if capacitances.get(net, 0.0) <= 0.0]
        if missing:
            raise ValueError(f"no extracted capacitance to ground on {', '.join(missing)}")
        first, second = (capacitances[net] for net in pair)
        result[pair] = 200.0 * abs(first - second) / (first + second)
    return result


def netlist_path():
    name = os.environ.get("SIGNOFF_NETLIST")
    if not name:
        raise ValueError("SIGNOFF_NETLIST is not set, so the simulated netlist is unknown")
    return Path(name)


def main():
    """Bandwidth and gain from the run folder's tapcell.dat, and the capacitance balance of the
    netlist that the run simulated."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    blocks = read_blocks(folder / "tapcell.dat")

    # bandwidth, tap node voltage to tap output current
    widths = bandwidths(blocks)
    for code, width in sorted(widths.items()):
        print(f"* code {code:+d}: {width / 1e9:.2f} GHz", flush=True)
    print(f"bandwidth_ghz = {min(widths.values()) / 1e9:.6g}", flush=True)

    # full-weight gain against code 0, one value per code
    for code, gain in gains_db(blocks).items():
        print(f"* code {code:+d}: {gain:.2f} dB at {GAIN_FREQUENCY / 1e9:g} GHz", flush=True)
        print(f"gain_db = {gain:.6g}", flush=True)

    # capacitance balance of the differential nets
    capacitances = ground_capacitances(netlist_path().read_text())
    balance = mismatches(capacitances)
    for (first, second), percent in balance.items():
        print(f"* {first} {capacitances[first] * 1e15:.2f} fF, {second} {capacitances[second] * 1e15:.2f} fF "
              f"to ground: {percent:.2f}%", flush=True)
    print(f"cap_mismatch_pct = {max(balance.values()):.6g}", flush=True)


if __name__ == "__main__":
    main()
