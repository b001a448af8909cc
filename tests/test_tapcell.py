import numpy as np
import pytest

from puctapline import tapcell
from puctapline.wrdata import read_blocks

FREQUENCY = np.logspace(8, 11, 121)


def pole(corner, code):
    """A one-pole tap response with its -3 dB point at corner."""
    return {"frequency": FREQUENCY + 0j, "weight": np.full(FREQUENCY.size, code + 0j),
            "tap": 0.011 / (1 + 1j * FREQUENCY / corner)}


def test_each_code_gets_its_own_corner():
    widths = tapcell.bandwidths([pole(10e9, 31), pole(20e9, -31), pole(30e9, 8), pole(40e9, -8)])
    assert widths[31] == pytest.approx(10e9, rel=0.01)
    assert widths[-8] == pytest.approx(40e9, rel=0.01)


def test_narrowest_code_wins_in_both_orders(tmp_path, capsys, monkeypatch):
    for corners in ((12e9, 24e9), (24e9, 12e9)):
        path = tmp_path / "tapcell.dat"
        lines = []
        for code, corner in zip(tapcell.CODES, corners + (30e9, 30e9)):
            block = pole(corner, code)
            lines.append(" frequency frequency weight weight tap tap")
            for f, w, t in zip(block["frequency"], block["weight"], block["tap"]):
                lines.append(f" {f.real:.10e} 0 {w.real:.1f} 0 {t.real:.10e} {t.imag:.10e}")
        path.write_text("\n".join(lines) + "\n")
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        tapcell.main()
        value = float(capsys.readouterr().out.split("bandwidth_ghz = ")[1])
        assert value == pytest.approx(12.0, rel=0.01)


def test_missing_code_fails():
    with pytest.raises(ValueError):
        tapcell.bandwidths([pole(10e9, 31), pole(20e9, -31), pole(30e9, 8)])


def test_repeated_code_fails():
    with pytest.raises(ValueError):
        tapcell.bandwidths([pole(10e9, 31), pole(10e9, 31), pole(20e9, -31), pole(30e9, 8), pole(40e9, -8)])


def test_response_that_never_falls_fails():
    flat = pole(10e9, 31)
    flat["tap"] = np.full(FREQUENCY.size, 0.011 + 0j)
    with pytest.raises(ValueError):
        tapcell.bandwidths([flat, pole(20e9, -31), pole(30e9, 8), pole(40e9, -8)])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "tapcell.dat"
    path.write_text(" frequency frequency weight weight tap tap\n 1e8 0 31 0 0.01\n")
    with pytest.raises(ValueError):
        read_blocks(path)
