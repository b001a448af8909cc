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
DELAY_POINTS = (1e9, 5e9, 10e9)
LARGEST_VL = 100.0
OSDI = ROOT / "build" / "model" / "tap.osdi"

FIT_BODY = f"""Vsig sig 0 dc 0 ac 1 sin(0 {AMPLITUDE} {TONE:g})
Vsigout sigout 0 dc 0 ac 0
* gmin steps of 100 and a 1 nS shunt on every node, as in the macro's tap bench: without them the
* zero-weight point at slow_hot failed every stepping
.option klu gmin=1e-11 gminfactor=100 rshunt=1e9
.save vti inp inn outp outn i(vinp) i(vinn) i(voutp) i(voutn)
.control
* gmin stepping at once: the plain Newton pass failed at every operating point of the tap
optran 0 1 1 0 1n 0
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

* 400 mVppd at 1 GHz, +31
tran 5p 4n 0 5p
let large = i(voutp) - i(voutn)
wrdata tapfit.dat large

* zero-weight transfer, last because alterparam and reset read the whole deck again
alterparam code = 0
reset
optran 0 1 1 0 1n 0
ac dec 20 100meg 20g
let feedthrough = (i(voutp) - i(voutn)) / (v(inp) - v(inn))
wrdata tapfit.dat feedthrough
.endc
"""

PARAMETERS = ("g", "vl", "fn", "q", "fz", "tau", "gf", "cin", "cout", "icm")


def log(text):
    print(f"* {text}", flush=True)


def capacitance(freq, admittance):
    """Capacitance that least-squares fits the imaginary part of an admittance over the band."""
    omega = 2 * np.pi * np.asarray(freq)
    susceptance = np.imag(admittance)
    return float(np.dot(omega, susceptance) / np.dot(omega, omega))


def path(freq, gain, natural, quality, zero=np.inf, delay=0.0):
    """The model's path: a second-order low-pass of natural frequency and quality factor, a zero,
    and a first-order all-pass of the delay at low frequency, times a gain."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    wn = 2 * np.pi * natural
    wz = 2 * np.pi * zero
    lowpass = 1 / (1 + s / (quality * wn) + (s / wn) ** 2)
    allpass = (1 - s * delay / 2) / (1 + s * delay / 2)
    return gain * (1 + s / wz) * lowpass * allpass


def group_delay(freq, response):
    """Group delay of a transfer, from the slope of its unwrapped phase."""
    return -np.gradient(np.unwrap(np.angle(response)), 2 * np.pi * np.asarray(freq, dtype=float))


# natural frequency, quality factor, zero and delay, fitted as logarithms
SHAPE_LOW = np.log([1e9, 0.1, 1e9, 1e-15])
SHAPE_HIGH = np.log([1e12, 10.0, 1e13, 100e-12])


def fit_path(freq, response):
    """Gain, natural frequency, quality factor, zero and delay that fit a transfer's gain and
    group delay.

    Gain errors count in nepers and delay errors as the phase that they make at their frequency
    (radians), so that the tap's slow delay term below 1 GHz, which carries under a degree of
    phase, does not pull the fit.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    magnitude = np.abs(response)
    if (freq.size < 8 or freq.shape != response.shape or np.any(magnitude <= 0)
            or not np.all(np.isfinite(response)) or np.any(np.diff(freq) <= 0)):
        raise ValueError("need a finite transfer at eight or more rising frequencies")
    omega = 2 * np.pi * freq
    delay = group_delay(freq, response)

    def shape(x):
        return path(freq, 1.0, *np.exp(x))

    def best_gain(model):
        return np.exp(np.mean(np.log(magnitude / np.abs(model))))

    def error(x):
        model = shape(x)
        return np.concatenate([np.log(best_gain(model) * np.abs(model) / magnitude),
                               omega * (group_delay(freq, model) - delay)])

    start = np.log([2 * freq[-1], 0.7, 2 * freq[-1], 1e-12])
    result = least_squares(error, start, bounds=(SHAPE_LOW, SHAPE_HIGH))
    natural, quality, zero, tau = np.exp(result.x)
    gain = np.sign(np.real(response[0])) * best_gain(shape(result.x))
    return float(gain), float(natural), float(quality), float(zero), float(tau)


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
    names = ["common", "forward", "output", "large", "feedthrough"]
    if [next(key for key in block if key in names) for block in blocks] != names:
        raise ValueError("the fit record does not hold its five blocks in order")
    operating, forward, output, large, zero_weight = blocks
    freq = forward["frequency"].real
    band = (freq >= BAND[0]) & (freq <= BAND[1])
    gain, natural, quality, zero, delay = fit_path(freq[band], forward["forward"][band] / FULL_WEIGHT)
    small = abs(np.interp(TONE, freq, np.abs(forward["forward"])))
    ratio = fundamental(large["time"], large["large"], TONE) / (AMPLITUDE * small)
    swing = AMPLITUDE * abs(path(TONE, 1.0, natural, quality, zero, delay))
    parameters = {
        "g": gain,
        "vl": limit_voltage(swing, ratio),
        "fn": natural,
        "q": quality,
        "fz": zero,
        "tau": delay,
        "gf": float(np.real(zero_weight["feedthrough"][0])),
        "cin": capacitance(freq[band], forward["input"][band]),
        "cout": capacitance(freq[band], output["output"][band]),
        "icm": float(operating["common"][0].real),
    }
    return parameters, float(operating["level"][0].real), 20 * np.log10(ratio)


def path_delays(forward, parameters):
    """Group delay of the tap's forward transfer and of the fitted path at the delay points."""
    freq = forward["frequency"].real
    fitted = path(freq, 1.0, parameters["fn"], parameters["q"], parameters["fz"], parameters["tau"])
    return (np.interp(DELAY_POINTS, freq, group_delay(freq, forward["forward"])),
            np.interp(DELAY_POINTS, freq, group_delay(freq, fitted)))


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
    blocks = read_blocks(folder / "tapfit.dat")
    parameters, level, compression = fit(blocks)
    log(f"G {parameters['g'] * 1e3:.3f} mS, f_n {parameters['fn'] / 1e9:.2f} GHz, Q {parameters['q']:.3f}, "
        f"f_z {parameters['fz'] / 1e9:.2f} GHz, tau {parameters['tau'] * 1e12:.3f} ps, "
        f"V_L {parameters['vl']:.3f} V from {compression:.3f} dB, C_in {parameters['cin'] * 1e15:.1f} fF, "
        f"C_out {parameters['cout'] * 1e15:.1f} fF, I_cm {parameters['icm'] * 1e3:.3f} mA, "
        f"g_f {parameters['gf'] * 1e6:.2f} uS")
    tap, fitted = path_delays(blocks[1], parameters)
    log(f"group delay at {', '.join(f'{point / 1e9:g}' for point in DELAY_POINTS)} GHz: "
        f"tap {', '.join(f'{value * 1e12:.2f}' for value in tap)} ps, "
        f"path {', '.join(f'{value * 1e12:.2f}' for value in fitted)} ps")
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
