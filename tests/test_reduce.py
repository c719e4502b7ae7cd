import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("reduce", Path(__file__).resolve().parents[1] / "layout" / "reduce.py")
reduce = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(reduce)

NETLIST = """* pa_core, extracted by Magic
.subckt blk a b g vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=0.45u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=2p pd=6u as=1p ps=4u w=2u l=0.45u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.45u pre_layout=0
X3 a b vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.45u pre_layout=0
X4 a vss vss rppd l=5u w=1u b=0
C0 a b 2f
C1 a vss 0.05f
C2 b vss 0.95f
.ends
"""


def test_fingers_in_either_orientation_merge_with_their_mean_junctions():
    text, share = reduce.reduce(NETLIST, 0.1e-15)
    lines = text.splitlines()
    merged = [line for line in lines if line.startswith("XM")]
    assert len(merged) == 2
    # three fingers, node a first: areas on a are 1, 1 and 1 pF, on b 3, 2 and 2 pF
    three = next(line for line in merged if line.endswith("m=3"))
    assert three.startswith("XM1 a g b vss sg13_hv_nmos w=2u l=0.45u")
    assert "ad=1e-12" in three and "as=2.333e-12" in three
    assert "pd=4e-06" in three and "ps=6.667e-06" in three
    assert any(line.endswith("m=1") and " a b vss vss " in line for line in merged)
    assert "X4 a vss vss rppd l=5u w=1u b=0" in lines


def test_small_capacitors_go_and_the_share_kept_is_reported():
    text, share = reduce.reduce(NETLIST, 0.1e-15)
    assert "C1 a vss 0.05f" not in text
    assert "C0 a b 2f" in text and "C2 b vss 0.95f" in text
    assert share == pytest.approx(2.95 / 3.0)
    text, share = reduce.reduce(NETLIST, 1e-15)
    assert "C2 b vss" not in text and share == pytest.approx(2.0 / 3.0)


def test_garbled_netlists_fail():
    with pytest.raises(SystemExit):
        reduce.reduce("X0 a g b vss sg13_hv_nmos w=1u l=1u\n", 0.1e-15)
    with pytest.raises(SystemExit):
        reduce.reduce(".subckt blk a\nX0 a g b vss sg13_hv_nmos w=1u l=1u m=2\n.ends\n", 0.1e-15)
