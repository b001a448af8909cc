"""Figures of the deck benches, from the files that each deck wrote in its run folder."""

import os
import sys
from pathlib import Path

import numpy as np

from puctapline import ac
from puctapline.wrdata import read_blocks


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def worst_magnitude(values):
    """The value farthest from zero, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    return max(values, key=abs)


def first_crossing(time, signal, level):
    """Time at which the signal first rises through the level, or None."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal >= level
    if above[0]:
        return float(time[0])
    index = np.nonzero(above)[0]
    if index.size == 0:
        return None
    last = index[0]
    share = (level - signal[last - 1]) / (signal[last] - signal[last - 1])
    return float(time[last - 1] + share * (time[last] - time[last - 1]))


def value_at(time, signal, when):
    return float(np.interp(when, time, np.real(signal)))


def check_start(log_path):
    """Fail when the operating point fell back to a transient one."""
    text = Path(log_path).read_text()
    if "Transient op" in text or "transient op" in text:
        raise RuntimeError("the operating point did not converge; ngspice fell back to a transient one")


RIPPLE_BAND = (1e9, 6e9)


def delay_ripple(freq, transfer, low=RIPPLE_BAND[0], high=RIPPLE_BAND[1]):
    """Peak-to-peak group delay of a transfer between two frequencies, in seconds."""
    freq = np.asarray(freq, dtype=float)
    if freq.size == 0 or freq[0] > low or freq[-1] < high:
        raise ValueError(f"the sweep does not cover {low:.3g} to {high:.3g} Hz")
    delays = ac.group_delays(freq, transfer)
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 3:
        raise ValueError("fewer than three points in the ripple band")
    return float(np.ptp(delays[band]))


def largest_ripple(ripples):
    """The tap with the largest delay ripple and that ripple, from each tap's list of ripples."""
    worst = [(max(values), tap_index) for tap_index, values in ripples.items() if values]
    if len(worst) != len(ripples) or not worst:
        raise ValueError("a tap has no ripple values")
    value, tap_index = max(worst)
    return tap_index, value


def full_weight_gains(points, codes):
    """{(tap, code): port-to-port gain at 1 GHz in dB} of each tap alone at +31 and -31, against
    every tap at zero."""
    zero = [block for block in points if codes(block) == (0, 0, 0, 0)]
    if len(zero) != 1:
        raise ValueError("the sweep needs exactly one point with every tap at zero")
    (zero,) = zero
    freq = zero["frequency"].real
    low = int(np.argmin(abs(freq - 1e9)))
    if abs(freq[low] / 1e9 - 1) > 0.05:
        raise ValueError("the sweep has no point near 1 GHz")
    base = zero["port"][low] / zero["input"][low]
    gains = {}
    for block in points:
        under = int(round(block["under"][0].real))
        weights = codes(block)
        if under < 0 or abs(weights[under]) != 31 or any(code for index, code in enumerate(weights) if index != under):
            continue
        transfer = block["port"][low] / block["input"][low] - base
        gains[(under, weights[under])] = float(20 * np.log10(abs(transfer)))
    if len(gains) != 8:
        raise ValueError("a tap alone at +31 or -31 has no gain")
    return gains


def tap():
    points = read_blocks(folder() / "delay.dat")
    sweeps = read_blocks(folder() / "wide.dat")
    if len(points) != len(sweeps):
        raise ValueError("delay and bandwidth sweeps hold different numbers of points")
    codes = lambda block: tuple(int(round(block[f"weight{k}"][0].real)) for k in range(4))
    for first in range(len(points)):
        for second in range(first):
            if codes(points[first]) != codes(points[second]) and np.array_equal(points[first]["port"], points[second]["port"]):
                raise ValueError(f"points {codes(points[second])} and {codes(points[first])} hold the same "
                                 "response: a failed operating point left an earlier plot behind")
    alone = {(int(round(block["under"][0].real)), codes(block)) for block in points}
    for k in range(4):
        for code in (8, -8, 31, -31):
            weights = [0] * 4
            weights[k] = code
            if (k, tuple(weights)) not in alone:
                raise ValueError(f"tap {k} at code {code} with the others at 0 is missing")
    references = {codes(block): block["port"] for block in points if block["under"][0].real < 0}
    gains = full_weight_gains(points, codes)
    delays = {k: [] for k in range(4)}
    ripples = {k: [] for k in range(4)}
    widths = []
    for block, sweep in zip(points, sweeps):
        under = int(round(block["under"][0].real))
        if under < 0:
            continue
        reference = list(codes(block))
        reference[under] = 0
        if tuple(reference) not in references:
            raise ValueError(f"no reference for point {codes(block)}")
        transfer = block["port"] - references[tuple(reference)]
        delays[under].append(ac.group_delay(block["frequency"].real, transfer, 5e9))
        ripples[under].append(delay_ripple(block["frequency"].real, transfer))
        # The probes also carry the current that the other taps' signals drive into this tap's
        # output capacitance, so the tap's own transfer is read with the others at code 0.
        if not any(code for index, code in enumerate(codes(block)) if index != under):
            widths.append(ac.bandwidth(sweep["frequency"].real, sweep[f"tap{under}"], 100e6))
    spreads = [np.ptp(values) for values in delays.values() if values]
    if len(spreads) != 4 or not widths:
        raise ValueError("a tap has no delay points, or no tap was swept alone")
    for tap_index, values in delays.items():
        print(f"* tap {tap_index}: delay {min(values) * 1e12:.2f} to {max(values) * 1e12:.2f} ps over {len(values)} points, "
              f"ripple up to {max(ripples[tap_index]) * 1e12:.2f} ps from 1 to 6 GHz")
    worst_tap, ripple = largest_ripple(ripples)
    print(f"* largest delay ripple at tap {worst_tap}")
    report("delay_spread_ps", max(spreads) * 1e12)
    report("bandwidth_ghz", min(widths) / 1e9)
    report("ripple_ps", ripple * 1e12)
    for (tap_index, code), gain in sorted(gains.items()):
        print(f"* tap {tap_index} at {code:+d}: {gain:.2f} dB at 1 GHz", flush=True)
        report("gain_db", gain)


LARGE_WINDOW = (2e-9, 3e-9)


def compress():
    """Gain change at 1 GHz from the 400 mVppd transient against the AC point, worst code."""
    small = {int(round(block["weight"][0].real)): block for block in read_blocks(folder() / "small.dat")}
    large = {int(round(block["weight"][0].real)): block for block in read_blocks(folder() / "large.dat")}
    if sorted(small) != [-31, 31] or sorted(large) != [-31, 31]:
        raise ValueError("compress needs the AC point and the transient at codes +31 and -31")
    grid = np.arange(LARGE_WINDOW[0], LARGE_WINDOW[1] + 1e-15, 5e-12)
    changes = []
    for weight in (31, -31):
        block = large[weight]
        if block["time"][-1] < LARGE_WINDOW[1]:
            raise ValueError(f"the transient at code {weight:+d} ends before {LARGE_WINDOW[1] * 1e9:g} ns")
        size_in = ac.fourier_amplitude(grid, np.interp(grid, block["time"], block["input"]), 1e9)
        size_out = ac.fourier_amplitude(grid, np.interp(grid, block["time"], block["output"]), 1e9)
        change = ac.gain_change_db(size_in, size_out, abs(small[weight]["input"][0]), abs(small[weight]["output"][0]))
        print(f"* code {weight:+d}: {size_in * 2e3:.0f} mVppd in, gain change {change:+.3f} dB")
        changes.append(change)
    report("gain_change_db", worst_magnitude(changes))


def feedthrough():
    blocks = {int(round(block["full"][0].real)): block for block in read_blocks(folder() / "feedthrough.dat")}
    if sorted(blocks) != [0, 1]:
        raise ValueError("feedthrough needs the zero point and the full-scale point")
    full = np.abs(blocks[1]["tap1"])
    levels = []
    for tap_index in range(4):
        zero = np.abs(blocks[0][f"tap{tap_index}"])
        levels.append(float(np.max(20 * np.log10(zero / full))))
        print(f"* tap {tap_index}: {levels[-1]:.1f} dB")
    report("feedthrough_db", max(levels))


HBT_NETS = [
    ("xdut.vec", "xdut.xg{k}.fp"), ("xdut.vec", "xdut.xg{k}.fn"),
    ("xdut.xg{k}.ea", "xdut.xg{k}.ep"), ("xdut.xg{k}.eb", "xdut.xg{k}.en"),
    ("xdut.c{k}p", "xdut.xg{k}.ea"), ("xdut.c{k}n", "xdut.xg{k}.ea"),
    ("xdut.c{k}p", "xdut.xg{k}.eb"), ("xdut.c{k}n", "xdut.xg{k}.eb"),
    ("vcc", "xdut.i1_{k}"), ("vcc", "xdut.i2_{k}"),
]
DETECTOR_NETS = [("xdut.xbias.k1", "xdut.xbias.qe1"), ("xdut.xbias.k2", "xdut.xbias.qe")]
VCE_RUNS = {1: "1 GHz", 5: "5 GHz", 0: "power-down and release", 2: "supply ramp"}
VCE_AC_RUNS = {0: "100 MHz through power-down and release, AC-coupled", 1: "1 GHz through the sequencer's release, AC-coupled"}


def largest_vce(block, pairs=None):
    """Largest collector-emitter voltage over the given collector and emitter nets, by default every
    npn13G2 group of the four taps."""
    if pairs is None:
        pairs = [(collector.format(k=k), emitter.format(k=k)) for k in range(4) for collector, emitter in HBT_NETS]
    largest = -np.inf
    for collector, emitter in pairs:
        vce = block[f"v({collector})"] - block[f"v({emitter})"]
        largest = max(largest, float(np.max(vce)))
    return largest


def vce_by_run(names, needed):
    """Largest V_CE of the taps and of the supply detector in each run of vce.dat, by trial number,
    after checking that the runs are exactly those named."""
    runs = {}
    for block in read_blocks(folder() / "vce.dat"):
        runs[int(round(block["trial"][0]))] = (largest_vce(block), largest_vce(block, DETECTOR_NETS))
    if sorted(runs) != sorted(names):
        raise ValueError(needed)
    for trial, name in names.items():
        taps, detector = runs[trial]
        print(f"* {name}: taps {taps:.4f} V, supply detector {detector:.4f} V")
    return runs


def vce_ac():
    runs = vce_by_run(VCE_AC_RUNS, "vce_ac needs the 100 MHz power-down run and the 1 GHz release run")
    report("max_vce_v", max(runs[0]))
    report("release_vce_v", max(runs[1]))


def vce():
    runs = vce_by_run(VCE_RUNS, "vce needs the 1 GHz, 5 GHz, power-down and supply ramp runs")
    report("max_vce_v", max(max(values) for values in runs.values()))


def stability():
    inputs = read_blocks(folder() / "input.dat")
    outputs = read_blocks(folder() / "output.dat")
    reflection = max(float(np.max(20 * np.log10(np.abs(block["reflection"])))) for block in inputs + outputs)
    peaking = []
    for block in inputs:
        for k in range(4):
            node = np.abs(block[f"node{k}"])
            peaking.append(float(20 * np.log10(node.max() / node[0])))
    report("reflection_db", reflection)
    report("node_peaking_db", max(peaking))


def check_powered_down(block, when, limit=200e-6):
    """Fail unless the macro sat in power-down just before its release: low supply current, and vti
    held below vcc by its replica."""
    time = block["time"]
    current = abs(value_at(time, block["i(vcc)"], when))
    headroom = value_at(time, block["v(vcc)"], when) - value_at(time, block["v(vti)"], when)
    print(f"* before release: supply current {current * 1e6:.1f} uA, vcc - vti {headroom * 1e3:.1f} mV")
    if current > limit:
        raise RuntimeError("the macro was not in power-down before its release")
    if headroom < 0.3:
        raise RuntimeError(f"vti sat {headroom * 1e3:.0f} mV under vcc in power-down, not at its held level")


def rising_after(time, signal, level, after):
    """First rise through the level after a given time, or None."""
    keep = time >= after
    return first_crossing(time[keep], signal[keep], level) if keep.any() else None


def ready_and_errors(block, level, keys, after=0.0, final=None):
    """Time from en to ready after a given moment, and each signal's error at ready in % of its value at final."""
    time = block["time"]
    start = rising_after(time, block["v(en)"], level, after)
    ready = rising_after(time, block["v(ready)"], level, after)
    if start is None or ready is None:
        raise RuntimeError("en or ready never rose")
    final = time[-1] if final is None else final
    if ready > final:
        raise RuntimeError(f"ready rose at {ready * 1e9:.1f} ns, after the case ended at {final * 1e9:.1f} ns")
    errors = []
    for key in keys:
        settled = value_at(time, block[key], final)
        if settled == 0:
            raise ValueError(f"{key} is zero at the end")
        errors.append(100 * abs(value_at(time, block[key], ready) - settled) / abs(settled))
    return ready - start, errors


RELEASE_AGAIN = 2.3e-6
RAMP_END = 1e-6


def logic_level():
    return 0.5 * float(os.environ.get("SIGNOFF_VDDD", "1.2"))


def wake():
    check_start(folder() / "run.log")
    (block,) = read_blocks(folder() / "wake.dat")
    release = first_crossing(block["time"], block["v(en)"], logic_level())
    if release is None:
        raise RuntimeError("en never rose")
    check_powered_down(block, release - 1e-9)
    ready, errors = ready_and_errors(block, logic_level(), [f"tap{k}" for k in range(4)])
    report("ready_ns", ready * 1e9)
    report("gain_error_pct", max(errors))


TAPS = [f"tap{k}" for k in range(4)]
COMMONS = [f"common{k}" for k in range(4)]
TONE = 100e6
FINAL_PERIODS = 2


def tone_amplitude(time, signal, start, periods=1, frequency=TONE):
    """Amplitude of a tone over whole periods from start, fitted with an offset and a drift."""
    time = np.asarray(time, dtype=float)
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise ValueError(f"the tone window {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside the record")
    grid = np.linspace(start, stop, 64 * periods, endpoint=False)
    values = np.interp(grid, time, np.real(signal))
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.ones_like(grid), grid - start, np.sin(phase), np.cos(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(coefficients[2], coefficients[3]))


def wake_ac():
    check_start(folder() / "run.log")
    (block,) = read_blocks(folder() / "wake.dat")
    time = block["time"]
    level = logic_level()
    release = first_crossing(time, block["v(en)"], level)
    if release is None:
        raise RuntimeError("en never rose")
    check_powered_down(block, release - 1e-9)
    ready = rising_after(time, block["v(ready)"], level, release)
    if ready is None:
        raise RuntimeError("ready never rose")
    final = time[-1] - FINAL_PERIODS / TONE
    if ready > final:
        raise RuntimeError(f"ready rose at {ready * 1e9:.1f} ns, inside the final window")
    errors = []
    for key in TAPS:
        settled = tone_amplitude(time, block[key], final, FINAL_PERIODS)
        if settled == 0:
            raise ValueError(f"{key} carries no tone at the end")
        errors.append(100 * abs(tone_amplitude(time, block[key], ready) - settled) / settled)
    offset = value_at(time, block["line"], ready) - value_at(time, block["v(vti)"], ready)
    print(f"* ready {(ready - release) * 1e9:.1f} ns after en, line common mode {offset * 1e3:.1f} mV from vti then")
    report("ready_ns", (ready - release) * 1e9)
    report("gain_error_pct", max(errors))


def startup():
    check_start(folder() / "run.log")
    (block,) = read_blocks(folder() / "startup.dat")
    level = logic_level()
    ramp, ramp_errors = ready_and_errors(block, level, COMMONS + TAPS, 0.0, RELEASE_AGAIN - 100e-9 - 1e-9)
    check_powered_down(block, RELEASE_AGAIN - 1e-9)
    release, release_errors = ready_and_errors(block, level, COMMONS + TAPS, RELEASE_AGAIN - 50e-9)
    ramp_ready = ramp + first_crossing(block["time"], block["v(en)"], level)
    print(f"* ramp: ready at {ramp_ready * 1e9:.1f} ns, vcc {value_at(block['time'], block['v(vcc)'], ramp_ready):.3f} V then, "
          f"{(ramp_ready - RAMP_END) * 1e9:.1f} ns after the ramp's end")
    for name, ready, errors in (("ramp", ramp, ramp_errors), ("release", release, release_errors)):
        print(f"* {name}: ready {ready * 1e9:.1f} ns after en, bias error {max(errors[:4]):.3f} %, gain error {max(errors[4:]):.3f} %")
    report("bias_error_pct", max(ramp_errors[:4] + release_errors[:4]))
    report("gain_error_pct", max(ramp_errors[4:] + release_errors[4:]))


def reference():
    check_start(folder() / "run.log")
    (block,) = read_blocks(folder() / "reference.dat")
    level = logic_level()
    time = block["time"]
    start = first_crossing(time, block["v(en)"], level)
    check_powered_down(block, start - 1e-9)
    lowest = time[np.argmin(block["v(iref)"])]
    present = rising_after(time, block["v(iref)"], 0.8, lowest)
    ready = rising_after(time, block["v(ready)"], level, start)
    if present is None or ready is None:
        raise RuntimeError("the reference or ready never came back")
    _, errors = ready_and_errors(block, level, TAPS, start)
    print(f"* reference back at {present * 1e9:.1f} ns, ready at {ready * 1e9:.1f} ns")
    report("ready_without_reference", int(ready < present))
    report("gain_error_pct", max(errors))


def powerdown():
    check_start(folder() / "run.log")


def power():
    return


BENCHES = {"tap": tap, "compress": compress, "feedthrough": feedthrough, "vce": vce, "vce_ac": vce_ac,
           "stability": stability, "wake": wake, "wake_ac": wake_ac, "startup": startup, "reference": reference,
           "power": power, "powerdown": powerdown}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: python -m puctapline.post {{{'|'.join(BENCHES)}}}")
    BENCHES[sys.argv[1]]()
