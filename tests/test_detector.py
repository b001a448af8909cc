import numpy as np
import pytest

from puctapline import detector


def test_rising_trip_reads_the_supply_at_the_flag_edge():
    time = np.linspace(0, 10, 11)
    supply = 2.7 + 0.06 * time
    flag = np.where(time >= 5, 1.2, 0.0)
    assert detector.rising_trip(time, supply, flag, 0.6) == pytest.approx(2.7 + 0.06 * 4.5)


def test_rising_trip_takes_the_first_rise_not_a_later_one():
    time = np.linspace(0, 10, 11)
    supply = 2.7 + 0.06 * time
    flag = np.array([0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 1.2, 1.2, 1.2])
    assert detector.rising_trip(time, supply, flag, 0.6) == pytest.approx(2.7 + 0.06 * 1.5)


def test_rising_trip_fails_without_a_clean_edge():
    time = np.linspace(0, 10, 11)
    supply = 2.7 + 0.06 * time
    with pytest.raises(RuntimeError):
        detector.rising_trip(time, supply, np.zeros(11), 0.6)
    with pytest.raises(RuntimeError):
        detector.rising_trip(time, supply, np.full(11, 1.2), 0.6)


def test_lowest_supply_with_a_known_edge():
    supply = np.linspace(3.135, 2.6, 108)
    flat = np.ones_like(supply)
    # gain falls 10% per volt under 3.0 V, so it leaves 1% at 2.9 V
    falling = np.where(supply < 3.0, 1 - 0.1 * (3.0 - supply), 1.0)
    assert detector.lowest_supply(supply, [flat, falling]) == pytest.approx(2.9, abs=1e-3)


def test_lowest_supply_takes_the_worst_gain_in_either_order():
    supply = np.linspace(3.135, 2.6, 108)
    early = np.where(supply < 3.05, 1 + 0.2 * (3.05 - supply), 1.0)
    late = np.where(supply < 2.8, 1 - 0.2 * (2.8 - supply), 1.0)
    assert detector.lowest_supply(supply, [early, late]) == pytest.approx(3.0, abs=1e-3)
    assert detector.lowest_supply(supply, [late, early]) == pytest.approx(3.0, abs=1e-3)


def test_lowest_supply_does_not_depend_on_the_sweep_direction():
    supply = np.linspace(3.135, 2.6, 108)
    falling = np.where(supply < 3.0, 1 - 0.1 * (3.0 - supply), 1.0)
    assert detector.lowest_supply(supply[::-1], [falling[::-1]]) == pytest.approx(2.9, abs=1e-3)


def test_lowest_supply_fails_on_a_sweep_that_never_leaves_the_band():
    supply = np.linspace(3.135, 2.6, 108)
    with pytest.raises(RuntimeError):
        detector.lowest_supply(supply, [np.ones_like(supply)])


def test_lowest_supply_fails_on_a_zero_gain_or_a_repeated_point():
    supply = np.linspace(3.135, 2.6, 108)
    with pytest.raises(ValueError):
        detector.lowest_supply(supply, [np.zeros_like(supply)])
    with pytest.raises(ValueError):
        detector.lowest_supply(np.concatenate([supply, supply[:1]]), [np.ones(109)])


def test_trip_fails_on_a_missing_or_garbled_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        detector.trip()
    (tmp_path / "detector.dat").write_text("time v(vcc) v(bias_ok)\n0 2.7\n")
    with pytest.raises(ValueError):
        detector.trip()


def test_trip_from_a_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    rows = [f"{t:g} {2.7 + 0.01 * t:g} {1.2 if t >= 30 else 0.0:g}" for t in range(61)]
    (tmp_path / "detector.dat").write_text("time v(vcc) v(bias_ok)\n" + "\n".join(rows) + "\n")
    detector.trip()
    assert capsys.readouterr().out.strip() == "trip_v = 2.995"


def headroom_record(drives):
    supply = np.linspace(3.135, 2.6, 108)
    text = ""
    for drive in drives:
        text += "drive v(vcc) " + " ".join(f"tap{k}" for k in range(4)) + " " + " ".join(f"node{k}" for k in range(4)) + "\n"
        for vcc in supply:
            gain = 1e-3 * (1 - 0.1 * max(0.0, 2.95 - vcc))
            currents = [drive * gain * (1 if k % 2 == 0 else -1) for k in range(4)]
            nodes = [drive * 0.5] * 4
            text += " ".join(f"{value:.9g}" for value in [drive, vcc, *currents, *nodes]) + "\n"
    return text


def test_headroom_from_a_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "headroom.dat").write_text(headroom_record([0.0, 0.04]))
    detector.headroom()
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "lowest_vcc_v"
    assert float(value) == pytest.approx(2.85, abs=2e-3)


def test_headroom_needs_both_sweeps(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "headroom.dat").write_text(headroom_record([0.04]))
    with pytest.raises(ValueError):
        detector.headroom()
