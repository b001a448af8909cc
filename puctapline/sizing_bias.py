"""Sizes of the bias block."""

import numpy as np

from puctapline.corners import header
from puctapline.tables import hv_nmos, run_deck, vgs_for, width_for

IREF = 100e-6
UNIT = 12.5e-6
BOLTZMANN_Q = 8.617e-5
EMITTER_RATIO = 8
TRIP_CURRENT = 1e-6
THRESHOLD = 2.9
# the comparator trips this far above the estimate, the mean over the four corners of slow ramps of bias.sp,
# most of it from the 28 nA hold sink on the comparator output
TRIP_OFFSET = 0.068
HYSTERESIS = 0.04
DIVIDER = 1.5e6
BASE_CURRENT = 20e-6
VTI_DROP = 0.15
VTI_SINK = 500e-6
VEC_DROP = 0.6
FOLLOWERS = 8e-3
# on resistance of the vti and vec switches at typical, 3.3 V (DC runs of one switch), with the
# wire to vec's resistor for the larger one
VTI_SWITCH = 20.0
VEC_SWITCH = 5.5
# replica drops at typical, the operating drops moved to centre the replica between slow_hot and fast
# (macro operating points at each corner), and the replica current from a DC run at typical, 4.5%
# under an eighth of a reference unit
REPLICA_VEC_DROP = 0.714
REPLICA_VTI_DROP = 0.148
REPLICA_CURRENT = 1.99e-6
REPLICA_UNITS = 8
BLEED_UNITS = 40

# kit resistor geometry, from a DC run of rppd and rhigh at typical
RPPD_SHEET, RPPD_END, RPPD_DW = 260.0, 70e-6, 0.006e-6
RHIGH_SHEET, RHIGH_END, RHIGH_DW = 1360.0, 320.0, -0.08e-6
CMIM = 1.5e-3


def hv_pmos(corner="typical", length=1e-6, vsd=0.6):
    """gm/ID and current density of sg13_hv_pmos against V_SG."""
    width = 10e-6
    deck = f"""hv pmos gm/ID
{header(corner)}
.option num_threads=1
Vd d 0 {-vsd}
Vg g 0 0
XM d g 0 0 sg13_hv_pmos w={width} l={length} as={width * 0.34e-6} ad={width * 0.34e-6} ps={2 * width + 0.68e-6} pd={2 * width + 0.68e-6}
.control
set wr_singlescale
dc Vg -0.2 -2.5 -5m
let id = i(Vd)
wrdata @DATA@ id
.endc
.end
"""
    columns = run_deck(deck, "hv_pmos")
    vsg, current = -columns[:, 0], columns[:, 1]
    return {"vgs": vsg, "id_per_w": current / width, "gm_id": np.gradient(current, vsg) / current}


def vbe(corner, current):
    """V_BE of one diode-connected npn13G2 at a small collector current."""
    deck = f"""npn13G2 vbe
{header(corner)}
.option num_threads=1
Ib 0 b {current}
XQ b b 0 0 npn13G2 Nx=1
.control
set wr_singlescale
op
wrdata @DATA@ v(b)
.endc
.end
"""
    return float(run_deck(deck, "vbe")[0, -1])


def rppd_length(resistance, width):
    return (resistance - RPPD_END / width) * (width + RPPD_DW) / RPPD_SHEET


def rhigh_length(resistance, width=0.5e-6):
    return (resistance - RHIGH_END) * (width + RHIGH_DW) / RHIGH_SHEET


def micron(value, step=0.1):
    return round(round(value * 1e6 / step) * step, 2)


def sizes(corner="typical"):
    nmos = hv_nmos(corner, 1e-6, vds=0.8)
    pmos = hv_pmos(corner, 1e-6)
    pmos_short = hv_pmos(corner, 0.5e-6)
    out = {}

    # reference diodes
    ref_width = width_for(nmos, 10, IREF)
    out["ref_nmos_l"] = (1.0, "um", "long enough for 1% mirror matching")
    out["ref_nmos_w"] = (10.0, "um", "unit finger of the reference diode")
    out["ref_nmos_m"] = (round(ref_width / 10e-6), "", f"gm/ID 10 at 100 uA needs {ref_width * 1e6:.0f} um")

    # pmos mirror, 12.5 uA units
    out["mirror_pmos_l"] = (1.0, "um", "matching and output resistance under the cascode")
    out["mirror_pmos_w"] = (micron(width_for(pmos, 6, UNIT)), "um",
                            f"gm/ID 6 for 12.5 uA, V_SG {vgs_for(pmos, 6):.2f} V, fast gate settling")
    out["cascode_pmos_l"] = (0.5, "um", "short, the cascode sets no ratio")
    out["cascode_pmos_w"] = (micron(width_for(pmos_short, 8, UNIT)), "um", "gm/ID 8 for 12.5 uA")
    out["ref_branch_m"] = (16, "", "200 uA, twice the reference, for a faster wake")
    out["tap_units"] = (round(100e-6 / UNIT), "", "100 uA per gilbert")
    out["dac_units"] = (round(62.5e-6 / UNIT), "", "62.5 uA per DAC")

    # cascode gate one overdrive plus margin below the mirror's V_SG
    headroom = vgs_for(pmos, 6) + 0.45
    bias_current = 50e-6
    density = np.interp(headroom, pmos["vgs"], pmos["id_per_w"])
    out["cascode_bias_sink_m"] = (round(bias_current / (IREF / out["ref_nmos_m"][0])), "", "50 uA from the reference")
    out["cascode_bias_l"] = (1.0, "um", "same length as the mirror to track it")
    out["cascode_bias_w"] = (micron(bias_current / density), "um", f"V_SG {headroom:.2f} V at 50 uA")

    # vti and vec, each resistor behind its power-down switch
    sink = VTI_SINK
    vti_resistance = VTI_DROP / (sink + BASE_CURRENT)
    out["vti_sink_m"] = (round(VTI_SINK / (IREF / out["ref_nmos_m"][0])), "", "500 uA")
    out["vti_res_w"] = (4.0, "um", "0.13 mA/um")
    out["vti_res_l"] = (micron(rppd_length(vti_resistance - VTI_SWITCH, 4e-6)), "um",
                        f"rppd {vti_resistance - VTI_SWITCH:.0f} ohm from the switch, {VTI_DROP} V under vec with the sink {sink * 1e6:.0f} uA plus base current")
    out["vti_switch_m"] = (20, "", f"{VTI_SWITCH:.0f} ohm of w=20u l=0.45u units")
    out["vti_cap_side"] = (round(np.sqrt(10e-12 / CMIM) * 1e6), "um", "10 pF from vti to vec, so vti follows vec")
    vec_resistance = VEC_DROP / FOLLOWERS
    out["vec_res_w"] = (40.0, "um", "0.2 mA/um")
    out["vec_res_l"] = (micron(rppd_length(vec_resistance - VEC_SWITCH, 40e-6)), "um", f"rppd {vec_resistance - VEC_SWITCH:.1f} ohm behind the switch")
    out["vec_switch_m"] = (60, "", f"{VEC_SWITCH} ohm of w=20u l=0.45u units")
    out["vec_cap_side"] = (round(np.sqrt(120e-12 / CMIM) * 1e6), "um", "120 pF to vcc, holds vec while the switches change state and the tails come up")

    # vti and vec replica, reference units in series
    replica = REPLICA_CURRENT
    out["replica_units"] = (REPLICA_UNITS, "", f"{replica * 1e6:.2f} uA from units that match the reference diode")
    out["replica_vec_l"] = (micron(rppd_length(REPLICA_VEC_DROP / replica, 0.5e-6)), "um",
                            f"rppd {REPLICA_VEC_DROP / replica / 1e3:.0f} kohm, vec's drop")
    out["replica_vti_l"] = (micron(rppd_length(REPLICA_VTI_DROP / replica, 0.5e-6)), "um",
                            f"rppd {REPLICA_VTI_DROP / replica / 1e3:.0f} kohm, vti's drop under vec")

    # bleed reference, rhigh into diode units of the bleed size
    out["bleed_units"] = (BLEED_UNITS, "", "w=1u l=10u, the bleed unit of gilbert and dac")
    out["bleed_res_l"] = (166.7, "um", "three 0.5 um rhigh segments, 1.36 Mohm in all, each under 1 V to its well")

    # bandgap comparator, Vbe slope at the trip current from 0 C and 85 C runs
    cold, hot = vbe("slow", TRIP_CURRENT), vbe("slow_hot", TRIP_CURRENT)
    slope = (hot - cold) / 85
    thermal = BOLTZMANN_Q * 300.15
    r1 = thermal * np.log(EMITTER_RATIO) / TRIP_CURRENT
    ratio = -slope / (2 * BOLTZMANN_Q * np.log(EMITTER_RATIO))
    bandgap = vbe(corner, TRIP_CURRENT) + 2 * ratio * thermal * np.log(EMITTER_RATIO) + TRIP_OFFSET
    r_bottom = DIVIDER * bandgap / THRESHOLD
    r_hyst = HYSTERESIS * r_bottom / bandgap
    r_mid = r_bottom
    r_top = DIVIDER - r_bottom - r_mid - r_hyst
    out["q1_nx"] = (EMITTER_RATIO, "", f"one instance, so each HBT carries the full {TRIP_CURRENT * 1e6:.0f} uA at trip")
    out["ptat_l"] = (micron(rhigh_length(r1), 0.1), "um", f"R1 {r1 / 1e3:.1f} k, {TRIP_CURRENT * 1e6:.0f} uA at trip")
    out["ctat_l"] = (micron(rhigh_length(ratio * r1), 0.1), "um", f"R2 = {ratio:.2f} R1 cancels {slope * 1e3:.2f} mV/K")
    out["div_bottom_l"] = (micron(rhigh_length(r_bottom), 0.1), "um", f"bandgap {bandgap:.3f} V at {THRESHOLD} V")
    out["div_mid_l"] = (micron(rhigh_length(r_mid), 0.1), "um", "cascode gates a bandgap above the bases, HBT V_CE near 0.8 V")
    out["div_top_l"] = (micron(rhigh_length(r_top), 0.1), "um", f"{DIVIDER / 1e6:.1f} Mohm in all, {THRESHOLD / DIVIDER * 1e6:.1f} uA at trip")
    out["div_hyst_l"] = (micron(rhigh_length(r_hyst), 0.1), "um", f"{HYSTERESIS * 1e3:.0f} mV of hysteresis")

    out["copy_l"] = (4.0, "um", "output mirrors at half the branch currents, twice the load length")
    out["hold_sink_l"] = (30.0, "um", "iref / 3600, 28 nA holds the output low while the I1 copy wakes")

    # reference detector, a quarter of I1 against a fixed fraction of iref
    sink_ratio = 4 * 0.5 * IREF / TRIP_CURRENT / 1.3
    out["detect_pmos_l"] = (8.0, "um", "a quarter of I1 as the pull-up")
    out["detect_nmos_w"] = (0.5, "um", "minimum practical width")
    out["detect_nmos_l"] = (micron(0.5e-6 * sink_ratio / out["ref_nmos_m"][0] / 10, 0.1), "um",
                            f"iref / {sink_ratio:.0f}, trips near half of iref with I1 1.3 times the trip current")
    return out
