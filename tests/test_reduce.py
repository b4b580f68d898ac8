import pytest

from layout.reduce import ReduceError, reduce

SCHEMATIC = """\
.subckt cell VDD VSS A Y
XREF A A VSS VSS sg13_lv_nmos w=0.5u l=4u m=3   ; diode
XOUT Y A VSS VSS sg13_lv_nmos w=0.5u l=4u
.ends cell
"""

EXTRACTED = """\
* extracted
.subckt cell VDD VSS A Y
X0 A A VSS VSS sg13_lv_nmos ad=0.2p pd=1u as=0.1p ps=1u w=0.5u l=4u pre_layout=0
X1 VSS VSS VSS VSS sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=0.5u l=4u pre_layout=0
X2 A A VSS VSS sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=0.5u l=4u pre_layout=0
X3 Y A VSS VSS sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=0.5u l=4u pre_layout=0
X4 A A VSS VSS sg13_lv_nmos ad=0.2p pd=1u
+ as=0.3p ps=1u w=0.5u l=4u pre_layout=0
Cw0 A Y 1.5e-15
.ends cell
"""


def test_merges_schematic_groups_and_drops_dummies():
    text, dropped, merged = reduce(EXTRACTED, SCHEMATIC, "cell")
    assert (dropped, merged) == (1, 3)
    lines = text.splitlines()
    assert lines[1] == ".subckt cell VDD VSS A Y"
    group = [line for line in lines if line.startswith("XM_")]
    assert len(group) == 1 and group[0].startswith("XM_A_A_VSS_VSS A A VSS VSS sg13_lv_nmos ")
    assert "m=3" in group[0] and "as=2e-13" in group[0] and "ad=2e-13" in group[0]
    assert any(line.startswith("X3 Y A VSS VSS") for line in lines)
    assert "Cw0 A Y 1.5e-15" in lines
    assert not any(line.startswith(("X0 ", "X1 ", "X2 ", "X4 ")) for line in lines)


def test_count_or_size_disagreement_fails():
    with pytest.raises(ReduceError):
        reduce(EXTRACTED.replace("X2 A A", "X2 Y A"), SCHEMATIC, "cell")
    with pytest.raises(ReduceError):
        reduce(EXTRACTED.replace("X2 A A VSS VSS sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=0.5u",
                                 "X2 A A VSS VSS sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=0.6u"),
               SCHEMATIC, "cell")


def test_garbled_or_missing_input_fails():
    with pytest.raises(ReduceError):
        reduce(EXTRACTED.replace("pre_layout=0\nX3", "pre_layout\nX3"), SCHEMATIC, "cell")
    with pytest.raises(ReduceError):
        reduce(EXTRACTED, SCHEMATIC, "other")
    with pytest.raises(ReduceError):
        reduce(EXTRACTED.replace(".ends cell", ""), SCHEMATIC, "cell")
