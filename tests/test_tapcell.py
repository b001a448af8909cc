from pathlib import Path

import numpy as np
import pytest

from puctapline import tapcell
from puctapline.wrdata import read_blocks

FREQUENCY = np.logspace(8, 11, 121)
NETLIST = Path(__file__).parent / "cases" / "tapcell_netlist.spice"


def pole(corner, code, port=0.1):
    """A one-pole tap response with its -3 dB point at corner, and a flat port transfer."""
    return {"frequency": FREQUENCY + 0j, "weight": np.full(FREQUENCY.size, code + 0j),
            "tap": 0.011 / (1 + 1j * FREQUENCY / corner), "port": np.full(FREQUENCY.size, port + 0j)}


def write(path, blocks):
    lines = []
    for block in blocks:
        lines.append(" frequency frequency weight weight tap tap port port")
        for f, w, t, p in zip(block["frequency"], block["weight"], block["tap"], block["port"]):
            lines.append(f" {f.real:.10e} 0 {w.real:.1f} 0 {t.real:.10e} {t.imag:.10e} {p.real:.10e} {p.imag:.10e}")
    path.write_text("\n".join(lines) + "\n")


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line and not line.startswith("*"):
            name, number = line.split(" = ")
            found.setdefault(name, []).append(float(number))
    return found


def test_each_code_gets_its_own_corner():
    widths = tapcell.bandwidths([pole(10e9, 31), pole(20e9, -31), pole(30e9, 8), pole(40e9, -8), pole(50e9, 0)])
    assert widths[31] == pytest.approx(10e9, rel=0.01)
    assert widths[-8] == pytest.approx(40e9, rel=0.01)
    assert 0 not in widths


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


def test_gain_is_taken_against_code_zero_for_each_sign():
    feedthrough = 0.05j
    blocks = [pole(10e9, 31, 0.25 + feedthrough), pole(10e9, -31, -0.2 + feedthrough), pole(10e9, 0, feedthrough)]
    gains = tapcell.gains_db(blocks)
    assert gains[31] == pytest.approx(20 * np.log10(0.25), abs=1e-6)
    assert gains[-31] == pytest.approx(20 * np.log10(0.2), abs=1e-6)


def test_gain_is_read_at_one_gigahertz():
    block = pole(10e9, 31)
    block["port"] = 0.3 / (1 + 1j * FREQUENCY / 2e9)
    gains = tapcell.gains_db([block, pole(10e9, -31, -0.3), pole(10e9, 0, 0.0)])
    assert gains[31] == pytest.approx(20 * np.log10(0.3 / abs(1 + 0.5j)), abs=0.01)


def test_gain_without_code_zero_fails():
    with pytest.raises(ValueError):
        tapcell.gains_db([pole(10e9, 31, 0.25), pole(10e9, -31, -0.25)])


def test_gain_equal_to_code_zero_fails():
    with pytest.raises(ValueError):
        tapcell.gains_db([pole(10e9, 31, 0.1), pole(10e9, -31, -0.25), pole(10e9, 0, 0.1)])


def test_ground_capacitances_of_the_cell_alone():
    capacitances = tapcell.ground_capacitances(NETLIST.read_text())
    assert capacitances["ea"] == pytest.approx(50e-15)
    assert capacitances["i2"] == pytest.approx(84e-15)
    assert capacitances["i1"] == pytest.approx(80e-15)
    assert capacitances["outn"] == pytest.approx(40e-15)
    assert "gnd" not in capacitances


def test_mismatch_known_answer():
    balance = tapcell.mismatches(tapcell.ground_capacitances(NETLIST.read_text()))
    assert balance[("inp", "inn")] == pytest.approx(200 * 0.1 / 20.1)
    assert balance[("ea", "eb")] == pytest.approx(200 * 1 / 101)
    assert balance[("i1", "i2")] == pytest.approx(200 * 4 / 164)
    assert balance[("fp", "fn")] == 0


@pytest.mark.parametrize("first, second", [(80e-15, 84e-15), (84e-15, 80e-15)])
def test_worst_pair_in_both_orders(first, second):
    capacitances = {"inp": 10e-15, "inn": 10.5e-15, "fp": 20e-15, "fn": 20e-15, "ea": 50e-15, "eb": 51e-15,
                    "i1": first, "i2": second, "outp": 40e-15, "outn": 40e-15}
    assert max(tapcell.mismatches(capacitances).values()) == pytest.approx(200 * 4 / 164)
    capacitances["inp"], capacitances["inn"] = 10.5e-15, 9e-15
    assert max(tapcell.mismatches(capacitances).values()) == pytest.approx(200 * 1.5 / 19.5)


def test_net_without_ground_capacitance_fails():
    text = NETLIST.read_text().replace("Cw3 fp gnd 2e-14\n", "")
    with pytest.raises(ValueError):
        tapcell.mismatches(tapcell.ground_capacitances(text))


def test_schematic_without_the_cell_fails():
    with pytest.raises(ValueError):
        tapcell.ground_capacitances(".subckt dac vcc gnd\nC0 vcc gnd 1f\n.ends dac\n")


def test_garbled_capacitor_fails():
    with pytest.raises(ValueError):
        tapcell.ground_capacitances(NETLIST.read_text().replace("10.1f", "10.1q"))
    with pytest.raises(ValueError):
        tapcell.ground_capacitances(NETLIST.read_text().replace("Cw7 eb gnd 5.1e-14", "Cw7 eb gnd"))


def test_main_prints_every_figure(tmp_path, capsys, monkeypatch):
    blocks = [pole(12e9, 31, 0.25), pole(24e9, -31, -0.2), pole(30e9, 8, 0.06), pole(30e9, -8, -0.06), pole(30e9, 0, 0.0)]
    write(tmp_path / "tapcell.dat", blocks)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(NETLIST))
    tapcell.main()
    found = figures(capsys.readouterr().out)
    assert found["bandwidth_ghz"] == [pytest.approx(12.0, rel=0.01)]
    assert found["gain_db"] == [pytest.approx(20 * np.log10(0.25), abs=1e-4), pytest.approx(20 * np.log10(0.2), abs=1e-4)]
    assert found["cap_mismatch_pct"] == [pytest.approx(200 * 4 / 164, rel=1e-4)]


def test_narrowest_code_wins_in_both_orders(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(NETLIST))
    for corners in ((12e9, 24e9), (24e9, 12e9)):
        blocks = [pole(corner, code, 0.1 * code) for code, corner in zip(tapcell.CODES, corners + (30e9, 30e9))]
        write(tmp_path / "tapcell.dat", blocks + [pole(30e9, 0, 0.0)])
        tapcell.main()
        assert figures(capsys.readouterr().out)["bandwidth_ghz"] == [pytest.approx(12.0, rel=0.01)]


def test_main_without_netlist_fails(tmp_path, monkeypatch):
    write(tmp_path / "tapcell.dat", [pole(12e9, code, 0.01 * code) for code in (31, -31, 8, -8, 0)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(ValueError):
        tapcell.main()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(FileNotFoundError):
        tapcell.main()


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "tapcell.dat"
    path.write_text(" frequency frequency weight weight tap tap\n 1e8 0 31 0 0.01\n")
    with pytest.raises(ValueError):
        read_blocks(path)
