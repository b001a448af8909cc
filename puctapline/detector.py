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


def headroom():
    blocks = {round(float(block["drive"][0].real), 3): block for block in read_blocks(folder() / "headroom.dat")}
    if sorted(blocks) != [0.0, 0.04]:
        raise ValueError("headroom needs the sweeps at zero and at +40 mV")
    idle, driven = blocks[0.0], blocks[0.04]
    supply = driven["v(vcc)"].real
    if not np.allclose(idle["v(vcc)"].real, supply):
        raise ValueError("the two sweeps hold different supply points")
    gains = []
    for k in range(4):
        current = driven[f"tap{k}"].real - idle[f"tap{k}"].real
        voltage = driven[f"node{k}"].real - idle[f"node{k}"].real
        gains.append(current / voltage)
    report("lowest_vcc_v", lowest_supply(supply, gains))


BENCHES = {"trip": trip, "headroom": headroom}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: python -m puctapline.detector {{{'|'.join(BENCHES)}}}")
    BENCHES[sys.argv[1]]()
