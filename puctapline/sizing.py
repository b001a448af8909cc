"""Sizes of every block; make size prints them with their reasons."""

import math

import numpy as np

from puctapline import sizing_bias, sizing_dac, sizing_gilbert
from puctapline.sizing_bias import rppd_length
from puctapline.corners import corners, header
from puctapline.deck import ROOT
from puctapline.tables import run_deck

Z0 = 50.0
SECTION = 12.5e-12
Q_INDUCTOR = 15.0
MIM_AREA = 1.5e-15
MIM_EDGE = 0.04e-15
MIM_SMALLEST = 2.0
TERMINATION_WIDTH = 20e-6
TERMINATION_CURRENT = 6e-3
# The MIM moves the lines' impedance against rppd's own corner (wcs: line 5% low, rppd 10% high),
# so the far-end echoes can only be balanced between slow_hot and fast. The input ladder's far
# end sits 9% under 50 ohm and the output ladder's 1% over at typical: in an AC of both ladders
# with the tap loads as capacitors, tap 0's delay ripple was then even at slow_hot and fast, with
# the 3.5 ps more that the tap bench reads at slow_hot. One value of 48.9 ohm for both gave
# 40.8 ps at slow_hot and 34.1 ps at fast in the tap bench on the extracted core.
TERMINATION_IN = 45.5
TERMINATION_OUT = 50.5
LOAD_CORNER = "slow"


def mim_side(capacitance):
    """Side in um of a square cap_cmim of the given capacitance."""
    area, edge = MIM_AREA * 1e15, 4 * MIM_EDGE * 1e15
    return (-edge + math.sqrt(edge**2 + 4 * area * capacitance * 1e15)) / (2 * area)


def mim_of(side):
    return MIM_AREA * side**2 + 4 * MIM_EDGE * side


def tap_loads(corner=LOAD_CORNER):
    """Capacitance per side of the extracted gilbert's input and output pins at 5 GHz, code +31."""
    vdd = corners()[corner]["vdd"]
    unit = 500e-6 / 64
    extracted = ROOT / "build" / "folded" / "gilbert.spice"
    if not extracted.exists():
        raise FileNotFoundError(f"{extracted} is missing: the pin loads come from the drawn gilbert (make extracted)")
    cell = extracted.read_text()
    deck = f"""tap loads
{header(corner)}
.option num_threads=1
{cell}
* stand-ins for the ladders, the DAC and the bias block in this sizing deck only
Vcc vcc 0 {vdd}
Vec vec 0 {vdd - 0.6}
Vinp inp 0 dc {vdd - 0.9} ac {{drive_in}}
Vinn inn 0 {vdd - 0.9}
Voutp outp 0 dc {vdd - 0.3} ac {{drive_out}}
Voutn outn 0 {vdd - 0.3}
I1 i1 0 {63 * unit}
I2 i2 0 {unit}
Vnz nz 0 {vdd}
Iref vcc ibt 100u
Vten ten 0 {vdd}
Vtenb tenb 0 0
Vnb nb 0 0
.param drive_in=1 drive_out=0
XT vcc vec 0 inp inn outp outn i1 i2 nz ibt ten tenb nb gilbert
.control
ac lin 1 5g 5g
let c_in = imag(-i(vinp)) / (2 * pi * 5e9)
alterparam drive_in = 0
alterparam drive_out = 1
reset
ac lin 1 5g 5g
let c_out = imag(-i(voutp)) / (2 * pi * 5e9)
wrdata @DATA@ ac1.c_in c_out
.endc
.end
"""
    row = run_deck(deck, "loads")[0]
    return float(row[1]), float(row[3])


def ladder():
    """Series L and R and the MIM of each ladder node, with the tap loads taken out."""
    inductance = Z0 * SECTION
    capacitance = SECTION / Z0
    resistance = 2 * math.pi * 5e9 * inductance / Q_INDUCTOR
    load_in, load_out = tap_loads()
    sizes = {
        "inductance": (inductance * 1e12, "pH", "Z0 x 12.5 ps a section"),
        "series_r": (resistance, "ohm", "Q = 15 at 5 GHz"),
        "cutoff": (1 / (math.pi * math.sqrt(inductance * capacitance)) / 1e9, "GHz", "1/(pi sqrt(LC))"),
        "load_in": (load_in * 1e15, "fF", f"extracted gilbert inp at 5 GHz, {LOAD_CORNER}"),
        "load_out": (load_out * 1e15, "fF", f"extracted gilbert outp at 5 GHz, {LOAD_CORNER}"),
        "termination_w": (TERMINATION_WIDTH * 1e6, "um",
                          f"rppd at {TERMINATION_CURRENT / TERMINATION_WIDTH * 1e-3:.1f} mA/um, the output side's DC"),
        "in_termination_l": (rppd_length(TERMINATION_IN, TERMINATION_WIDTH) * 1e6, "um",
                             f"{TERMINATION_IN} ohm of rppd at typical, +10% at wcs and -10% at bcs"),
        "out_termination_l": (rppd_length(TERMINATION_OUT, TERMINATION_WIDTH) * 1e6, "um",
                              f"{TERMINATION_OUT} ohm of rppd at typical, +10% at wcs and -10% at bcs"),
    }
    sizes["in_port"] = (mim_side(capacitance / 2), "um", "half section")
    sizes["in_mid"] = (mim_side(capacitance), "um", "full section")
    sizes["in_tap"] = (mim_side(capacitance - load_in), "um", "full section less the follower load")
    sizes["in_end"] = (mim_side(capacitance / 2 - load_in), "um", "half section less the follower load")
    excess = load_out + mim_of(MIM_SMALLEST) - capacitance
    sizes["out_port"] = (mim_side(capacitance / 2), "um", "half section")
    sizes["out_tap"] = (MIM_SMALLEST, "um", "smallest MIM: the quad collectors exceed the node's share")
    sizes["out_mid_first"] = (mim_side(capacitance - excess / 2), "um", "half of tap 0's excess")
    sizes["out_mid"] = (mim_side(capacitance - excess), "um", "half the excess of each neighbouring tap")
    sizes["out_mid_last"] = (mim_side(capacitance - excess / 2 - excess), "um",
                             "half of tap 2's excess and all of tap 3's, whose far side is the end section")
    sizes["out_end"] = (mim_side(capacitance / 2), "um", "half section past tap 3, no tap load")
    return sizes


SIZES = ROOT / "spice" / "ladder_sizes.sp"

# filter.sp parameter of each ladder MIM, and the size that sets it
LADDER_PARAMETERS = [
    ("in_sport", "in_port"), ("in_sfirst", "in_mid"), ("in_smid", "in_mid"), ("in_slast", "in_mid"),
    ("in_stap", "in_tap"), ("in_stap3", "in_end"),
    ("out_sport", "out_port"), ("out_sfirst", "out_mid_first"), ("out_smid", "out_mid"),
    ("out_slast", "out_mid_last"), ("out_stap", "out_tap"), ("out_stap3", "out_tap"), ("out_send", "out_end"),
    ("in_term_l", "in_termination_l"), ("out_term_l", "out_termination_l"),
]


def ladder_sizes(sizes):
    """Text of spice/ladder_sizes.sp: the MIM side of every ladder node and the rppd length of each
    termination in um, from the sizes."""
    lines = ["* Ladder MIM sides and termination lengths in um. Generated by make size",
             "* (puctapline/sizing.py) from the extracted gilbert's pin loads; do not edit, run make size again.",
             f"* tap loads at 5 GHz, {LOAD_CORNER}: input {sizes['load_in'][0]:.2f} fF, "
             f"output {sizes['load_out'][0]:.1f} fF per side"]
    for parameter, size in LADDER_PARAMETERS:
        lines.append(f".param {parameter}={sizes[size][0]:.2f}")
    return "\n".join(lines) + "\n"


def show(block, sizes):
    print(f"{block}:")
    for name, (value, unit, reason) in sizes.items():
        print(f"  {name:<16} {value:10.4g} {unit:<4} {reason}")


def main():
    sizes = ladder()
    show("ladder", sizes)
    SIZES.write_text(ladder_sizes(sizes))
    print(f"wrote {SIZES.relative_to(ROOT)}")
    show("gilbert", sizing_gilbert.sizes())
    show("dac", sizing_dac.sizes())
    show("bias", sizing_bias.sizes())


if __name__ == "__main__":
    main()
