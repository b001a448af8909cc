import numpy as np
import pytest

from puctapline.wrdata import read_blocks

TEXT = """ frequency k0 k0 v(b) v(b)
 1e9 2 0 0.5 -0.25
 2e9 2 0 0.4 -0.30
 frequency k0 k0 v(b) v(b)
 1e9 -3 0 0.1 0.2
"""


def test_reads_complex_blocks(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(TEXT)
    first, second = read_blocks(path)
    assert np.allclose(first["frequency"], [1e9, 2e9])
    assert np.allclose(first["v(b)"], [0.5 - 0.25j, 0.4 - 0.3j])
    assert second["k0"][0] == -3


def test_short_row_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text(TEXT + " 3e9 1 0 0.2\n")
    with pytest.raises(ValueError):
        read_blocks(path)


def test_empty_or_missing_file_fails(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(ValueError):
        read_blocks(path)
    with pytest.raises(FileNotFoundError):
        read_blocks(tmp_path / "none.dat")
