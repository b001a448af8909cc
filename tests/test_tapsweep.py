import numpy as np
import pytest

from puctapline import tapsweep
from tests.test_post import write_blocks

FREQ = np.linspace(1e9, 5.1e9, 83)


def ac_block(code, delay):
    feed = 0.001 * np.exp(-2j * np.pi * FREQ * 40e-12)
    output = feed + (code / 31) * np.exp(-2j * np.pi * FREQ * delay)
    return {"frequency": FREQ.astype(complex), "weight": np.full(83, code + 0j),
            "input": np.ones(83, complex), "output": output}


def tran_block(code, gain):
    time = np.arange(0, 4e-9 + 1e-15, 5e-12)
    tone = np.sin(2 * np.pi * 1e9 * time)
    return {"time": time, "weight": np.full(time.size, float(code)), "input": 0.4 * tone, "output": 0.4 * gain * tone}


def folder_with(tmp_path, delays, missing_transient=()):
    sweeps = [ac_block(0, 0.0)] + [ac_block(code, delay) for code, delay in delays.items()]
    trans = [tran_block(code, 0.9 * abs(ac_block(code, delay)["output"][0]))
             for code, delay in delays.items() if code not in missing_transient]
    write_blocks(tmp_path / "ac.dat", sweeps)
    write_blocks(tmp_path / "compress.dat", trans)
    return tmp_path


def test_delays_gain_change_and_a_missing_point(tmp_path):
    delays = {8: 100e-12, -8: 100.5e-12, 31: 101e-12, -31: 103.5e-12, 4: 99e-12}
    folder = folder_with(tmp_path, delays, missing_transient=(4,))
    rows, spread = tapsweep.table([folder], [0, 4, 8, -8, 31, -31])
    by_code = {row["code"]: row for row in rows}
    assert spread == pytest.approx(3.5, abs=0.05)
    assert by_code[-31]["delay_ps"] == pytest.approx(103.5, abs=0.05)
    assert by_code[31]["gain_db"] == pytest.approx(0.0, abs=0.05)
    assert by_code[8]["gain_db"] == pytest.approx(20 * np.log10(8 / 31), abs=0.05)
    assert by_code[-8]["gain_change_db"] == pytest.approx(20 * np.log10(0.9), abs=0.02)
    assert by_code[4]["status"] == "no operating point"
    # the middle of 100 and 103.5 ps is 101.75: both ends lie 1.75 ps off, over the 1 ps half-limit
    assert by_code[8]["status"] == "delay"
    assert by_code[-31]["status"] == "delay"
    assert by_code[-8]["status"] == "delay"
    assert by_code[31]["status"] == "ok"


def test_spread_is_the_same_in_either_order(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    first = folder_with(tmp_path / "a", {8: 100e-12, -8: 101.5e-12})
    second = folder_with(tmp_path / "b", {8: 101.5e-12, -8: 100e-12})
    assert tapsweep.table([first], [0, 8, -8])[1] == pytest.approx(1.5, abs=0.05)
    assert tapsweep.table([second], [0, 8, -8])[1] == pytest.approx(1.5, abs=0.05)


def test_no_code_zero_fails(tmp_path):
    write_blocks(tmp_path / "ac.dat", [ac_block(8, 1e-10)])
    write_blocks(tmp_path / "compress.dat", [tran_block(8, 0.2)])
    with pytest.raises(ValueError, match="code 0"):
        tapsweep.table([tmp_path], [0, 8])


def test_garbled_file_fails(tmp_path):
    (tmp_path / "ac.dat").write_text("frequency weight input input\n1 2 3\n")
    (tmp_path / "compress.dat").write_text("")
    with pytest.raises(ValueError):
        tapsweep.table([tmp_path], [0])
