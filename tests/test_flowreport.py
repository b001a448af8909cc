"""The flow's figures come from complete reports, and the worst corner is kept."""

from pathlib import Path

import pytest

from puctapline import flowreport

CASES = Path(__file__).parent / "cases" / "flow"
DECK = CASES / "sg13g2_minimal.lydrc"


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_clean_route(tmp_path):
    clean = write(tmp_path, "clean.rpt", "")
    assert flowreport.route_violations(CASES / "route.log", clean) == 0
    assert flowreport.antenna_violations(CASES / "route.log") == 0


def test_route_with_violations(tmp_path):
    text = (CASES / "route.log").read_text().replace("Number of violations = 0.", "Number of violations = 2.")
    route_log = write(tmp_path, "route.log", text)
    assert flowreport.route_violations(route_log, CASES / "route_drc.rpt") == 2


def test_route_log_and_report_that_disagree_fail():
    with pytest.raises(ValueError, match="logged 0 violations and reported 2"):
        flowreport.route_violations(CASES / "route.log", CASES / "route_drc.rpt")


def test_route_log_without_counts_fails(tmp_path):
    route_log = write(tmp_path, "route.log", "[INFO DRT-0195] Start detailed routing.\n")
    with pytest.raises(ValueError, match="detailed router"):
        flowreport.route_violations(route_log, write(tmp_path, "clean.rpt", ""))
    with pytest.raises(ValueError, match="antenna"):
        flowreport.antenna_violations(route_log)


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(OSError):
        flowreport.route_violations(CASES / "route.log", tmp_path / "5_route_drc.rpt")


def test_kit_drc_leaves_out_only_fill_density():
    counted, left_out = flowreport.kit_drc_items(CASES / "drc.lyrdb", DECK)
    assert (counted, left_out) == (2, 3)


def test_lbe_density_is_counted(tmp_path):
    text = (CASES / "drc.lyrdb").read_text()
    item = text[text.index("  <item>\n   <tags/>\n   <category>'LBE.i'"):]
    item = item[: item.index("  </item>\n") + len("  </item>\n")]
    report = write(tmp_path, "drc.lyrdb", text.replace(item, ""))
    assert flowreport.kit_drc_items(report, DECK) == (1, 3)
    report = write(tmp_path, "drc.lyrdb", text.replace(item, item * 3))
    assert flowreport.kit_drc_items(report, DECK) == (4, 3)


def test_fill_density_rules_by_name():
    assert len(flowreport.FILL_DENSITY) == 15
    assert "LBE.i" not in flowreport.FILL_DENSITY
    assert flowreport.deck_rules(DECK) == set(flowreport.FILL_DENSITY) | {"M1.b", "LBE.i"}


def test_left_out_rule_missing_from_the_deck_fails(tmp_path):
    text = DECK.read_text()
    deck = write(tmp_path, "sg13g2_minimal.lydrc", text.replace('output("TM2.c/d"', 'output("TM2.c"'))
    with pytest.raises(ValueError, match="TM2.c/d"):
        flowreport.kit_drc_items(CASES / "drc.lyrdb", deck)


def test_deck_without_rules_fails(tmp_path):
    with pytest.raises(ValueError, match="no rules"):
        flowreport.deck_rules(write(tmp_path, "empty.lydrc", "# no rules\n"))


def test_report_names_its_deck_by_path(tmp_path):
    text = (CASES / "drc.lyrdb").read_text()
    report = write(tmp_path, "drc.lyrdb", text.replace("script='sg13g2_minimal.lydrc'", f"script='{DECK.resolve()}'"))
    assert flowreport.kit_drc_items(report, DECK) == (2, 3)


@pytest.mark.parametrize("script", ["sg13g2_maximal.lydrc", "/opt/nokit/drc/sg13g2_minimal.lydrc", ""])
def test_report_of_another_deck_fails(tmp_path, script):
    text = (CASES / "drc.lyrdb").read_text().replace("script='sg13g2_minimal.lydrc'", f"script='{script}'")
    with pytest.raises(ValueError, match="not written by the deck"):
        flowreport.kit_drc_items(write(tmp_path, "drc.lyrdb", text), DECK)


def test_garbled_drc_database_fails(tmp_path):
    text = (CASES / "drc.lyrdb").read_text()
    with pytest.raises(ValueError, match="unreadable"):
        flowreport.kit_drc_items(write(tmp_path, "cut.lyrdb", text[: len(text) // 2]), DECK)
    with pytest.raises(ValueError, match="with items"):
        flowreport.kit_drc_items(write(tmp_path, "other.xml", "<report-database></report-database>"),
                                 DECK)
    with pytest.raises(ValueError, match="without a rule"):
        flowreport.kit_drc_items(write(tmp_path, "blank.lyrdb", text.replace("<category>'M1.b'</category>",
                                                                          "<category></category>")),
                                 DECK)


def test_missing_drc_database_fails(tmp_path):
    with pytest.raises(OSError):
        flowreport.kit_drc_items(tmp_path / "6_drc.lyrdb", DECK)


def test_slacks_known_answer():
    slacks = flowreport.read_slacks((CASES / "timing.log").read_text())
    assert slacks["slow", "setup"] == pytest.approx(3.6208)
    assert flowreport.worst(slacks, "setup") == pytest.approx(3.6208)
    assert flowreport.worst(slacks, "hold") == pytest.approx(0.0918)
    assert slacks["fast", "removal"] == pytest.approx(0.1686)
    assert flowreport.worst(slacks, "setup", "recovery") == pytest.approx(3.6208)


def slack_lines(values):
    return "\n".join(f"slack {corner} {check} {value:.4f}" for (corner, check), value in values.items())


@pytest.mark.parametrize("slow, fast", [(0.5, -0.2), (-0.2, 0.5)])
def test_worst_slack_in_both_orders(slow, fast):
    slacks = flowreport.read_slacks(slack_lines(
        {(corner, check): value for corner, value in (("slow", slow), ("fast", fast)) for check in flowreport.CHECKS}))
    assert flowreport.worst(slacks, "setup") == pytest.approx(-0.2)
    assert flowreport.worst(slacks, "hold") == pytest.approx(-0.2)


@pytest.mark.parametrize("setup, recovery", [(1.5, 0.3), (0.3, 1.5)])
def test_recovery_and_removal_count_in_both_orders(setup, recovery):
    values = {(corner, check): 2.0 for corner in flowreport.CORNERS for check in flowreport.CHECKS}
    values["slow", "setup"] = setup
    values["fast", "recovery"] = recovery
    values["fast", "hold"] = recovery / 10
    values["slow", "removal"] = setup / 10
    slacks = flowreport.read_slacks(slack_lines(values))
    assert flowreport.worst(slacks, "setup", "recovery") == pytest.approx(0.3)
    assert flowreport.worst(slacks, "hold", "removal") == pytest.approx(0.03)


def test_untimed_reset_fails():
    text = (CASES / "timing.log").read_text()
    lines = [line for line in text.splitlines() if "recovery" not in line]
    with pytest.raises(ValueError, match="slow recovery, fast recovery"):
        flowreport.read_slacks("\n".join(lines))


def test_missing_corner_fails():
    text = (CASES / "timing.log").read_text()
    lines = [line for line in text.splitlines() if "fast hold" not in line]
    with pytest.raises(ValueError, match="fast hold"):
        flowreport.read_slacks("\n".join(lines))


def test_garbled_or_untimed_slack_fails():
    text = (CASES / "timing.log").read_text()
    with pytest.raises(ValueError, match="unreadable"):
        flowreport.read_slacks(text.replace("slack fast hold 0.0918", "slack fast hold INF"))
    with pytest.raises(ValueError, match="no timed path"):
        flowreport.read_slacks(text.replace("slack fast hold 0.0918", "slack fast hold 1000000000000000019884624838656.0000"))
    with pytest.raises(ValueError, match="twice"):
        flowreport.read_slacks(text + "slack fast hold 0.0100\n")
