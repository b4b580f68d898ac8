import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout.rules import RuleError, check, figures, kit_layers

ROOT = Path(__file__).resolve().parents[1]

# Layer and datatype typed from the kit's layer map, so that a fault in the
# script's own reading of it shows up here.
LAYER = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "TopMetal2": (134, 0),
    "IND": (27, 0),
}


def write_gds(folder, shapes, name="case.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TOP")
    for layer, (left, bottom, right, top) in shapes:
        cell.shapes(layout.layer(*LAYER[layer])).insert(db.DBox(left, bottom, right, top))
    path = folder / name
    layout.write(str(path))
    return str(path)


def tie(left=0.0, bottom=0.0, size=1.0):
    box = (left, bottom, left + size, bottom + size)
    middle = (left + size / 2 - 0.08, bottom + size / 2 - 0.08, left + size / 2 + 0.08, bottom + size / 2 + 0.08)
    return [("Activ", box), ("pSD", box), ("Cont", middle)]


def results(path):
    return {finding.rule: finding for finding in check(path)}


# LU.B REACH
@pytest.mark.parametrize("far_edge, violations", [(19.0, 0), (21.0, 1)])
def test_tie_reach_at_19_and_21_um(tmp_path, far_edge, violations):
    # tie spans x 0..1, so an N+ box ending at 1 + d has its far edge d away
    path = write_gds(tmp_path, tie() + [("Activ", (far_edge - 1.0, 0.0, far_edge + 1.0, 1.0))])
    finding = results(path)["LU.b"]
    assert finding.violations == violations
    assert finding.worst == pytest.approx(far_edge, abs=0.01)


def test_long_strip_fails_at_its_far_end(tmp_path):
    path = write_gds(tmp_path, tie() + [("Activ", (1.5, 0.0, 26.0, 1.0))])
    finding = results(path)["LU.b"]
    assert finding.violations == 1
    assert finding.worst == pytest.approx(25.0, abs=0.01)
    assert finding.where.x == pytest.approx(26.0, abs=0.05)


def test_reach_is_a_circle(tmp_path):
    # corner to corner at 45 degrees, 14 um each way is 19.80 um, 14.5 is 20.51 um
    for offset, violations in [(14.0, 0), (14.5, 1)]:
        path = write_gds(tmp_path, tie() + [("Activ", (1.0 + offset - 0.5, 1.0 + offset - 0.5, 1.0 + offset, 1.0 + offset))])
        finding = results(path)["LU.b"]
        assert finding.violations == violations
        assert finding.worst == pytest.approx(offset * 2 ** 0.5, abs=0.01)


def test_n_plus_inside_nwell_is_not_counted(tmp_path):
    path = write_gds(tmp_path, tie() + [("Activ", (30.0, 0.0, 31.0, 1.0)), ("NWell", (29.0, -1.0, 32.0, 2.0))])
    assert results(path)["LU.b"].violations == 0


def test_only_the_part_outside_nwell_is_counted(tmp_path):
    strip = ("Activ", (1.5, 0.0, 26.0, 1.0))
    covered = write_gds(tmp_path, tie() + [strip, ("NWell", (15.0, -1.0, 30.0, 2.0))], "covered.gds")
    short = write_gds(tmp_path, tie() + [strip, ("NWell", (23.0, -1.0, 30.0, 2.0))], "short.gds")
    assert results(covered)["LU.b"].violations == 0
    assert results(short)["LU.b"].violations == 1
    assert results(short)["LU.b"].worst == pytest.approx(22.0, abs=0.01)


def test_p_plus_without_contact_or_in_nwell_is_no_tie(tmp_path):
    n_plus = ("Activ", (30.0, 0.0, 31.0, 1.0))
    bare = [("Activ", (25.0, 0.0, 26.0, 1.0)), ("pSD", (25.0, 0.0, 26.0, 1.0))]
    in_well = tie(25.0) + [("NWell", (24.0, -1.0, 27.0, 2.0))]
    for name, extra in [("bare.gds", bare), ("in_well.gds", in_well)]:
        finding = results(write_gds(tmp_path, tie() + [n_plus] + extra, name))["LU.b"]
        assert finding.violations == 1
        assert finding.worst == pytest.approx(30.0, abs=0.01)


def test_tie_ring_reaches_inward(tmp_path):
    # N+ at the middle of a square tie ring two microns wide
    for half, violations in [(15.0, 0), (25.0, 1)]:
        bars = [
            (-half - 2, -half - 2, half + 2, -half), (-half - 2, half, half + 2, half + 2),
            (-half - 2, -half, -half, half), (half, -half, half + 2, half),
        ]
        ring = [(layer, bar) for bar in bars for layer in ("Activ", "pSD")]
        ring.append(("Cont", (-half - 1.08, -0.08, -half - 0.92, 0.08)))
        path = write_gds(tmp_path, ring + [("Activ", (-0.5, -0.5, 0.5, 0.5))])
        finding = results(path)["LU.b"]
        assert finding.violations == violations
        assert finding.worst == pytest.approx(half, abs=0.01)


@pytest.mark.parametrize("side", [1.0, -1.0])
def test_tie_reach_worst_in_both_orders(tmp_path, side):
    # tie at x -0.5..0.5, far edges 23 um on one side and 26 um on the other
    boxes = [(22.5, 23.5), (-26.5, -25.5)] if side > 0 else [(-23.5, -22.5), (25.5, 26.5)]
    shapes = tie(-0.5) + [("Activ", (left, 0.0, right, 1.0)) for left, right in boxes]
    finding = results(write_gds(tmp_path, shapes))["LU.b"]
    assert finding.violations == 2
    assert finding.worst == pytest.approx(26.0, abs=0.01)
    assert finding.where.x == pytest.approx(-side * 26.5, abs=0.05)


def test_blocked_layers(tmp_path):
    far = (30.0, 0.0, 31.0, 1.0)
    no_n_implant = tie() + [("Activ", far), ("nSD.block", far)]
    no_p_well = tie() + [("Activ", far), ("PWell.block", far)]
    tie_without_well = tie() + tie(25.0) + [("Activ", far), ("PWell.block", (24.0, -1.0, 27.0, 2.0))]
    assert results(write_gds(tmp_path, no_n_implant, "implant.gds"))["LU.b"].violations == 0
    assert results(write_gds(tmp_path, no_p_well, "well.gds"))["LU.b"].violations == 0
    assert results(write_gds(tmp_path, tie_without_well, "tie.gds"))["LU.b"].violations == 1


# WIDE METAL SPACING
def wide_and_narrow(layer, wide_width, space, run, length=5.0, narrow_width=0.2):
    # wide line at x 0..wide_width, narrow line to its right over y 0..run
    return [
        (layer, (0.0, 0.0, wide_width, length)),
        (layer, (wide_width + space, 0.0, wide_width + space + narrow_width, run)),
    ]


@pytest.mark.parametrize("space, run, violations", [(0.21, 2.0, 1), (0.23, 2.0, 0), (0.21, 0.9, 0)])
def test_metal1_space_and_run(tmp_path, space, run, violations):
    finding = results(write_gds(tmp_path, wide_and_narrow("Metal1", 1.0, space, run)))["M1.e"]
    assert finding.violations == violations
    if violations:
        assert finding.worst == pytest.approx(space, abs=1e-6)
        assert finding.where.x == pytest.approx(1.0 + space / 2, abs=0.01)


@pytest.mark.parametrize("width, violations", [(0.28, 0), (0.32, 1)])
def test_metal1_width_threshold(tmp_path, width, violations):
    finding = results(write_gds(tmp_path, wide_and_narrow("Metal1", width, 0.21, 2.0)))["M1.e"]
    assert finding.violations == violations


def test_metal2_has_its_own_limits(tmp_path):
    # 0.23 um beside a 0.5 um line breaks Mn.e but not M1.e
    shapes = wide_and_narrow("Metal2", 0.5, 0.23, 2.0)
    shapes += [("Metal1", box) for _, box in shapes]
    found = results(write_gds(tmp_path, shapes))
    assert found["M2.e"].violations == 1
    assert found["M1.e"].violations == 0
    # 0.35 um is not wide on Metal2
    found = results(write_gds(tmp_path, wide_and_narrow("Metal2", 0.35, 0.23, 2.0), "narrow.gds"))
    assert found["M2.e"].violations == 0


@pytest.mark.parametrize("space, plate, run, violations", [
    (0.5, 12.0, 11.0, 1), (0.61, 12.0, 11.0, 0), (0.5, 12.0, 9.0, 0), (0.5, 9.0, 11.0, 0),
])
def test_metal3_plate(tmp_path, space, plate, run, violations):
    shapes = wide_and_narrow("Metal3", plate, space, run, length=plate, narrow_width=0.3)
    found = results(write_gds(tmp_path, shapes))
    assert found["M3.f"].violations == violations
    assert found["M3.e"].violations == 0
    if violations:
        assert found["M3.f"].worst == pytest.approx(space, abs=1e-6)


@pytest.mark.parametrize("space, run, violations", [(4.9, 60.0, 1), (5.1, 60.0, 0), (4.9, 40.0, 0)])
def test_topmetal2(tmp_path, space, run, violations):
    shapes = wide_and_narrow("TopMetal2", 6.0, space, run, length=70.0, narrow_width=2.0)
    assert results(write_gds(tmp_path, shapes))["TM2.bR"].violations == violations


def test_topmetal2_under_inductor_is_not_wide(tmp_path):
    shapes = wide_and_narrow("TopMetal2", 6.0, 4.9, 60.0, length=70.0, narrow_width=2.0)
    shapes.append(("IND", (-1.0, -1.0, 6.0, 71.0)))
    assert results(write_gds(tmp_path, shapes))["TM2.bR"].violations == 0


def test_two_wide_lines_count_once(tmp_path):
    shapes = [("Metal1", (0.0, 0.0, 1.0, 5.0)), ("Metal1", (1.21, 0.0, 2.21, 5.0))]
    finding = results(write_gds(tmp_path, shapes))["M1.e"]
    assert finding.violations == 1
    assert finding.worst == pytest.approx(0.21, abs=1e-6)


def rotated(shapes):
    return [(layer, (bottom, left, top, right)) for layer, (left, bottom, right, top) in shapes]


@pytest.mark.parametrize("turn", [False, True])
@pytest.mark.parametrize("side", [1.0, -1.0])
def test_metal_worst_in_both_orders(tmp_path, side, turn):
    # wide line at x 0..1, narrow lines 0.20 um away on one side and 0.21 um on the other
    right, left = (0.20, 0.21) if side > 0 else (0.21, 0.20)
    shapes = [
        ("Metal1", (0.0, 0.0, 1.0, 5.0)),
        ("Metal1", (1.0 + right, 0.0, 1.2 + right, 2.0)),
        ("Metal1", (-0.2 - left, 0.0, -left, 2.0)),
    ]
    if turn:
        shapes = rotated(shapes)
    finding = results(write_gds(tmp_path, shapes))["M1.e"]
    assert finding.violations == 2
    assert finding.worst == pytest.approx(0.20, abs=1e-6)
    gap_middle = 1.1 if side > 0 else -0.1
    assert (finding.where.y if turn else finding.where.x) == pytest.approx(gap_middle, abs=0.01)


# COMMAND LINE AND BAD INPUT
def run_rules(*arguments):
    return subprocess.run([sys.executable, "-m", "layout.rules", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def printed_figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def test_command_line_clean(tmp_path):
    path = write_gds(tmp_path, tie() + [("Activ", (5.0, 0.0, 6.0, 1.0))] + wide_and_narrow("Metal1", 1.0, 0.23, 2.0))
    run = run_rules(path)
    assert run.returncode == 0, run.stderr
    found = printed_figures(run.stdout)
    assert found["lu_b_violations"] == 0
    assert found["wide_metal_violations"] == 0
    assert found["lu_b_worst_um"] == pytest.approx(5.0, abs=0.01)


def test_command_line_violations(tmp_path):
    shapes = tie() + [("Activ", (20.0, 0.0, 22.0, 1.0))] + wide_and_narrow("Metal3", 12.0, 0.5, 11.0, 12.0, 0.3)
    run = run_rules(write_gds(tmp_path, shapes), "--top", "TOP")
    assert run.returncode == 1
    found = printed_figures(run.stdout)
    assert found["lu_b_violations"] == 1
    assert found["wide_metal_violations"] == 1
    assert found["lu_b_worst_um"] == pytest.approx(21.0, abs=0.01)
    lines = {line.split()[0]: line for line in run.stdout.splitlines()}
    assert re.match(r"M3\.f +1 violation, least space 0\.500 um at \(12\.250, ", lines["M3.f"])
    assert re.match(r"LU\.b +1 violation, largest tie distance 21\.00\d um at \((21\.99\d|22\.00\d), 0\.500\) um",
                    lines["LU.b"])


def test_figures_name_the_totals(tmp_path):
    shapes = tie() + wide_and_narrow("Metal1", 1.0, 0.21, 2.0) + wide_and_narrow("Metal2", 1.0, 0.21, 2.0)
    assert figures(check(write_gds(tmp_path, shapes))) == {
        "lu_b_violations": 0, "wide_metal_violations": 2}


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuleError, match="no such file"):
        check(str(tmp_path / "absent.gds"))
    run = run_rules(str(tmp_path / "absent.gds"))
    assert run.returncode == 2
    assert "no such file" in run.stderr
    assert "violations" not in run.stdout


def test_garbled_file_fails(tmp_path):
    good = Path(write_gds(tmp_path, wide_and_narrow("Metal1", 1.0, 0.23, 2.0)))
    data = good.read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[: len(data) // 2])
    noise = tmp_path / "noise.gds"
    noise.write_bytes(bytes(range(256)) * 8)
    for path in (cut, noise):
        with pytest.raises(RuleError, match="cannot read"):
            check(str(path))
    assert run_rules(str(cut)).returncode == 2


def test_empty_inputs_fail(tmp_path):
    blank = tmp_path / "blank.gds"
    blank.write_bytes(b"")
    with pytest.raises(RuleError, match="is empty"):
        check(str(blank))

    layout = db.Layout()
    layout.write(str(tmp_path / "nocell.gds"))
    with pytest.raises(RuleError, match="no cell"):
        check(str(tmp_path / "nocell.gds"))

    layout.create_cell("TOP")
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(RuleError, match="nothing can be measured"):
        check(str(tmp_path / "bare.gds"))


def test_top_cell_must_exist(tmp_path):
    path = write_gds(tmp_path, wide_and_narrow("Metal1", 1.0, 0.23, 2.0))
    with pytest.raises(RuleError, match="no cell ABSENT"):
        check(path, top="ABSENT")
    assert run_rules(path, "--top", "ABSENT").returncode == 2


def test_missing_or_garbled_layer_map_fails(tmp_path, monkeypatch):
    path = write_gds(tmp_path, wide_and_narrow("Metal1", 1.0, 0.23, 2.0))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuleError, match="kit layer map"):
        check(path)

    garbled = tmp_path / "garbled.lyp"
    garbled.write_text("<layer-properties><properties><name>Activ")
    with pytest.raises(RuleError, match="kit layer map"):
        kit_layers(str(garbled))

    partial = tmp_path / "partial.lyp"
    partial.write_text("<layer-properties><properties><name>Activ.drawing</name>"
                       "<source>1/0@1</source></properties></layer-properties>")
    with pytest.raises(RuleError, match="lacks pSD"):
        kit_layers(str(partial))


def test_kit_layer_map_matches_typed_numbers():
    layers = kit_layers()
    for name, number in LAYER.items():
        assert layers[name] == number
