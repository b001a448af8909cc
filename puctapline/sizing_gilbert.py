"""Gilbert tap cell sizes."""

import math

import numpy as np

from puctapline import tables

BOLTZMANN_Q = 8.617333e-5
ISUM = 500e-6
I_FOLLOWER = 1e-3
I_SIDE = 3e-3
I_REF = 100e-6
V_PEAK = 0.2
QUAD_UNITS = 32
DIODE_UNITS = 32
LENGTH = 0.45e-6
TAIL_GM_ID = 8.0
SETTLE_1PCT = 4e-9
BLEED_WIDTH = 1e-6
BLEED_LENGTH = 10e-6
BLEED_CURRENT = 50e-9
MIM_DENSITY = 1.5e-3
RPPD_SHEET = 260.0
RPPD_END = 35e-6
DIODE_SERIES = 12.5
FINGER_OUTER = 0.34e-6
FINGER_SHARED = 0.38e-6


def thermal_voltage(corner):
    from puctapline.corners import corners
    return BOLTZMANN_Q * (273.15 + corners()[corner]["temp"])


def at_current(table, current, key):
    return float(np.interp(np.log(current), np.log(table["ic"]), table[key]))


def junctions(width, fingers):
    """Source and drain areas and perimeters as the kit lays out fingers, drains inside."""
    finger = width / fingers
    if fingers == 1:
        area, perimeter = finger * FINGER_OUTER, 2 * (finger + FINGER_OUTER)
        return {"as": area, "ad": area, "ps": perimeter, "pd": perimeter}
    return {
        "as": finger * (2 * FINGER_OUTER + (fingers - 2) / 2 * FINGER_SHARED),
        "ad": finger * FINGER_SHARED / 2 * fingers,
        "ps": 2 * (finger * (2 + (fingers - 2) / 2) + 2 * FINGER_OUTER + (fingers - 2) / 2 * FINGER_SHARED),
        "pd": (finger + FINGER_SHARED) * fingers,
    }


def sizes(corner="typical"):
    vt = thermal_voltage(corner)
    unit = tables.npn13g2(corner, 1)
    double = tables.npn13g2(corner, 2)
    sizes = {}

    # follower and pair
    vbe = at_current(double, I_FOLLOWER, "vbe")
    ft = at_current(double, I_FOLLOWER, "ft")
    sizes["follower_nx"] = (2, "", f"V_BE {vbe:.3f} V and fT {ft / 1e9:.0f} GHz at 1 mA, 0.1 V less than Nx = 1")
    peak = I_SIDE + V_PEAK / 120.0
    vbe = at_current(double, I_SIDE, "vbe")
    ft = at_current(double, I_SIDE, "ft")
    sizes["pair_nx"] = (2, "", f"peak {peak * 1e3:.1f} mA under 3 mA x Nx, V_BE {vbe:.3f} V, fT {ft / 1e9:.0f} GHz")

    # degeneration
    r_min = 2 * V_PEAK / I_SIDE - 2 * vt / I_SIDE
    r_degeneration = 10 * math.ceil(r_min / 10)
    sizes["r_degeneration"] = (r_degeneration, "ohm", f"peak signal current at 400 mVppd under half of I_side needs {r_min:.0f} ohm")
    width = 4e-6
    length = (r_degeneration - 2 * RPPD_END / width) / RPPD_SHEET * (width + 0.006e-6)
    sizes["rppd_degeneration_w"] = (width, "m", "1.5 mA peak, low contact share")
    sizes["rppd_degeneration_l"] = (round(length, 8), "m", f"{r_degeneration} ohm of rppd including both heads")

    # quad and diodes
    vbe = at_current(unit, I_SIDE / 2 / QUAD_UNITS, "vbe")
    ft = at_current(unit, I_SIDE / 2 / QUAD_UNITS, "ft")
    sizes["quad_units"] = (QUAD_UNITS, "", f"Nx = 1 units average 10% area mismatch to 1.8%, V_BE {vbe:.3f} V, fT {ft / 1e9:.0f} GHz at zero weight")
    vbe = at_current(unit, ISUM / 2 / DIODE_UNITS, "vbe")
    sigma = 10 / math.sqrt(DIODE_UNITS)
    sizes["diode_units"] = (DIODE_UNITS, "", f"V_BE {vbe:.3f} V at zero weight, {sigma:.1f}% area sigma; 32 rather than 16 units lift the quad bases 18 mV, which keeps the quad under 1.5 V V_CE at release (slow, 3.465 V)")
    sizes["rppd_diode_w"] = (20e-6, "m", "wide and short rppd, 25 uA/um at 0.5 mA; a 2 um rsil ran past the model's jmax")
    sizes["rppd_diode_l"] = (0.7e-6, "m", f"{DIODE_SERIES:.1f} ohm (12.6 ohm simulated at typical) offsets the quad's ohmic resistance; 10 ohm was the optimum of a sweep of 0 to 35 ohm with 16 units, scaled here for the halved diode current density, not swept again")
    sizes["zero_switch_w"] = (200e-6, "m", "hv PMOS at 7.6 kohm um (V_SG 2.5 V, 0.75 V body bias), 38 ohm passes 14% of the diode error")
    sizes["zero_switch_ng"] = (10, "", "20 um fingers")
    sizes["enable_switch_w"] = (2e-6, "m", "passes the mirror gate, charges the tail gates in under 10 ns")
    sizes["disable_switch_w"] = (10e-6, "m", "empties the mirror gates in about 2 ns at power-down entry, before the quad emitters rise; 1 um let the pair reach 1.458 V V_CE")

    # mirrors
    slow = tables.hv_nmos("slow", LENGTH)
    width = tables.width_for(slow, TAIL_GM_ID, I_REF)
    width = math.ceil(width * 1e7) / 1e7
    vgs = tables.vgs_for(slow, TAIL_GM_ID)
    sizes["mirror_unit_w"] = (width, "m", f"100 uA at gm/ID {TAIL_GM_ID:.0f} at slow (V_GS {vgs:.2f} V), saturated at 0.33 V")
    sizes["mirror_unit_l"] = (LENGTH, "m", "minimum hv length keeps the tail drain capacitance low")
    sizes["mirror_unit_ng"] = (2, "", "shared drain halves the tail drain area")
    sizes["tail_m"] = (round(I_SIDE / I_REF), "", "3 mA per tail from 100 uA")
    sizes["follower_sink_m"] = (round(I_FOLLOWER / I_REF), "", "1 mA per follower from 100 uA")

    # base capacitor
    weak = ISUM / 64
    strong = ISUM - weak
    resistance = vt / weak + vt / strong
    capacitance = SETTLE_1PCT / (math.log(100) * resistance)
    side = math.ceil(math.sqrt(capacitance / 2 / MIM_DENSITY) * 1e8) / 1e8
    sizes["mim_half_side"] = (side, "m", f"two halves with their plates swapped, {capacitance * 1e15:.0f} fF in all through {resistance / 1e3:.1f} kohm of diodes, settle to 1% in {SETTLE_1PCT * 1e9:.0f} ns at code 31")

    # bleed
    sizes["bleed_w"] = (BLEED_WIDTH, "m", "the bias block's bleed reference unit, copied one to one")
    sizes["bleed_l"] = (BLEED_LENGTH, "m", f"long, so the {BLEED_CURRENT * 1e9:.0f} nA copy from nb keeps each HBT branch off zero in every state whatever the MOS corner")
    sizes["wire_outp"] = (90e-15, "F", "estimate, wiring of 64 quad collector units a side")
    sizes["wire_quad_emitter"] = (30e-15, "F", "estimate, 64 quad emitters and the pair collector")
    sizes["wire_quad_base"] = (40e-15, "F", "estimate, 64 quad bases and 32 diodes")
    return sizes


if __name__ == "__main__":
    for name, (value, unit, reason) in sizes().items():
        print(f"{name:22s} {value:>12g} {unit:4s} {reason}")
