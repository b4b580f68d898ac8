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


RING_SCHEMATIC = """\
.subckt ring VDD VSS B Y
XS VDD VSS B Y stage
.ends ring
"""

RING_EXTRACTED = """\
.subckt ring VDD VSS B Y
X0 VDD B p VDD sg13_lv_pmos ad=2.5p pd=15u as=1.4p ps=7.7u w=7.35u l=0.47u pre_layout=0
X1 p B VDD VDD sg13_lv_pmos ad=1.4p pd=7.7u as=2.5p ps=15u w=7.35u l=0.47u pre_layout=0
X2 VDD B p VDD sg13_lv_pmos ad=1.4p pd=7.7u as=1.4p ps=7.7u w=7.35u l=0.47u pre_layout=0
X3 Y B p VDD sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=4u l=0.13u pre_layout=0
.ends ring
"""


def test_parallel_merges_fingers_of_either_orientation():
    text, dropped, merged = reduce(RING_EXTRACTED, RING_SCHEMATIC, "ring", parallel=True)
    assert (dropped, merged) == (0, 3)
    group = [line for line in text.splitlines() if line.startswith("XM_")]
    assert len(group) == 1 and group[0].startswith("XM_VDD_B_p_VDD VDD B p VDD sg13_lv_pmos ")
    # drain VDD: 2.5p, 2.5p and 1.4p over three fingers; source p: 1.4p each
    assert "m=3" in group[0] and "ad=2.13333e-12" in group[0] and "as=1.4e-12" in group[0]
    assert any(line.startswith("X3 Y B p VDD") for line in text.splitlines())


def test_parallel_refuses_schematic_groups():
    with pytest.raises(ReduceError):
        reduce(EXTRACTED, SCHEMATIC, "cell", parallel=True)
