import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

LAYOUT = Path(__file__).resolve().parent.parent / "layout"
spec = importlib.util.spec_from_file_location("dac", LAYOUT / "dac.py")
dac = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dac)


def swap(text, first, second):
    """The map with the units at two (row, column) places exchanged."""
    rows = [list(row) for row in text.split()]
    (r0, c0), (r1, c1) = first, second
    rows[r0][c0], rows[r1][c1] = rows[r1][c1], rows[r0][c0]
    return "\n".join("".join(row) for row in rows)


def test_drawn_map_passes():
    assert dac.check_map(dac.ARRAY) == []


def test_swapped_entries_keep_counts_and_fail_on_centroid():
    rows = dac.ARRAY.split()
    assert (rows[0][1], rows[0][0]) == ("4", "P")
    swapped = swap(dac.ARRAY, (0, 1), (0, 0))
    assert sorted(swapped.replace("\n", "")) == sorted("".join(rows))
    problems = dac.check_map(swapped)
    print("swapped 4 and P:", problems)
    assert any(problem.startswith("group 4 has its centroid") for problem in problems)
    assert any(problem.startswith("group P has its centroid") for problem in problems)
    assert not any("units," in problem for problem in problems)


def test_swap_within_a_row_moves_the_column_centroid():
    swapped = swap(dac.ARRAY, (2, 3), (2, 2))
    problems = dac.check_map(swapped)
    assert any("group 4" in problem and "column 5.438" in problem for problem in problems)


def test_unit_short_fails_on_count():
    rows = dac.ARRAY.split()
    rows[1] = rows[1][:-1] + "P"
    problems = dac.check_map("\n".join(rows))
    assert "group 4 has 15 units, 16 wanted" in problems
    assert "group P has 33 units, 32 wanted" in problems


def test_minus_unit_off_the_reflection_of_bit_zero_fails():
    rows = dac.ARRAY.split()
    assert (rows[2][5], rows[3][6]) == ("0", "M")
    # M and a 1 exchanged keep every count and the centroid of 1 within a row
    swapped = swap(dac.ARRAY, (3, 6), (3, 5))
    problems = dac.check_map(swapped)
    assert any(problem.startswith("group 0 with M") for problem in problems)


def test_garbled_maps_fail():
    assert dac.check_map("") == ["the map is not a rectangle"]
    assert dac.check_map("P4P\nP4") == ["the map is not a rectangle"]
    problems = dac.check_map(dac.ARRAY.replace("R", "X", 1))
    assert "unknown group 'X'" in problems
    assert "group R has 7 units, 8 wanted" in problems


def test_script_stops_before_drawing(tmp_path):
    source = (LAYOUT / "dac.py").read_text()
    rows = dac.ARRAY.split()
    swapped = swap(dac.ARRAY, (0, 1), (0, 0))
    assert source.count("\n".join(rows)) == 1
    (tmp_path / "dac.py").write_text(source.replace("\n".join(rows), swapped))
    shutil.copy(LAYOUT / "kit.py", tmp_path / "kit.py")
    target = tmp_path / "dac.gds"
    result = subprocess.run([sys.executable, str(tmp_path / "dac.py"), str(target)],
                            capture_output=True, text=True, timeout=60)
    print(result.stderr)
    assert result.returncode != 0
    assert "source map refused" in result.stderr
    assert "group 4 has its centroid" in result.stderr
    assert not target.exists()
