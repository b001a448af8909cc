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
COMPARED_TAP = 2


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


COMPARE_BODY = f""".param code0=0 code1=0 code2=0 code3=0
.param code{COMPARED_TAP}=31
Vsig sig 0 dc 0 ac 1
Vsigout sigout 0 0
.option klu gmin=1e-11 gminfactor=100
.save in_p in_n out_p out_n
.control
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
ac lin 1000 10meg 50g
let input = v(in_p) - v(in_n)
let output = v(out_p) - v(out_n)
wrdata compare.dat input output
.endc
"""


def peak(freq, response, sigma, edge):
    """The single-bit response's value of largest magnitude, with its sign."""
    pulse = channel.pulse(freq, response, sigma, edge=edge)
    return float(pulse[np.argmax(np.abs(pulse))])


def pulse_error(freq, model_response, transistor_response, sigma, edge):
    """Peak of the model's single-bit response against the transistors', in percent."""
    reference = peak(freq, transistor_response, sigma, edge)
    if reference == 0:
        raise ValueError("the transistor macro's pulse is zero")
    return abs(peak(freq, model_response, sigma, edge) / reference - 1) * 100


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
        log(f"transistors: tap {COMPARED_TAP} at +31 through the macro, from AC")
        latches = (ROOT / "benches" / "latches.inc").read_text()
        run("compare", "eye bench, one tap on transistors", "static.inc", latches + COMPARE_BODY, folder)
        (transistors,) = read_blocks(folder / "compare.dat")
        freq = blocks[0]["frequency"].real
        if not np.allclose(transistors["frequency"].real, freq):
            raise RuntimeError("the transistor and model sweeps differ")
        error = pulse_error(freq, blocks[1 + COMPARED_TAP]["output"], transistors["output"], sigma, edge)
        print(f"pulse_error_pct = {error:.3f}", flush=True)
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
