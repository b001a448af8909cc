"""Supply detector trip and the tap stack's headroom edge."""

import sys

import numpy as np

from puctapline.post import first_crossing, folder, logic_level, report, value_at
from puctapline.wrdata import read_blocks


def rising_trip(time, supply, flag, level):
    """Supply voltage at the flag's first rise through the level, after a start that must be low."""
    time = np.asarray(time, dtype=float)
    flag = np.asarray(flag, dtype=float)
    if flag[0] >= level:
        raise RuntimeError("the flag was already high at the start of the ramp")
    when = first_crossing(time, flag, level)
    if when is None:
        raise RuntimeError("the flag never rose during the ramp")
    return value_at(time, supply, when)


def trip():
    (block,) = read_blocks(folder() / "detector.dat")
    voltage = rising_trip(block["time"], block["v(vcc)"], block["v(bias_ok)"], logic_level())
    report("trip_v", voltage)


def lowest_supply(supply, gains, tolerance=0.01):
    """Lowest supply of the run down from the top at which every gain stays within the tolerance of its top value."""
    supply = np.asarray(supply, dtype=float)
    order = np.argsort(supply)[::-1]
    supply = supply[order]
    if np.unique(supply).size != supply.size:
        raise ValueError("the supply sweep repeats a point")
    worst = np.zeros_like(supply)
    for gain in gains:
        gain = np.asarray(gain, dtype=float)[order]
        if gain[0] == 0:
            raise ValueError("a gain is zero at the top of the sweep")
        worst = np.maximum(worst, np.abs(gain / gain[0] - 1))
    outside = np.nonzero(worst > tolerance)[0]
    if outside.size == 0:
        raise RuntimeError("every gain stayed within the tolerance over the whole sweep; extend it lower")
    last = outside[0]
    share = (tolerance - worst[last - 1]) / (worst[last] - worst[last - 1])
    return float(supply[last - 1] + share * (supply[last] - supply[last - 1]))


PHASES = np.linspace(0, np.pi, 5)


def swing_gain(phases, currents, voltages):
    """Fundamental of the tap current over that of the tap node voltage, from sweeps at the
    phases 0, pi / 4, ... pi of a swing whose input goes as cos(phase); currents and voltages map
    each phase to its sweep. The trapezoid rule over the half period gives the fundamental."""
    phases = sorted(phases)
    if len(phases) != len(PHASES) or not np.allclose(phases, PHASES, atol=1e-4):
        raise ValueError("headroom needs sweeps at the phases 0, pi / 4, pi / 2, 3 pi / 4 and pi")
    weights = np.cos(PHASES) * np.array([0.5, 1, 1, 1, 0.5])
    current = sum(weight * np.asarray(currents[phase], dtype=float) for weight, phase in zip(weights, phases))
    voltage = sum(weight * np.asarray(voltages[phase], dtype=float) for weight, phase in zip(weights, phases))
    if np.any(voltage == 0):
        raise ValueError("the tap node has no swing")
    return current / voltage


def headroom():
    rows = {}
    for block in read_blocks(folder() / "headroom.dat"):
        for index, phase in enumerate(block["v(phase)"].real):
            rows.setdefault(round(float(phase), 4), []).append({name: values[index].real for name, values in block.items()})
    supply = np.array([row["v(vcc)"] for row in next(iter(rows.values()))])
    for sweep in rows.values():
        if len(sweep) != supply.size or not np.allclose([row["v(vcc)"] for row in sweep], supply):
            raise ValueError("the sweeps hold different supply points")
    gains = []
    for k in range(4):
        gain = swing_gain(list(rows), {phase: [row[f"tap{k}"] for row in sweep] for phase, sweep in rows.items()},
                          {phase: [row[f"node{k}"] for row in sweep] for phase, sweep in rows.items()})
        print(f"* tap {k}: {abs(gain[0]) * 1e3:.3f} mS at {supply[0]:.3f} V", flush=True)
        gains.append(gain)
    report("lowest_vcc_v", lowest_supply(supply, gains))


BENCHES = {"trip": trip, "headroom": headroom}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: python -m puctapline.detector {{{'|'.join(BENCHES)}}}")
    BENCHES[sys.argv[1]]()
