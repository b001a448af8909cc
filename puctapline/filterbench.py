"""Equalization of the Gaussian channel by the whole macro on transistors.

Single-tap responses come from AC, the codes from a least-squares fit rounded to codes, and the
figures from one transient: a running macro powered down at 5 ns, a wake by the sequencer at
100 ns with the input idle, then 1.5 periods of PRBS7 through the channel.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from puctapline import channel
from puctapline.fit import FULL_CODE, STEPS, combine, fit_codes
from puctapline.isi import isi_db
from puctapline.post import check_powered_down
from puctapline.prbs import prbs7, recover_pulse, symbols
from puctapline.deck import ROOT, run
from puctapline.wrdata import read_blocks

UI = 100e-12
STEP = 2e-12
SAMPLES = int(round(UI / STEP))
SOURCE_STEP = 10e-12
AMPLITUDE = 0.2
RELEASE = 100e-9
PRBS_START = 300e-9
SETTLE_BITS = 63
LEAD_BITS = 5


def log(text):
    print(f"* {text}", flush=True)


def code_params(codes):
    return " ".join(f"code{k}={code}" for k, code in enumerate(codes))


# The operating points start from the feedthrough bench's guesses: the plain levels of macro.inc
# and the DAC's latches set (benches/latches.inc, which main puts before this body), with gmin
# from 1e-11 in steps of 100 and the transient fallback off. With the plain guesses alone the zero-code point at
# slow_hot failed every stepping, the fallback too, once the ladders ended in rppd; with the tap
# bench's corner-fitted levels tap 0 at +31 failed at slow MOS with 3.465 V and 0 C.
AC_BODY = """.param code0=0 code1=0 code2=0 code3=0
Vsig sig 0 dc 0 ac 1
Vsigout sigout 0 0
* a 1 nS shunt on every node, as in the tap bench
.option klu gmin=1e-11 gminfactor=100 rshunt=1e9
.save in_p in_n out_p out_n
.control
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
set appendwrite
compose k0_list values 0 31 0 0 0
compose k1_list values 0 0 31 0 0
compose k2_list values 0 0 0 31 0
compose k3_list values 0 0 0 0 31
let point = 0
while point < 5
  let value = k0_list[point]
  alterparam code0 = $&value
  let value = k1_list[point]
  alterparam code1 = $&value
  let value = k2_list[point]
  alterparam code2 = $&value
  let value = k3_list[point]
  alterparam code3 = $&value
  reset
  optran 1 1 1 0 1n 0
* start under the first bin of the pulse records (62.5 and 78.7 MHz)
  ac lin 1000 10meg 50g
  let input = v(in_p) - v(in_n)
  let output = v(out_p) - v(out_n)
  wrdata responses.dat input output
  let point = point + 1
end
.endc
"""


def channel_period(sigma, bits, step, lines=False, edge=20e-12):
    """One period of the channel's output for the bit pattern, every step.

    With lines, the spectrum is divided by sinc^2(f step), the low-pass of straight lines between
    the points, so that a PWL through the points is the channel's output.
    """
    points = int(round(bits.size * UI / step))
    grid = np.fft.rfftfreq(points, step)
    pattern = np.fft.fft(symbols(bits))[np.arange(grid.size) % bits.size]
    spectrum = channel.bit_spectrum(grid, UI, edge) * channel.gaussian(grid, sigma) * pattern
    if lines:
        spectrum /= np.sinc(grid * step) ** 2
    return np.fft.irfft(spectrum * points / (bits.size * UI), points)


def source_waveform(sigma, bits):
    """One period of the channel's output for the bit pattern, on the 2 ps grid."""
    return channel_period(sigma, bits, STEP)


def source_points(sigma, bits, edge=20e-12):
    """One period of the PWL source's points, every SOURCE_STEP, which carry the channel's spectrum
    divided by the straight lines' own low-pass."""
    return channel_period(sigma, bits, SOURCE_STEP, lines=True, edge=edge)


def pattern_source(sigma, bits, start, edge=20e-12):
    """PWL source of 1.5 periods of the pattern through the channel from start, and its last time."""
    period = source_points(sigma, bits, edge)
    index = np.arange(0, int(1.5 * period.size) + 1)
    wave = AMPLITUDE * period[index % period.size]
    times = start + SOURCE_STEP * index
    rows = ["+ 0 0", f"+ {start - STEP:.6e} 0"] + [f"+ {t:.6e} {v:.6e}" for t, v in zip(times, wave)]
    return "Vsig sig 0 pwl(\n" + "\n".join(rows) + "\n+ )", times[-1]


def transient_body(codes, sigma, bits):
    source, end = pattern_source(sigma, bits, PRBS_START)
    return f""".param {code_params(codes)}
* Tie the tap outputs to their ladder nodes, because this bench reads no tap current and the
* probes' branch currents stalled its steps. This .param overrides the one in spice/filter.sp.
.param tap_probes=0
Ven en_src 0 pwl(0 0 {RELEASE} 0 {RELEASE + 50e-12} {{vddd}})
Ren en_src en 50
* Every point of the pattern is a breakpoint, which holds the steps near 1 ps while it runs.
{source}
Vsigout sigout 0 0
.option method=gear klu
.save en ready vcc vti i(vcc) in_p in_n out_p out_n
.control
optran 1 1 1 10n 300n 0
set wr_singlescale
set wr_vecnames
tran {STEP} {end} 0 1n
let input = v(in_p) - v(in_n)
let output = v(out_p) - v(out_n)
wrdata transient.dat v(en) v(ready) v(vcc) v(vti) i(vcc) input output
.endc
"""


def recovered_pulse(time, signal, bits, start=PRBS_START):
    """Single-bit response recovered from the last whole period of the record.

    The bits are aligned LEAD_BITS late, so that the response sits LEAD_BITS cursors into the
    window and the precursors of a response with little delay (the input pins) do not wrap onto
    its tail.
    """
    first = start + SETTLE_BITS * UI
    grid = first + STEP * np.arange(bits.size * SAMPLES)
    if time[0] > grid[0] or time[-1] < grid[-1]:
        raise ValueError("the record does not cover the last whole period of the pattern")
    return recover_pulse(np.interp(grid, time, signal), np.roll(bits, -SETTLE_BITS - LEAD_BITS), SAMPLES)


def recovered_isi(time, signal, bits, start=PRBS_START):
    """ISI of the single-bit response recovered from the last whole period of the record."""
    return isi_db(recovered_pulse(time, signal, bits, start), SAMPLES)[0]


def parse_codes(text):
    """Four signed codes from a comma-separated list, each within -31..31."""
    try:
        codes = [int(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"codes {text!r} are not four integers separated by commas") from None
    if len(codes) != 4 or any(abs(code) > FULL_CODE for code in codes):
        raise argparse.ArgumentTypeError(f"codes {text!r} are not four codes within -31..31")
    return codes


def arguments(argv=None):
    parser = argparse.ArgumentParser(prog="puctapline.filterbench", description=__doc__.splitlines()[0])
    parser.add_argument("--isi", type=float, default=5.0, help="ISI of the channel at the input port, in dB")
    parser.add_argument("--codes", type=parse_codes, help="four signed codes, such as -4,31,-7,-1, in place of the fit")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}: single-tap responses from AC")
    latches = (ROOT / "benches" / "latches.inc").read_text()
    run("responses", "filter bench, single-tap responses", "static.inc", latches + AC_BODY, folder)
    blocks = read_blocks(folder / "responses.dat")
    if len(blocks) != 5:
        raise RuntimeError("the AC run did not give five responses")
    freq = blocks[0]["frequency"].real
    sigma = channel.solve_sigma(freq, blocks[0]["input"], target_db=options.isi)
    log(f"channel sigma {sigma * 1e12:.2f} ps puts {options.isi:.2f} dB on the input port")

    zero = blocks[0]["output"]
    taps = [channel.pulse(freq, (block["output"] - zero) * STEPS / 31, sigma) for block in blocks[1:]]
    offset = channel.pulse(freq, zero, sigma)
    codes, predicted = fit_codes(taps, SAMPLES, offset)
    log(f"fitted codes {codes}, predicted ISI {predicted:.2f} dB")
    if options.codes is not None:
        codes = options.codes
        predicted = isi_db(combine(taps, codes, offset), SAMPLES)[0]
        log(f"given codes {codes}, predicted ISI {predicted:.2f} dB")

    bits = prbs7()
    log("transient: wake by the sequencer, then 1.5 periods of PRBS7")
    run("transient", "filter bench, equalized PRBS7", "sequencer.inc", transient_body(codes, sigma, bits), folder)
    (record,) = read_blocks(folder / "transient.dat")
    time = record["time"]
    level = 0.5 * float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    check_powered_down(record, RELEASE - 1e-9)
    ready = time[np.nonzero(record["v(ready)"] >= level)[0]]
    if ready.size == 0 or ready[0] > PRBS_START:
        raise RuntimeError("ready did not rise before the pattern started")
    log(f"ready {(ready[0] - RELEASE) * 1e9:.1f} ns after release")
    print(f"isi_in_db = {recovered_isi(time, record['input'], bits):.4f}")
    print(f"isi_db = {recovered_isi(time, record['output'], bits):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        sys.exit(f"filter bench failed: {error}")
