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


PHASES = np.linspace(0, np.pi, 5)


def headroom_record(phases=PHASES, edge=2.85, supply=None):
    """One nested sweep whose tap gain is 1 mS at 3.135 V and falls 10% a volt under the edge,
    with the current compressed at the crest."""
    supply = np.linspace(3.135, 2.495, 33) if supply is None else supply
    text = "v-sweep v(phase) v(vcc) " + " ".join(f"tap{k}" for k in range(4)) + " " + " ".join(f"node{k}" for k in range(4)) + "\n"
    for phase in phases:
        for vcc in supply:
            gain = 1e-3 * (1 - 0.1 * max(0.0, edge - vcc))
            node = 0.2 * np.cos(phase)
            currents = [gain * 0.2 * np.tanh(node / 0.2) * (1 if k % 2 == 0 else -1) for k in range(4)]
            text += " ".join(f"{value:.9g}" for value in [vcc, phase, vcc, *currents, *[node] * 4]) + "\n"
    return text


def test_swing_gain_is_the_fundamental_ratio():
    currents = {phase: np.array([3e-3 * np.cos(phase)]) for phase in PHASES}
    voltages = {phase: np.array([0.5 * np.cos(phase)]) for phase in PHASES}
    assert detector.swing_gain(list(PHASES), currents, voltages)[0] == pytest.approx(6e-3, rel=1e-9)

    # a curve compressed at the crest reads its describing function, not its slope at zero
    currents = {phase: np.array([0.4 * np.tanh(np.cos(phase))]) for phase in PHASES}
    voltages = {phase: np.array([0.4 * np.cos(phase)]) for phase in PHASES}
    grid = np.linspace(0, 2 * np.pi, 4001)[:-1]
    exact = 2 * np.mean(0.4 * np.tanh(np.cos(grid)) * np.cos(grid)) / 0.4
    assert detector.swing_gain(list(PHASES), currents, voltages)[0] == pytest.approx(exact, rel=0.01)
    assert exact < 0.85


def test_swing_gain_needs_every_phase():
    table = {phase: np.array([np.cos(phase) + 0.1]) for phase in PHASES}
    with pytest.raises(ValueError):
        detector.swing_gain(list(PHASES[:4]), table, table)
    shifted = [phase + 0.1 for phase in PHASES]
    with pytest.raises(ValueError):
        detector.swing_gain(shifted, dict(zip(shifted, table.values())), dict(zip(shifted, table.values())))


def test_headroom_from_a_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "headroom.dat").write_text(headroom_record())
    detector.headroom()
    name, value = capsys.readouterr().out.splitlines()[-1].split(" = ")
    assert name == "lowest_vcc_v"
    assert float(value) == pytest.approx(2.75, abs=2e-3)


def test_headroom_picks_the_tap_that_leaves_first(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    early = headroom_record(edge=2.95).splitlines(keepends=True)
    late = headroom_record().splitlines(keepends=True)
    for first, second in ((early, late), (late, early)):
        # tap 2 from the second record, the others from the first
        mixed = [first[0]]
        for one, two in zip(first[1:], second[1:]):
            left, right = one.split(), two.split()
            left[5] = right[5]
            mixed.append(" ".join(left) + "\n")
        (tmp_path / "headroom.dat").write_text("".join(mixed))
        detector.headroom()
        value = float(capsys.readouterr().out.splitlines()[-1].split(" = ")[1])
        assert value == pytest.approx(2.85, abs=2e-3)


def test_headroom_needs_every_sweep(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "headroom.dat").write_text(headroom_record(PHASES[:4]))
    with pytest.raises(ValueError):
        detector.headroom()
    short = headroom_record().splitlines(keepends=True)
    (tmp_path / "headroom.dat").write_text("".join(short[:-1]))
    with pytest.raises(ValueError):
        detector.headroom()
    (tmp_path / "headroom.dat").write_text("v-sweep v(phase) v(vcc) tap0\n3.1 0 3.1\n")
    with pytest.raises((ValueError, KeyError)):
        detector.headroom()
