# Fold parallel MOS units of an extracted netlist
# Usage: python layout/fold.py build/extracted/CELL.spice build/folded/CELL.spice
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rsil", "rhigh")
GROUND = "gnd"
SMALLEST_COUPLING = 1e-15
AREAS = ("as", "ad", "ps", "pd")
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"fold: can't read the number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_device(line, number):
    """Name, nets, model and parameters of one MOS line."""
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS:
        return None
    params = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            raise ValueError(f"fold: line {number}: parameter without a value: {field}")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l", *AREAS):
        if key not in params:
            raise ValueError(f"fold: line {number}: {fields[0]} has no {key}")
    return fields[0], fields[1:5], fields[5], params


def device_nets(lines):
    """Every net that a device terminal reaches."""
    nets = set()
    for line in lines:
        fields = line.split()
        if line[:1] not in "Xx":
            continue
        for index, field in enumerate(fields[1:], 1):
            if "=" in field or field.lower() in MOS + RESISTORS + ("npn13g2", "cap_cmim"):
                nets.update(fields[1:index])
                break
    return nets


def ground_couplings(lines):
    """Lines with each coupling under 1 fF, and each capacitor to a net that no device reaches,
    moved to ground at its device ends.

    Dozens of aF couplings between the quad, diode and sink nets made every transient step of
    the macro take about 40 Newton iterations. Grounding keeps each net's own capacitance.
    """
    nets = device_nets(lines)
    out = []
    moved = 0
    for line in lines:
        fields = line.split()
        if line.startswith("Rfloat") and len(fields) == 4 and fields[1] not in nets:
            continue
        if line[:1] not in "Cc" or len(fields) != 4:
            out.append(line)
            continue
        name, first, second, text = fields
        floating = first not in nets or second not in nets
        if floating or (GROUND not in (first, second) and value(text) < SMALLEST_COUPLING):
            moved += 1
            for index, net in enumerate((first, second)):
                if net in nets and net != GROUND:
                    out.append(f"{name}g{index} {net} {GROUND} {text}")
            continue
        out.append(line)
    return out, moved


def fold(lines):
    """Lines with each group of parallel, equal MOS units as one device of m units.

    Units whose four terminals sit on one net (dummies) carry no current and are dropped. The
    junction areas of a group are averaged over its units, so that m gives back their sum.
    """
    groups = OrderedDict()
    out = []
    place = None
    dropped = folded = 0
    for number, line in enumerate(lines, 1):
        device = parse_device(line, number) if line[:1] in "Xx" else None
        fields = line.split()
        # Give each kit resistor its self-heating network, as in the schematics: without it the
        # macro's operating point came out singular, with NaN on the thermal nodes.
        if device is None and line[:1] in "Xx" and len(fields) > 4 and fields[4] in RESISTORS:
            if not any(field.lower().startswith("sw_et=") for field in fields):
                line += " sw_et=1"
        if device is None:
            if line.lower().startswith(".ends") and place is None:
                place = len(out)
            out.append(line)
            continue
        name, nets, model, params = device
        drain, gate, source, bulk = nets
        if len(set(nets)) == 1:
            dropped += 1
            continue
        if float(params.get("m", "1")) != 1:
            raise ValueError(f"fold: line {number}: {name} already has m")
        # put the lower-named diffusion first so that swapped units fall in one group
        if source < drain:
            drain, source = source, drain
            params["as"], params["ad"] = params["ad"], params["as"]
            params["ps"], params["pd"] = params["pd"], params["ps"]
        rest = tuple((key, text) for key, text in params.items() if key not in AREAS)
        key = (model, drain, gate, source, bulk, rest)
        groups.setdefault(key, []).append((name, params))
    if place is None:
        raise ValueError("fold: the netlist has no .ends")
    devices = []
    for (model, drain, gate, source, bulk, rest), units in groups.items():
        count = len(units)
        folded += count - 1
        areas = {key: sum(value(params[key]) for _, params in units) / count for key in AREAS}
        text = " ".join(f"{key}={text}" for key, text in rest)
        shape = " ".join(f"{key}={areas[key]:.6g}" for key in AREAS)
        devices.append(f"{units[0][0]} {drain} {gate} {source} {bulk} {model} {text} {shape} m={count}")
    return out[:place] + devices + out[place:], len(groups), folded, dropped


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python layout/fold.py EXTRACTED FOLDED")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    lines = source.read_text().splitlines()
    if not any(line[:1] in "Xx" for line in lines):
        sys.exit(f"fold: {source} holds no device")
    grounded, moved = ground_couplings(lines)
    result, kept, folded, dropped = fold(grounded)
    target.parent.mkdir(parents=True, exist_ok=True)
    header = (f"* generated by layout/fold.py from {source.name}: parallel MOS units folded, dummies dropped, "
              "small couplings grounded")
    target.write_text("\n".join([header] + result) + "\n")
    print(f"fold: {source.name}: {kept} MOS devices from {kept + folded + dropped} units, {dropped} dummies dropped, "
          f"{moved} couplings grounded", flush=True)


if __name__ == "__main__":
    main()
