"""The sequencer bench's figures are read from Icarus' output or not at all."""

from pathlib import Path

import pytest

from puctapline import sequencerbench

CASES = Path(__file__).parent / "cases"


def test_passing_run():
    figures = sequencerbench.read_figures((CASES / "sequencer_tb.log").read_text())
    assert figures == {"failures": 0, "unknown_outputs": 0}


def test_run_of_the_logic_fault():
    figures = sequencerbench.read_figures((CASES / "sequencer_tb_fault.log").read_text())
    assert figures == {"failures": 7, "unknown_outputs": 0}


def test_run_that_stopped_early_fails():
    text = (CASES / "sequencer_tb.log").read_text().replace(sequencerbench.DONE, "")
    with pytest.raises(ValueError, match="end"):
        sequencerbench.read_figures(text)


def test_missing_figure_fails():
    text = (CASES / "sequencer_tb.log").read_text().replace("unknown_outputs = 0\n", "")
    with pytest.raises(ValueError, match="unknown_outputs"):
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
