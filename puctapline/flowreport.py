"""Sequencer flow figures."""

import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DESIGN = Path("ihp-sg13g2") / "sequencer" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold", "recovery", "removal")
DECK = Path("platforms") / "ihp-sg13g2" / "drc" / "sg13g2_minimal.lydrc"

# Global fill-density rules of the kit's deck, which the chip's fill settles. Every other rule is
# counted, LBE.i among them, because fill does not change it.
FILL_DENSITY = (
    "AFil.g/g1", "AFil.g2/g3", "GFil.g",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d",
)


def log(text):
    print(f"* {text}", flush=True)


def last_count(text, pattern, what):
    counts = re.findall(pattern, text)
    if not counts:
        raise ValueError(f"no {what} in the log")
    return int(counts[-1])


def route_violations(route_log, drc_report):
    """Violations left by the last pass of the detailed router, from its log and its report."""
    logged = last_count(route_log.read_text(), r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                        "violation count of the detailed router")
    reported = drc_report.read_text().count("violation type:")
    if logged != reported:
        raise ValueError(f"the router logged {logged} violations and reported {reported}")
    return logged


def antenna_violations(route_log):
    return last_count(route_log.read_text(), r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                      "antenna check after detailed routing")


def deck_rules(deck):
    """Names of the rules that a KLayout DRC deck reports."""
    rules = set(re.findall(r"""\.output\(\s*["']([^"']+)["']""", deck.read_text()))
    if not rules:
        raise ValueError(f"no rules in the DRC deck {deck}")
    return rules


def same_deck(script, deck):
    if script.is_absolute():
        return script.resolve() == deck.resolve()
    return script.name == deck.name


def kit_drc_items(lyrdb, deck, left_out=FILL_DENSITY):
    """Items of the kit's DRC deck, split into counted items and items of the left-out rules."""
    missing = sorted(set(left_out) - deck_rules(deck))
    if missing:
        raise ValueError(f"left-out rules not in the deck {deck.name}: {', '.join(missing)}")
    try:
        root = ElementTree.parse(lyrdb).getroot()
    except ElementTree.ParseError as error:
        raise ValueError(f"unreadable DRC database {lyrdb}: {error}") from error
    if root.tag != "report-database" or root.find("items") is None:
        raise ValueError(f"{lyrdb} is not a DRC database with items")
    generator = root.findtext("generator") or ""
    script = re.search(r"script='([^']+)'", generator)
    if script is None or not same_deck(Path(script.group(1)), deck):
        raise ValueError(f"{lyrdb} was not written by the deck {deck}: {generator!r}")

    counted = 0
    left = 0
    for item in root.find("items").iter("item"):
        name = (item.findtext("category") or "").strip().split(".'")[0].strip("'")
        if not name:
            raise ValueError(f"an item without a rule in {lyrdb}")
        if name in left_out:
            left += 1
        else:
            counted += 1
    return counted, left


def read_slacks(text):
    """Worst slack in ns for each corner and check, from the timing script's lines."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        match = re.fullmatch(r"slack (\w+) (\w+) (-?\d+\.\d+)", line.strip())
        if match is None:
            raise ValueError(f"unreadable line: {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if (corner, check) in slacks:
            raise ValueError(f"{corner} {check} slack printed twice")
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ValueError(f"{corner} {check} has no timed path")
        slacks[corner, check] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ValueError(f"no slack for {', '.join(missing)}")
    return slacks


def worst(slacks, *checks):
    return min(slacks[corner, check] for corner in CORNERS for check in checks)


def main(work, flow_home):
    reports = work / "reports" / DESIGN
    route_log = work / "logs" / DESIGN / "5_2_route.log"

    # Count the violations
    routing = route_violations(route_log, reports / "5_route_drc.rpt")
    log(f"detailed routing: {routing} violations")
    antenna = antenna_violations(route_log)
    log(f"antenna check: {antenna} nets")
    rules, density_items = kit_drc_items(reports / "6_drc.lyrdb", flow_home / DECK)
    log(f"kit DRC deck: {rules} items counted, {density_items} items of its {len(FILL_DENSITY)} "
        "fill-density rules left to the chip's fill")

    # Take the worst slack of the two corners
    slacks = read_slacks((work / "timing.log").read_text())
    for (corner, check), value in slacks.items():
        log(f"{corner} {check} slack {value:.4f} ns")

    print(f"violations = {routing + antenna + rules}")
    print(f"setup_slack_ns = {worst(slacks, 'setup', 'recovery'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold', 'removal'):.4f}")


if __name__ == "__main__":
    try:
        if not os.environ.get("FLOW_HOME"):
            raise ValueError("FLOW_HOME is not set")
        main(Path(sys.argv[1]), Path(os.environ["FLOW_HOME"]))
    except (IndexError, OSError, ValueError) as error:
        sys.exit(f"flow report failed: {error}")
