"""The flow's figures come from complete reports, and the worst corner is kept."""

from pathlib import Path

import pytest

from puctapline import flowreport

CASES = Path(__file__).parent / "cases" / "flow"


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


def test_kit_drc_splits_density_items():
    assert flowreport.kit_drc_items(CASES / "drc.lyrdb") == (1, 2)


def test_garbled_drc_database_fails(tmp_path):
    text = (CASES / "drc.lyrdb").read_text()
    with pytest.raises(ValueError, match="unreadable"):
        flowreport.kit_drc_items(write(tmp_path, "cut.lyrdb", text[: len(text) // 2]))
    with pytest.raises(ValueError, match="with items"):
        flowreport.kit_drc_items(write(tmp_path, "other.xml", "<report-database></report-database>"))


def test_slacks_known_answer():
    slacks = flowreport.read_slacks((CASES / "timing.log").read_text())
    assert slacks["slow", "setup"] == pytest.approx(3.6208)
    assert flowreport.worst(slacks, "setup") == pytest.approx(3.6208)
    assert flowreport.worst(slacks, "hold") == pytest.approx(0.0918)


@pytest.mark.parametrize("slow, fast", [(0.5, -0.2), (-0.2, 0.5)])
def test_worst_slack_in_both_orders(slow, fast):
    text = "\n".join(f"slack {corner} {check} {value:.4f}"
                     for corner, value in (("slow", slow), ("fast", fast)) for check in ("setup", "hold"))
    slacks = flowreport.read_slacks(text)
    assert flowreport.worst(slacks, "setup") == pytest.approx(-0.2)
    assert flowreport.worst(slacks, "hold") == pytest.approx(-0.2)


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
