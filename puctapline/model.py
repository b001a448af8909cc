"""Fit of the Verilog-A tap model to one transistor tap."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from puctapline import corners
from puctapline.deck import ROOT, run_text
from puctapline.wrdata import read_blocks

FULL_WEIGHT = 31 / 32
AMPLITUDE = 0.2
TONE = 1e9
BAND = (0.1e9, 20e9)
LARGEST_VL = 100.0
OSDI = ROOT / "build" / "model" / "tap.osdi"

FIT_BODY = f"""Vsig sig 0 dc 0 ac 1 sin(0 {AMPLITUDE} {TONE:g})
Vsigout sigout 0 dc 0 ac 0
.option klu gmin=1e-11
.save vti inp inn outp outn i(vinp) i(vinn) i(voutp) i(voutn)
.control
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
set appendwrite
op
let common = 0 * v(vti) + i(voutp) + i(voutn)
let level = v(vti)
wrdata tapfit.dat common level

* forward and input admittances at +31
ac dec 20 100meg 20g
let forward = (i(voutp) - i(voutn)) / (v(inp) - v(inn))
let input = (i(vinp) - i(vinn)) / (v(inp) - v(inn))
wrdata tapfit.dat forward input

* output admittance, input pins held
alter @vsig[acmag] = 0
alter @vsigout[acmag] = 1
ac dec 20 100meg 20g
let output = (i(voutp) - i(voutn)) / (v(outp) - v(outn))
wrdata tapfit.dat output

* zero-weight transfer
alterparam code = 0
reset
optran 1 1 1 0 1n 0
ac dec 20 100meg 20g
let feedthrough = (i(voutp) - i(voutn)) / (v(inp) - v(inn))
wrdata tapfit.dat feedthrough

* 400 mVppd at 1 GHz, +31
alterparam code = 31
reset
optran 1 1 1 0 1n 0
tran 2p 6n 0 2p
let large = i(voutp) - i(voutn)
wrdata tapfit.dat large
.endc
"""

PARAMETERS = ("g", "vl", "fn", "q", "gf", "cin", "cout", "icm")


def log(text):
    print(f"* {text}", flush=True)


def capacitance(freq, admittance):
    """Capacitance that least-squares fits the imaginary part of an admittance over the band."""
    omega = 2 * np.pi * np.asarray(freq)
    susceptance = np.imag(admittance)
    return float(np.dot(omega, susceptance) / np.dot(omega, omega))


def path(freq, gain, natural, quality):
    """Second-order low-pass path of natural frequency and quality factor, times a gain."""
    s = 1j * np.asarray(freq) / natural
    return gain / (1 + s / quality + s * s)


def fit_path(freq, response):
    """Gain, natural frequency and quality factor that fit the magnitude of a transfer in dB.

    The phase is left out: the tap's own delay is more than a second-order path gives at its
    bandwidth, and a delay common to every tap moves neither the pulse peak nor the ISI.
    """
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(response)
    if freq.size < 8 or np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise ValueError("need a finite transfer at eight or more frequencies")

    def error(x):
        model = np.abs(path(freq, np.exp(x[0]), np.exp(x[1]), np.exp(x[2])))
        return 20 * np.log10(model / magnitude)

    start = [np.log(magnitude[0]), np.log(2 * freq[-1]), np.log(0.7)]
    result = least_squares(error, start)
    gain, natural, quality = np.exp(result.x)
    sign = np.sign(np.real(response[0]))
    return float(sign * gain), float(natural), float(quality)


def fundamental(time, signal, tone, cycles=2):
    """Amplitude of the tone in the last whole cycles of a record."""
    time = np.asarray(time, dtype=float)
    start = time[-1] - cycles / tone
    if start < time[0]:
        raise ValueError("the record is shorter than the cycles asked for")
    grid = np.linspace(start, time[-1], 400 * cycles, endpoint=False)
    values = np.interp(grid, time, signal)
    phase = 2 * np.pi * tone * grid
    return float(2 * np.hypot(np.mean(values * np.cos(phase)), np.mean(values * np.sin(phase))))


def tanh_ratio(amplitude, vl):
    """Fundamental of vl tanh(a sin / vl) over a."""
    phase = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    return float(2 * np.mean(vl * np.tanh(amplitude * np.sin(phase) / vl) * np.sin(phase)) / amplitude)


def limit_voltage(amplitude, ratio):
    """V_L whose tanh compresses a sine of the amplitude at the path's output to the ratio."""
    if ratio >= tanh_ratio(amplitude, LARGEST_VL):
        return LARGEST_VL
    return float(brentq(lambda vl: tanh_ratio(amplitude, vl) - ratio, amplitude / 50, LARGEST_VL, xtol=1e-6))


def fit(blocks):
    """Model parameters from the fit deck's five blocks."""
    names = ["common", "forward", "output", "feedthrough", "large"]
    if [next(key for key in block if key in names) for block in blocks] != names:
        raise ValueError("the fit record does not hold its five blocks in order")
    operating, forward, output, zero, large = blocks
    freq = forward["frequency"].real
    band = (freq >= BAND[0]) & (freq <= BAND[1])
    gain, natural, quality = fit_path(freq[band], forward["forward"][band] / FULL_WEIGHT)
    small = abs(np.interp(TONE, freq, np.abs(forward["forward"])))
    ratio = fundamental(large["time"], large["large"], TONE) / (AMPLITUDE * small)
    swing = AMPLITUDE * abs(path(TONE, 1.0, natural, quality))
    parameters = {
        "g": gain,
        "vl": limit_voltage(swing, ratio),
        "fn": natural,
        "q": quality,
        "gf": float(np.real(zero["feedthrough"][0])),
        "cin": capacitance(freq[band], forward["input"][band]),
        "cout": capacitance(freq[band], output["output"][band]),
        "icm": float(operating["common"][0].real),
    }
    return parameters, float(operating["level"][0].real), 20 * np.log10(ratio)


def model_card(parameters, level, corner):
    """The .model line and the level of vti, as a SPICE include."""
    values = " ".join(f"{name}={parameters[name]:.6e}" for name in PARAMETERS)
    return (f"* tap model at {corner}, written by make fit (puctapline/model.py); generated\n"
            f".model tapmodel tap {values}\n.param model_vti={level:.6f}\n")


def check_card(text):
    """Raise unless a model card sets exactly the model's parameters.

    ngspice passes over a parameter that the compiled model does not know, so a card written for
    an older model would run with that model's defaults.
    """
    lines = [line.split() for line in text.splitlines() if line.startswith(".model tapmodel tap ")]
    if len(lines) != 1:
        raise RuntimeError("the model card holds no single .model tapmodel tap line")
    names = sorted(field.split("=", 1)[0] for field in lines[0][3:])
    if names != sorted(PARAMETERS):
        raise RuntimeError(f"the model card sets {', '.join(names)}, not the model's parameters: run make fit again")


def fit_corner(corner, folder, models=None, cells=None):
    """Simulate one tap at the corner, fit the model, and write its card into the folder."""
    log(f"corner {corner}: one tap, AC at +31 and 0, and 400 mVppd at 1 GHz")
    text = (ROOT / "benches" / "tapfit.inc").read_text()
    (folder / "tapfit.dat").unlink(missing_ok=True)
    run_text("tapfit", "tap model fit", text + FIT_BODY, folder, models, cells)
    parameters, level, compression = fit(read_blocks(folder / "tapfit.dat"))
    log(f"G {parameters['g'] * 1e3:.3f} mS, f_n {parameters['fn'] / 1e9:.2f} GHz, Q {parameters['q']:.3f}, "
        f"V_L {parameters['vl']:.3f} V from {compression:.3f} dB, C_in {parameters['cin'] * 1e15:.1f} fF, "
        f"C_out {parameters['cout'] * 1e15:.1f} fF, I_cm {parameters['icm'] * 1e3:.3f} mA, "
        f"g_f {parameters['gf'] * 1e6:.2f} uS")
    card = folder / "tapmodel.inc"
    card.write_text(model_card(parameters, level, corner))
    return card, parameters


def drawn_cells():
    """The extracted gilbert and dac, and the bias block's schematic."""
    names = [ROOT / "build" / "folded" / "gilbert.spice", ROOT / "build" / "folded" / "dac.spice",
             ROOT / "spice" / "bias.sp"]
    for name in names:
        if not name.exists():
            raise RuntimeError(f"{name} is missing; run make extracted")
    return "".join(name.read_text() for name in names)


def check_corner(corner):
    known = corners.corners()
    if corner not in known:
        raise RuntimeError(f"corner {corner!r} is not one of the limits' corners: {', '.join(known)}")


def main():
    parser = argparse.ArgumentParser(description="fit the tap model at one corner")
    parser.add_argument("corner")
    arguments = parser.parse_args()
    check_corner(arguments.corner)
    folder = ROOT / "build" / "model" / arguments.corner
    card, _ = fit_corner(arguments.corner, folder, corners.header(arguments.corner), drawn_cells())
    log(f"wrote {card}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        sys.exit(f"model fit failed: {error}")
