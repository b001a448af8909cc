import importlib.util
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "currents.py"
spec = importlib.util.spec_from_file_location("currents", SCRIPT)
currents = importlib.util.module_from_spec(spec)
spec.loader.exec_module(currents)

ACTIV, POLY, CONT = (1, 0), (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def device(cell, x, metal1=1.0, cuts=3, contacts=10):
    """A MOS of 4 um whose drain rises on Metal1 to a Via1 row and a Metal2 pad at y = 11."""
    rect(cell, ACTIV, x, 0, x + 2, 4)
    rect(cell, POLY, x + 0.8, -0.3, x + 1.2, 4.3)
    for k in range(contacts):
        y = 0.2 + 0.34 * k
        rect(cell, CONT, x + 1.52, y, x + 1.68, y + 0.16)
    rect(cell, METAL1, x + 1.6 - metal1 / 2, 0, x + 1.6 + metal1 / 2, 10)
    rect(cell, METAL1, x + 0.6, 10, x + 2.6, 12)
    for k in range(cuts):
        centre = x + 1.6 + (k - (cuts - 1) / 2) * 0.41
        rect(cell, VIA1, centre - 0.095, 10.905, centre + 0.095, 11.095)
    rect(cell, METAL2, x + 0.6, 10, x + 2.6, 12)


def cell_with(devices, metal2=0.8, label="out", gap=False):
    cell = gdstk.Cell("case")
    for x, metal1, cuts in devices:
        device(cell, x, metal1, cuts)
    rect(cell, METAL2, 0, 11 - metal2 / 2, 14 if gap else 30, 11 + metal2 / 2)
    if gap:
        rect(cell, METAL2, 14.5, 11 - metal2 / 2, 30, 11 + metal2 / 2)
    cell.add(gdstk.Label(label, (29.5, 11), layer=METAL2[0], texttype=25))
    return cell


def write(cell, path):
    library = gdstk.Library()
    library.add(cell, *cell.dependencies(True))
    library.write_gds(str(path))
    return path


def trace(tmp_path, cell, current=0.9, source="mos 3", net="out"):
    layout = currents.Layout.read(write(cell, tmp_path / "case.gds"))
    return currents.check(layout, [("drain", current, source, [net])])[0]


def test_known_wire_and_via_array(tmp_path):
    row = trace(tmp_path, cell_with([(0, 1.0, 3)]))
    print("known answer:", row)
    assert row["passed"]
    assert row["limit"] == pytest.approx(1.0, abs=0.002)
    assert row["wire"][1:] == (1, pytest.approx(1.0, abs=0.002))
    assert row["cuts"] == {0: 10, 1: 3}
    assert currents.describe(row) == ("Metal1 1.00 um", "Cont 10, Via1 3")


def test_narrowed_wire_fails(tmp_path):
    row = trace(tmp_path, cell_with([(0, 0.45, 3)]))
    print("narrowed:", row)
    assert not row["passed"]
    assert row["limit"] == pytest.approx(0.45, abs=0.002)
    assert currents.describe(row)[0] == "Metal1 0.45 um"


def test_via_short_of_cuts_fails(tmp_path):
    row = trace(tmp_path, cell_with([(0, 1.0, 2)]))
    print("two cuts:", row)
    assert not row["passed"]
    assert row["limit"] == pytest.approx(0.8, abs=0.002)
    assert row["cuts"][1] == 2


@pytest.mark.parametrize("order, worst", [([(0, 0.6, 3), (5, 1.2, 3)], "[1.2, 0.0]"),
                                          ([(0, 1.2, 3), (5, 0.6, 3)], "[6.2, 0.0]")])
def test_worst_source_in_both_orders(tmp_path, order, worst):
    row = trace(tmp_path, cell_with(order), current=0.5)
    print("order", order, row)
    assert row["passed"]
    assert row["limit"] == pytest.approx(0.6, abs=0.002)
    assert currents.describe(row)[0] == "Metal1 0.60 um"
    assert row["source"] == f"MOS diffusion at {worst}"


@pytest.mark.parametrize("metal1, metal2, worst", [(0.4, 0.25, "Metal1 0.40 um"), (1.0, 0.25, "Metal2 0.25 um")])
def test_narrowest_wire_is_the_lowest_rating_not_the_fewest_microns(tmp_path, metal1, metal2, worst):
    row = trace(tmp_path, cell_with([(0, metal1, 3)], metal2=metal2), current=0.3)
    print("ratings:", row)
    assert currents.describe(row)[0] == worst
    assert row["limit"] == pytest.approx(min(currents.capacity(1, metal1), currents.capacity(2, metal2)), abs=0.002)


def test_bus_is_checked_from_every_landing(tmp_path):
    cell = gdstk.Cell("case")
    rect(cell, METAL2, 0, 0, 20, 1)
    rect(cell, METAL2, 20, 0.25, 24, 0.75)
    rect(cell, METAL2, 24, 0, 30, 1)
    for x in (2, 10, 27):
        rect(cell, METAL1, x - 0.3, 0.2, x + 0.3, 0.8)
        rect(cell, VIA1, x - 0.095, 0.405, x + 0.095, 0.595)
    cell.add(gdstk.Label("bus", (29.5, 0.5), layer=METAL2[0], texttype=25))
    row = trace(tmp_path, cell, current=1.5, source="bus", net="bus")
    print("bus:", row)
    assert not row["passed"]
    assert currents.describe(row) == ("Metal2 0.50 um", "none")
    assert row["limit"] == pytest.approx(1.0, abs=0.002)


def stacked_case(shift):
    """A 2 x 2 Via1 array under a 2 x 2 Via2 array on a 0.7 um Metal2 landing, the upper array
    moved along the landing by shift."""
    cell = gdstk.Cell("case")
    device(cell, 0, metal1=2.0, cuts=0)
    rect(cell, METAL2, 1.25, 10.65, 1.95 + shift, 11.35)
    for dx in (-0.205, 0.205):
        for dy in (-0.205, 0.205):
            rect(cell, VIA1, 1.6 + dx - 0.095, 11 + dy - 0.095, 1.6 + dx + 0.095, 11 + dy + 0.095)
            x = 1.6 + shift + dx
            rect(cell, VIA2, x - 0.095, 11 + dy - 0.095, x + 0.095, 11 + dy + 0.095)
    rect(cell, METAL3, 1.6 + shift - 0.5, 10.55, 30, 11.45)
    cell.add(gdstk.Label("out", (29.5, 11), layer=METAL3[0], texttype=25))
    return cell


def test_landing_between_stacked_arrays_is_no_wire(tmp_path):
    row = trace(tmp_path, stacked_case(0.0), current=1.5)
    print("stacked:", row)
    assert row["passed"]
    assert row["cuts"] == {0: 10, 1: 4, 2: 4}
    assert row["limit"] == pytest.approx(1.6, abs=0.002)
    assert currents.describe(row)[0] == "Metal3 0.90 um"


def test_landing_between_offset_arrays_is_a_wire(tmp_path):
    row = trace(tmp_path, stacked_case(2.0), current=1.5)
    print("offset:", row)
    assert not row["passed"]
    assert row["limit"] == pytest.approx(1.4, abs=0.002)
    assert currents.describe(row)[0] == "Metal2 0.70 um"


def npn_case(drop):
    """A stand-in for the kit cell: an emitter pin on Metal2, one Via2 cut and a Metal3 drop."""
    npn = gdstk.Cell("npn13G2")
    rect(npn, (10, 0), -0.9, -0.8, 0.9, 0.8)
    rect(npn, (10, 2), -0.7, -0.7, 0.7, 0.7)
    npn.add(gdstk.Label("E", (0, 0), layer=63, texttype=0))
    cell = gdstk.Cell("case")
    cell.add(gdstk.Reference(npn, (5, 5)))
    rect(cell, VIA2, 4.905, 4.905, 5.095, 5.095)
    rect(cell, METAL3, 5 - drop / 2, -5, 5 + drop / 2, 5.3)
    cell.add(gdstk.Label("ep", (5, -4.5), layer=METAL3[0], texttype=25))
    return cell


def test_npn_emitter_through_one_cut(tmp_path):
    row = trace(tmp_path, npn_case(0.3), current=1.5, source="E", net="ep")
    print("npn:", row)
    assert not row["passed"]
    assert row["cuts"] == {2: 1}
    assert row["limit"] == pytest.approx(0.4, abs=0.002)
    assert currents.describe(row)[0] == "Metal3 0.30 um"


def run(tmp_path, cell, table):
    gds = write(cell, tmp_path / "case.gds")
    branches = tmp_path / "branches.toml"
    branches.write_text(table)
    out = tmp_path / "density.md"
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), "--out", str(out), "--branches", str(branches)],
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result, out


TABLE = '[[case]]\nname = "drain"\ncurrent = {current}\nsource = "mos 3"\nnets = ["{net}"]\n'


def test_script_writes_the_table_and_passes(tmp_path):
    result, out = run(tmp_path, cell_with([(0, 1.0, 3)]), TABLE.format(current=0.9, net="out"))
    assert result.returncode == 0
    text = out.read_text()
    assert "generated by layout/currents.py" in text
    assert "| drain | out | 1 MOS diffusion by gates of 3 um or more | 0.9 | Metal1 1.00 um | Cont 10, Via1 3 | 1.00 | pass |" in text


def test_script_fails_over_the_limit(tmp_path):
    result, out = run(tmp_path, cell_with([(0, 1.0, 3)]), TABLE.format(current=1.1, net="out"))
    assert result.returncode == 1
    assert "| 1.00 | fail |" in out.read_text()


@pytest.mark.parametrize("case", ["missing net", "broken path", "no source", "no branches", "no file"])
def test_untraceable_branch_exits_non_zero(tmp_path, case):
    cell = cell_with([(0, 1.0, 3)], gap=case == "broken path")
    table = TABLE.format(current=0.5, net="nothing" if case == "missing net" else "out")
    if case == "no source":
        table = table.replace("mos 3", "mos 5")
    if case == "no branches":
        table = table.replace("[[case]]", "[[other]]")
    if case == "no file":
        gds = tmp_path / "absent.gds"
        result = subprocess.run([sys.executable, str(SCRIPT), str(gds), "--out", str(tmp_path / "d.md")],
                                capture_output=True, text=True, timeout=60)
    else:
        result, _ = run(tmp_path, cell, table)
    assert result.returncode == 2
    assert "currents:" in result.stderr


def test_wire_under_the_rated_width_is_no_path(tmp_path):
    with pytest.raises(currents.TraceError, match="no path from MOS diffusion"):
        trace(tmp_path, cell_with([(0, 0.1, 3)]), current=0.01)


def test_rating_table():
    assert currents.capacity(1, 0.16) == 0.36
    assert currents.capacity(1, 0.5) == pytest.approx(0.5)
    assert currents.capacity(3, 0.3) == 0.6
    assert currents.capacity(3, 0.7) == pytest.approx(1.4)
    assert currents.capacity(6, 2.0) == pytest.approx(30.0)
    assert currents.capacity(7, 2.0) == pytest.approx(32.0)
    assert currents.capacity(2, 0.1) == 0.0
    assert [entry[2] for entry in currents.CUTS] == [0.3, 0.4, 0.4, 0.4, 0.4, 1.4, 10.0]
