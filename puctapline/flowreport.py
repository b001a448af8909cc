"""Sequencer flow figures."""

import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DESIGN = Path("ihp-sg13g2") / "sequencer" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DENSITY_WORDS = ("density", "coverage ratio")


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


def kit_drc_items(lyrdb):
    """Items of the kit's DRC deck, split into rule items and global density items."""
    try:
        root = ElementTree.parse(lyrdb).getroot()
    except ElementTree.ParseError as error:
        raise ValueError(f"unreadable DRC database {lyrdb}: {error}") from error
    if root.tag != "report-database" or root.find("items") is None:
        raise ValueError(f"{lyrdb} is not a DRC database with items")

    # Sort the rules by their descriptions
    density = set()
    for category in root.iter("category"):
        description = (category.findtext("description") or "").lower()
        if any(word in description for word in DENSITY_WORDS):
            density.add(category.findtext("name"))

    rules = 0
    density_items = 0
    for item in root.find("items").iter("item"):
        name = (item.findtext("category") or "").split(".'")[0].strip("'")
        if not name:
            raise ValueError(f"an item without a rule in {lyrdb}")
        if name in density:
            density_items += 1
        else:
            rules += 1
    return rules, density_items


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


def worst(slacks, check):
    return min(slacks[corner, check] for corner in CORNERS)


def main(work):
    reports = work / "reports" / DESIGN
    route_log = work / "logs" / DESIGN / "5_2_route.log"

    # Count the violations
    routing = route_violations(route_log, reports / "5_route_drc.rpt")
    log(f"detailed routing: {routing} violations")
    antenna = antenna_violations(route_log)
    log(f"antenna check: {antenna} nets")
    rules, density_items = kit_drc_items(reports / "6_drc.lyrdb")
    log(f"kit DRC deck: {rules} items, and {density_items} items of global density rules left to the chip's fill")

    # Take the worst slack of the two corners
    slacks = read_slacks((work / "timing.log").read_text())
    for (corner, check), value in slacks.items():
        log(f"{corner} {check} slack {value:.4f} ns")

    print(f"violations = {routing + antenna + rules}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1]))
    except (IndexError, OSError, ValueError) as error:
        sys.exit(f"flow report failed: {error}")
