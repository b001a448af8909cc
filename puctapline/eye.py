"""Equalization of a named channel by the model's macro, and the model against the transistors."""

import argparse
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from puctapline import channel, corners, model
from puctapline.deck import ROOT, models_and_cells, run, run_text
from puctapline.filterbench import AC_BODY, SAMPLES, STEP, pattern_source, recovered_pulse
from puctapline.fit import STEPS, fit_codes
from puctapline.isi import isi_db
from puctapline.prbs import prbs7
from puctapline.wrdata import read_blocks

CHANNELS = ROOT / "tests" / "cases"
PATTERN_START = 2e-9
TAPS = 4

# The transistors' AC stops at the model sweep's 400th point (20 GHz), where the channel leaves
# under 1e-6 of the pulse; the full sweep to 50 GHz took 2.5 times as long.
COMPARE_POINTS = 400
LARGEST_CUT = 1e-4


def log(text):
    print(f"* {text}", flush=True)


def load_channel(name):
    """Target ISI (dB) and bit edge (s) of a channel file in tests/cases."""
    path = CHANNELS / f"{name}.toml"
    if not path.is_file():
        known = sorted(item.stem for item in CHANNELS.glob("*.toml"))
        raise RuntimeError(f"no channel named {name!r}; known channels: {', '.join(known) or 'none'}")
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    if table.get("shape") != "gaussian":
        raise RuntimeError(f"channel {name}: shape must be \"gaussian\"")
    try:
        return float(table["isi_db"]), float(table["edge_ps"]) * 1e-12
    except (KeyError, TypeError, ValueError):
        raise RuntimeError(f"channel {name}: needs numbers isi_db and edge_ps") from None


def model_text(card, body):
    return card.read_text() + (ROOT / "benches" / "model.inc").read_text() + body


def transient_body(codes, source, end):
    params = " ".join(f"code{k}={code}" for k, code in enumerate(codes))
    return f""".param {params}
{source}
Vsigout sigout 0 0
.option method=gear
.save in_p in_n out_p out_n
.control
set wr_singlescale
set wr_vecnames
tran {STEP} {end} 0 0.1n
let input = v(in_p) - v(in_n)
let output = v(out_p) - v(out_n)
wrdata eye.dat input output
.endc
"""


def compare_body(stop):
    """AC deck of the transistor macro with each tap at +31 alone, one block a tap, on
    COMPARE_POINTS of the model's sweep up to stop."""
    points = []
    for tap in range(TAPS):
        step = "" if tap == 0 else f"alterparam code{tap - 1} = 0\nalterparam code{tap} = 31\nreset\n"
        points.append(f"""* tap {tap} at +31 alone
{step}optran 0 1 1 0 1n 0
ac lin {COMPARE_POINTS} 10meg {stop:.9e}
let output = v(out_p) - v(out_n)
wrdata compare.dat output
""")
    return f""".param code0=31 code1=0 code2=0 code3=0
Vsig sig 0 dc 0 ac 1
Vsigout sigout 0 0
* a 1 nS shunt on every node, as in the tap bench
.option klu gmin=1e-11 gminfactor=100 rshunt=1e9
.save out_p out_n
.control
* gmin stepping at once: the plain Newton pass failed at every operating point of the macro
set wr_singlescale
set wr_vecnames
set appendwrite
{"".join(points)}.endc
"""


def transistor_responses(blocks, freq):
    """The four output responses of the transistor AC run, checked against the model's sweep."""
    if len(blocks) != TAPS:
        raise RuntimeError(f"the transistor AC run gave {len(blocks)} responses, not {TAPS}")
    responses = []
    for tap, block in enumerate(blocks):
        if "output" not in block or "frequency" not in block:
            raise RuntimeError(f"the transistor response of tap {tap} has no output or frequency column")
        if block["frequency"].shape != np.shape(freq) or not np.allclose(block["frequency"].real, freq):
            raise RuntimeError(f"the transistor sweep of tap {tap} differs from the model's")
        responses.append(block["output"])
    return responses


def pulse_error(freq, model_response, transistor_response, sigma, edge):
    """The model's single-bit response against the transistors', both at the transistors' peak,
    in percent."""
    reference = channel.pulse(freq, transistor_response, sigma, edge=edge)
    candidate = channel.pulse(freq, model_response, sigma, edge=edge)
    peak = int(np.argmax(np.abs(reference)))
    if reference[peak] == 0:
        raise ValueError("the transistor macro's pulse is zero")
    return float(abs(candidate[peak] / reference[peak] - 1) * 100)


def peak_shift(freq, model_response, transistor_response, sigma, edge, step=2e-12):
    """Time of the model's pulse peak less the transistors', on the pulse's own time step."""
    reference = channel.pulse(freq, transistor_response, sigma, edge=edge)
    candidate = channel.pulse(freq, model_response, sigma, edge=edge)
    return step * float(np.argmax(np.abs(candidate)) - np.argmax(np.abs(reference)))


def pulse_errors(freq, model_responses, transistor_responses, sigma, edge):
    """pulse_error of every tap, in tap order."""
    if len(model_responses) != TAPS or len(transistor_responses) != TAPS:
        raise ValueError(f"need {TAPS} model and {TAPS} transistor responses")
    return [pulse_error(freq, model_response, transistor_response, sigma, edge)
            for model_response, transistor_response in zip(model_responses, transistor_responses)]


def worst_tap(errors):
    """Index of the largest error."""
    errors = np.asarray(errors, dtype=float)
    if errors.size != TAPS or not np.all(np.isfinite(errors)):
        raise ValueError(f"need {TAPS} finite errors")
    return int(np.argmax(errors))


def equalize(card, folder, models, channel_name):
    """Codes, sigma and the recovered pulses before and after, on the model's macro."""
    target, edge = load_channel(channel_name)
    log("model: single-tap responses from AC")
    (folder / "responses.dat").unlink(missing_ok=True)
    run_text("responses", "eye bench, model single-tap responses", model_text(card, AC_BODY), folder,
             models, "", osdi=[model.OSDI])
    blocks = read_blocks(folder / "responses.dat")
    if len(blocks) != 5:
        raise RuntimeError("the model's AC run did not give five responses")
    freq = blocks[0]["frequency"].real
    sigma = channel.solve_sigma(freq, blocks[0]["input"], target_db=target, edge=edge)
    log(f"channel {channel_name}: sigma {sigma * 1e12:.2f} ps puts {target:.2f} dB on the input port")
    zero = blocks[0]["output"]
    taps = [channel.pulse(freq, (block["output"] - zero) * STEPS / 31, sigma, edge=edge) for block in blocks[1:]]
    codes, predicted = fit_codes(taps, SAMPLES, channel.pulse(freq, zero, sigma, edge=edge))
    log(f"codes {codes}, predicted ISI {predicted:.2f} dB")

    log("model: 1.5 periods of PRBS7 at 10 Gb/s")
    bits = prbs7()
    source, end = pattern_source(sigma, bits, PATTERN_START, edge)
    run_text("eye", "eye bench, PRBS7 on the model", model_text(card, transient_body(codes, source, end)),
             folder, models, "", osdi=[model.OSDI])
    (record,) = read_blocks(folder / "eye.dat")
    before = recovered_pulse(record["time"], record["input"], bits, PATTERN_START)
    after = recovered_pulse(record["time"], record["output"], bits, PATTERN_START)
    np.savetxt(folder / "pulses.csv", np.column_stack([STEP * np.arange(before.size), before, after]),
               delimiter=",", header="time_s,input_v,output_v", comments="")
    return blocks, sigma, edge, before, after


def main():
    parser = argparse.ArgumentParser(description="PRBS7 through a channel and the model's macro")
    parser.add_argument("--channel", default="mmf5db")
    parser.add_argument("--corner", default=None)
    arguments = parser.parse_args()
    bench = "SIGNOFF_DIR" in os.environ
    corner = arguments.corner or os.environ.get("SIGNOFF_CORNER", "typical")
    model.check_corner(corner)
    load_channel(arguments.channel)

    if bench:
        folder = Path(os.environ["SIGNOFF_DIR"])
        models, cells = models_and_cells()
        card, _ = model.fit_corner(corner, folder, models, cells)
    else:
        folder = ROOT / "build" / "eye" / corner
        models = corners.header(corner)
        card = ROOT / "build" / "model" / corner / "tapmodel.inc"
        if not card.is_file():
            log(f"no model card at {corner} yet: fitting it first")
            card, _ = model.fit_corner(corner, card.parent, models, model.drawn_cells())
        model.check_card(card.read_text())

    blocks, sigma, edge, before, after = equalize(card, folder, models, arguments.channel)
    print(f"isi_in_db = {isi_db(before, SAMPLES)[0]:.4f}", flush=True)
    print(f"isi_db = {isi_db(after, SAMPLES)[0]:.4f}", flush=True)

    if bench:
        log("transistors: each tap at +31 alone through the macro, from AC")
        latches = (ROOT / "benches" / "latches.inc").read_text()
        (folder / "compare.dat").unlink(missing_ok=True)
        freq = blocks[0]["frequency"].real[:COMPARE_POINTS]
        if channel.gaussian(freq[-1], sigma) > LARGEST_CUT:
            raise RuntimeError(f"the channel passes more than {LARGEST_CUT:g} at the compared sweep's "
                               f"end ({freq[-1] / 1e9:.1f} GHz)")
        run("compare", "eye bench, each tap on transistors", "static.inc", latches + compare_body(freq[-1]), folder)
        transistors = transistor_responses(read_blocks(folder / "compare.dat"), freq)
        responses = [block["output"][:COMPARE_POINTS] for block in blocks[1:]]
        errors = pulse_errors(freq, responses, transistors, sigma, edge)
        for tap, (error, model_response, transistor_response) in enumerate(zip(errors, responses, transistors)):
            shift = peak_shift(freq, model_response, transistor_response, sigma, edge)
            log(f"tap {tap}: {error:.3f} %, model peak {shift * 1e12:+.0f} ps from the transistors'")
        print(f"pulse_error_pct = {errors[worst_tap(errors)]:.3f}", flush=True)
    else:
        from puctapline.plots import pulse_plot
        picture = folder / "pulses.png"
        pulse_plot(folder / "pulses.csv", picture, f"model at {corner}, channel {arguments.channel}")
        log(f"wrote {picture}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        sys.exit(f"eye bench failed: {error}")
