"""Weight DAC sizes."""

import math

import numpy as np

from puctapline.corners import corners, header
from puctapline.tables import hv_nmos, run_deck, vgs_for, width_for

SUM = 500e-6
UNIT = SUM / 64
REFERENCE = 8 * UNIT
TRICKLE = 0.75e-6
DIODE_VBE = 0.65


def _grid(width, step=0.05e-6, minimum=0.3e-6):
    return max(minimum, math.ceil(width / step - 1e-6) * step)


def _current(corner, source, device):
    """Drain current of one device with its drain on a 0 V source Vd."""
    deck = f"""drain current
{header(corner)}
.option num_threads=1
{source}
{device}
.control
op
let current = abs(i(Vd))
wrdata @DATA@ current
.endc
.end
"""
    return float(run_deck(deck, "current")[0, 1])


def sizes(corner="typical"):
    vdd = corners()[corner]["vdd"]
    slow = corners()["slow"]
    table = {}

    # size the unit source and its cascode
    mirror = hv_nmos(corner, 1e-6, vds=1.0)
    cascode = hv_nmos(corner, 0.45e-6, vds=0.6)
    table["unit_l"] = (1e-6, "m", "keeps the 72-unit gate net small enough to wake in 30 ns on 62.5 uA")
    table["unit_w"] = (_grid(width_for(mirror, 6, UNIT)), "m",
                       f"gm/ID 6 at {UNIT * 1e6:.4f} uA, V_GS {vgs_for(mirror, 6):.2f} V")
    table["cascode_l"] = (0.45e-6, "m", "minimum, the cascode only holds the source drain voltage")
    table["cascode_w"] = (_grid(width_for(cascode, 8, UNIT)), "m",
                          "gm/ID 8 at one unit; its diode in the reference sets every source to the reference V_DS")
    table["reference_m"] = (REFERENCE / UNIT, "", "62.5 uA is 8 units")
    table["compliance_v"] = (vgs_for(mirror, 6) + 2 / 8, "V", "lowest cascode drain, source V_GS plus 2/(gm/ID)")

    # size the steering switches
    switch = hv_nmos(corner, 0.45e-6, vds=0.6)
    for bit in range(5):
        table[f"bit{bit}_w"] = (_grid(width_for(switch, 4, 2**bit * UNIT), minimum=0.5e-6), "m",
                                f"gm/ID 4 at {2**bit} unit{'s' if bit else ''}, 0.5 um minimum")
    table["fixed_switch_w"] = (sum(table[f"bit{bit}_w"][0] for bit in range(5)), "m",
                               "all bit switches in parallel, so the 32 fixed units see their drop")
    table["sign_w"] = (_grid(width_for(switch, 4, SUM), step=0.5e-6), "m",
                       "gm/ID 4 at the full sum, keeping the buses above the compliance floor")

    # scale the trickle from a 20 um probe
    probe = _current(corner, f"Vg g 0 {vdd}\nVd d 0 {vdd - DIODE_VBE}",
                     "X1 d g 0 0 sg13_hv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u")
    table["trickle_w"] = (0.3e-6, "m", "minimum width")
    table["trickle_l"] = (math.floor(20 * probe / TRICKLE / 5) * 5e-6, "m",
                          f"{TRICKLE * 1e6:.2f} uA at V_GS = vcc, current scaled as 1/L")

    # size the level shifter against its keeper at slow
    keeper = _current("slow", f"Vs s 0 {slow['vdd']}\nVd d 0 0",
                      "X1 d 0 s s sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u")
    pull = hv_nmos("slow", 0.45e-6, vds=slow["vdd"])
    order = pull["vgs"].argsort()
    density = float(np.interp(slow["params"]["vddd"], pull["vgs"][order], pull["id_per_w"][order]))
    table["shift_inverter_w"] = (0.3e-6, "m", "minimum lv inverter (0.6 um PMOS), one gate load")
    table["shift_p_w"] = (0.3e-6, "m", "minimum width")
    table["shift_p_l"] = (2e-6, "m", f"weak keeper, {keeper * 1e6:.1f} uA at slow")
    table["shift_n_w"] = (_grid(3.5 * keeper / density), "m",
                          f"3.5 times the keeper at vddd {slow['params']['vddd']} V, slow, {density:.0f} uA/um")
    return table


if __name__ == "__main__":
    for name, (value, unit, reason) in sizes().items():
        print(f"{name:16s} {value:10.4g} {unit:2s} {reason}")
