"""The sequencer bench's figures are read from Icarus' output or not at all."""

from pathlib import Path

import pytest

from puctapline import sequencerbench

CASES = Path(__file__).parent / "cases"


def test_passing_run():
    figures = sequencerbench.read_figures((CASES / "sequencer_tb.log").read_text())
    assert figures == {"failures": 0, "unknown_outputs": 0, "glitches": 0}


def test_run_of_the_logic_fault():
    figures = sequencerbench.read_figures((CASES / "sequencer_tb_fault.log").read_text())
    assert figures == {"failures": 2613, "unknown_outputs": 0, "glitches": 0}


def test_run_that_stopped_early_fails():
    text = (CASES / "sequencer_tb.log").read_text().replace(sequencerbench.DONE, "")
    with pytest.raises(ValueError, match="end"):
        sequencerbench.read_figures(text)


@pytest.mark.parametrize("name", ["unknown_outputs", "glitches"])
def test_missing_figure_fails(name):
    text = (CASES / "sequencer_tb.log").read_text().replace(f"{name} = 0\n", "")
    with pytest.raises(ValueError, match=name):
        sequencerbench.read_figures(text)


def test_garbled_figure_fails():
    text = (CASES / "sequencer_tb.log").read_text().replace("failures = 0", "failures = x")
    with pytest.raises(ValueError, match="unreadable"):
        sequencerbench.read_figures(text)


def test_repeated_figure_fails():
    text = (CASES / "sequencer_tb.log").read_text().replace("failures = 0", "failures = 0\nfailures = 3")
    with pytest.raises(ValueError, match="2 times"):
        sequencerbench.read_figures(text)


def test_empty_output_fails():
    with pytest.raises(ValueError):
        sequencerbench.read_figures("")


def test_glitches_count_as_failures():
    runs = {
        "rtl": {"failures": 1, "glitches": 0, "unknown_outputs": 0},
        "netlist slow": {"failures": 0, "glitches": 4, "unknown_outputs": 2},
        "netlist fast": {"failures": 0, "glitches": 0, "unknown_outputs": 0},
    }
    assert sequencerbench.total(runs) == {"failures": 5, "unknown_outputs": 2}


def test_delays_keep_only_plain_paths():
    text, count = sequencerbench.icarus_delays((CASES / "sequencer" / "delays.sdf").read_text())
    lines = [line.strip() for line in text.splitlines()]
    assert count == 3
    assert [line for line in lines if line.startswith("(INSTANCE")] == [
        "(INSTANCE _28_)", "(INSTANCE _41_)", r"(INSTANCE release_sync\[0\]\$_DFF_PN0_)"]
    assert [line for line in lines if line.startswith("(IOPATH")] == [
        "(IOPATH A X (0.2226:0.2226:0.2226) (0.1684:0.1684:0.1684))",
        "(IOPATH C X (0.2435:0.2435:0.2435) (0.1845:0.1845:0.1845))",
        "(IOPATH A1 X (0.2021:0.2021:0.2021) (0.1939:0.1939:0.1940))",
        "(IOPATH B1 X (0.1347:0.1347:0.1347) (0.1753:0.1753:0.1754))",
        "(IOPATH CLK Q (0.2740:0.2740:0.2740) (0.2668:0.2668:0.2668))",
        "(IOPATH RESET_B Q () (0.4861:0.4861:0.4861))",
    ]
    for word in ("COND", "INTERCONNECT", "TIMINGCHECK", "RECOVERY", "VOLTAGE", "TEMPERATURE"):
        assert word not in text
    assert text.count("(") == text.count(")")
    assert lines[0] == "(DELAYFILE" and '(TIMESCALE 1ns)' in lines


def test_garbled_or_empty_delays_fail():
    text = (CASES / "sequencer" / "delays.sdf").read_text()
    with pytest.raises(ValueError, match="not an SDF"):
        sequencerbench.icarus_delays(text.replace("(DELAYFILE", "(DELAY FILE", 1))
    with pytest.raises(ValueError, match="no cell delays"):
        sequencerbench.icarus_delays(text.split(" (CELL\n")[0] + ")\n")
    with pytest.raises(ValueError):
        sequencerbench.icarus_delays("")


def test_cells_lose_only_ifnone_edge_paths():
    text = (CASES / "sequencer" / "cells.v").read_text()
    cells = sequencerbench.icarus_cells(text)
    assert "ifnone" not in cells
    assert cells.count("=> (X : A1)") == 1
    assert "if (B1 == 1'b0)" in cells and "(A2 => X)" in cells
    assert len(text.splitlines()) - len(cells.splitlines()) == 4


def test_cells_without_ifnone_paths_fail():
    with pytest.raises(ValueError, match="ifnone"):
        sequencerbench.icarus_cells("module sg13g2_inv_1 (Y, A);\nendmodule\n")
