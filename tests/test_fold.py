import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("fold", Path(__file__).resolve().parent.parent / "layout" / "fold.py")
fold = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fold)

NETLIST = """.subckt cell a b gnd vcc
X0 a g gnd gnd sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=1u pre_layout=0
X1 gnd g a gnd sg13_hv_nmos ad=3p pd=8u as=1p ps=4u w=1u l=1u pre_layout=0
X2 b g gnd gnd sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X3 gnd gnd gnd gnd sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0
X4 vcc b a gnd npn13g2 nx=1
X5 a b gnd rppd l=1u w=1u b=0
C0 a b 5e-16
C1 a gnd 2e-15
C2 a vcc 3e-15
C3 b float 1e-15
Rfloat0 float 0 1e15
.ends cell""".splitlines()


def devices(lines):
    return {line.split()[0]: line for line in lines if line[:1] == "X"}


def test_parallel_units_fold_with_swapped_diffusions_and_summed_areas():
    grounded, _ = fold.ground_couplings(NETLIST)
    lines, kept, folded, dropped = fold.fold(grounded)
    mos = [line for line in lines if "sg13_hv_nmos" in line]
    assert (kept, folded, dropped) == (2, 1, 1)
    pair = next(line for line in mos if "m=2" in line)
    fields = dict(field.split("=") for field in pair.split()[6:])
    # as and ad averaged over the two units once X1's diffusions are swapped to X0's order
    assert float(fields["as"]) + float(fields["ad"]) == pytest.approx((1 + 2 + 3 + 1) * 1e-12 / 2)
    assert any("w=2u" in line and "m=1" in line for line in mos)


def test_hbt_units_stay_separate_and_resistors_get_self_heating():
    lines, *_ = fold.fold(fold.ground_couplings(NETLIST)[0])
    assert "X4 vcc b a gnd npn13g2 nx=1" in lines
    assert devices(lines)["X5"].endswith("sw_et=1")


def test_small_and_floating_couplings_go_to_ground():
    lines, moved = fold.ground_couplings(NETLIST)
    assert moved == 2
    assert "C0g0 a gnd 5e-16" in lines and "C0g1 b gnd 5e-16" in lines
    assert "C2 a vcc 3e-15" in lines
    assert "C3g0 b gnd 1e-15" in lines
    assert not any("float" in line for line in lines)


def test_units_that_already_carry_m_or_lack_a_size_fail():
    with pytest.raises(ValueError):
        fold.fold(["X0 a g gnd gnd sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u m=2", ".ends"])
    with pytest.raises(ValueError):
        fold.fold(["X0 a g gnd gnd sg13_hv_nmos w=1u l=1u", ".ends"])
    with pytest.raises(ValueError):
        fold.fold(["X0 a g gnd gnd sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u"])
