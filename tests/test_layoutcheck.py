import shutil
from pathlib import Path

import klayout.db as db
import pytest

from caplib import kit, layoutcheck, tech
from caplib.build import spiral_cell, views
from caplib.primitives.guard_ring import guard_ring
from caplib.primitives.spiral import Geometry

CASES = Path(__file__).parent / "cases" / "layoutcheck"
NOMINAL = dict(turns=5, width=6.0, space=2.1, inner_diameter=173.0)
SMALLEST = dict(turns=2, width=2.0, space=2.0, inner_diameter=44.68)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """A build folder with the cells of tests/cases/layoutcheck/cells.toml."""
    build = tmp_path_factory.mktemp("build")
    for view in views(CASES / "cells.toml"):
        view.write(build)
    return build


@pytest.fixture
def build(built, tmp_path):
    """A private copy of the built cells that a test may damage."""
    copy = tmp_path / "build"
    shutil.copytree(built, copy)
    return copy


def um(units):
    return units * tech.GRID


def damaged(build, cell, layer, box, drop=False):
    """Cut a box out of one layer of a built cell, or drop every shape that touches the box."""
    path = build / "gds" / f"{cell}.gds"
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    index = layout.layer(*layer)
    area = db.Region(db.DBox(*box).to_itype(layout.dbu))
    shapes = db.Region(top.shapes(index))
    shapes = shapes.not_interacting(area) if drop else shapes - area
    top.shapes(index).clear()
    top.shapes(index).insert(shapes)
    layout.write(str(path))
    return path


def renamed(source, target, old, new):
    """Copy a GDS with its cell old named new."""
    layout = db.Layout()
    layout.read(str(source))
    layout.cell(old).name = new
    layout.write(str(target))


def moved(build, cell, layers, dx):
    path = build / "gds" / f"{cell}.gds"
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    for layer in layers:
        index = layout.layer(*layer)
        top.shapes(index).transform(db.DTrans(dx, 0).to_itype(layout.dbu))
    layout.write(str(path))


def check(build, design="cells.toml"):
    intents = layoutcheck.intents(CASES / design)
    return [verdict for intent in intents for verdict in layoutcheck.check_cell(build, intent)]


def problems(build, cell, what, design="cells.toml"):
    found = [v for v in check(build, design) if v.cell == cell and v.what.startswith(what)]
    assert len(found) == 1
    return found[0].problems


def crossover_array(size, k=0, hand=1):
    """Box of the TopVia2 array at one end of crossover k, as the generator places it."""
    geo = Geometry(**size)
    side = geo.crossover_side(k)
    turn = k if hand > 0 else k + 1
    x0 = geo.gap if hand > 0 else -geo.gap - geo.w
    y0 = geo.a_in[turn] if side > 0 else -geo.a_out[turn]
    return (um(x0), um(y0), um(x0 + geo.w), um(y0 + geo.w))


# BUILT CELLS

def test_built_cells_pass(build):
    verdicts = check(build)
    assert [(v.cell, v.what.split()[0]) for v in verdicts] == [
        ("spiral_5t", "spiral"), ("spiral_5t", "ring"), ("spiral_min", "spiral"), ("spiral_min", "ring"),
        ("ring_ptap", "ring"), ("ring_ntap", "ring")]
    assert all(v.passed for v in verdicts), [v.problems for v in verdicts]
    assert "5 turns, 12 TopVia2 arrays of 9" in verdicts[0].summary
    assert "2 turns, 4 TopVia2 arrays of 1" in verdicts[2].summary


def test_main_passes_the_built_cells(build, capsys):
    assert layoutcheck.main([str(CASES / "cells.toml"), str(build)]) == 0
    assert "6 of 6 passed" in capsys.readouterr().out


# BROKEN WINDINGS

def test_removed_crossover_via_array(build, capsys):
    damaged(build, "spiral_5t", tech.TOPVIA2, crossover_array(NOMINAL), drop=True)
    found = problems(build, "spiral_5t", "spiral")
    assert any(p.startswith("the winding is open") for p in found)

    assert layoutcheck.main([str(CASES / "cells.toml"), str(build)]) == 1
    out = capsys.readouterr().out
    assert "FAIL spiral_5t: spiral: the winding is open" in out
    assert "5 of 6 passed" in out


def test_removed_crossover_via_array_in_the_smallest(build):
    damaged(build, "spiral_min", tech.TOPVIA2, crossover_array(SMALLEST), drop=True)
    assert any(p.startswith("the winding is open") for p in problems(build, "spiral_min", "spiral"))


def test_removed_topmetal1_crossover(build):
    geo = Geometry(**NOMINAL)
    side = geo.crossover_side(0)
    y = side * um(geo.a_in[0] + geo.w / 2 + geo.p / 2)
    damaged(build, "spiral_5t", tech.TOPMETAL1, (-0.1, y - 0.1, 0.1, y + 0.1), drop=True)
    found = problems(build, "spiral_5t", "spiral")
    assert sum("joins 0 TopMetal1 and 1 TopMetal2" in p for p in found) == 2
    assert any(p.startswith("the winding is open") for p in found)


def test_cut_port_lead(build):
    geo = Geometry(**NOMINAL)
    x = -um(geo.lead)
    y = -um(geo.marker_apothem) + 10.0
    damaged(build, "spiral_5t", tech.TOPMETAL1, (x - 4.0, y, x + 4.0, y + 1.0))
    found = problems(build, "spiral_5t", "spiral")
    assert any(p.startswith("the winding is open: from LA it ends at TopMetal1 piece") for p in found)


def test_one_via_fewer(build):
    x0, y0, _, _ = crossover_array(NOMINAL)
    inset = (6.0 - 4.82) / 2 + 0.45          # centre of the array's first via
    damaged(build, "spiral_5t", tech.TOPVIA2, (x0 + inset - 0.1, y0 + inset - 0.1, x0 + inset + 0.1, y0 + inset + 0.1),
            drop=True)
    found = problems(build, "spiral_5t", "spiral")
    assert found == [f"TopVia2 array ({x0 + inset - 0.45:g}, {y0 + inset - 0.45:g})-({x0 + 6.0 - inset + 0.45:g}, "
                     f"{y0 + 6.0 - inset + 0.45:g}) holds 8 vias, a full array in a 6 um trace holds 9"]


def test_removed_strap_array(build):
    # the strap still conducts through the pad's array, so only the array count shows it
    geo = Geometry(**NOMINAL)
    x = -um(geo.lead)
    y = -um(geo.a_in[0] - geo.s) + 3.0
    damaged(build, "spiral_5t", tech.TOPVIA2, (x - 2.9, y - 2.9, x + 2.9, y + 2.9), drop=True)
    found = problems(build, "spiral_5t", "spiral")
    assert len(found) == 1
    assert "are joined by 1 TopVia2 arrays, the spiral draws 2" in found[0]


def test_four_turns_where_the_design_says_five(build):
    spiral_cell("spiral_5t", **dict(NOMINAL, turns=4)).write(build)
    found = problems(build, "spiral_5t", "spiral")
    assert "the winding passes 4 TopMetal2 turns, the design file says 5" in found


def test_five_turns_where_the_design_says_four(build):
    found = problems(build, "spiral_5t", "spiral", design="four_turns.toml")
    assert "the winding passes 5 TopMetal2 turns, the design file says 4" in found


def test_shorted_leads(build):
    geo = Geometry(**NOMINAL)
    y = -um(geo.marker_apothem) + 5.0
    path = build / "gds" / "spiral_5t.gds"
    layout = db.Layout()
    layout.read(str(path))
    layout.cell("spiral_5t").shapes(layout.layer(*tech.TOPMETAL1)).insert(
        db.DBox(-um(geo.lead), y, um(geo.lead), y + 2.0))
    layout.write(str(path))
    assert any("shorted" in p for p in problems(build, "spiral_5t", "spiral"))


def test_marker_without_a_spiral_in_the_design(build):
    renamed(build / "gds" / "spiral_5t.gds", build / "gds" / "ring_ptap.gds", "spiral_5t", "ring_ptap")
    assert "describes no spiral" in problems(build, "ring_ptap", "spiral")[0]


# RINGS

def test_open_ring(build):
    damaged(build, "spiral_5t", tech.ACTIV, (150.0, 0.0, 500.0, 1.0))
    found = problems(build, "spiral_5t", "ring")
    assert len(found) == 1 and "1/0 around" in found[0] and "is open" in found[0]


def test_missing_ring(build):
    for layer in (tech.ACTIV, tech.PSD, tech.METAL1, tech.CONT):
        damaged(build, "spiral_5t", layer, (-500.0, -500.0, 500.0, 500.0), drop=True)
    found = problems(build, "spiral_5t", "ring")
    assert found == ["1/0 has no ring around (-154.9, -154.9, 154.9, 154.9)",
                     "14/0 has no ring around (-154.9, -154.9, 154.9, 154.9)",
                     "8/0 has no ring around (-154.9, -154.9, 154.9, 154.9)"]


def test_ring_around_the_wrong_box(build):
    moved(build, "spiral_5t", [tech.ACTIV, tech.PSD, tech.METAL1, tech.CONT, tech.METAL1_TEXT], 400.0)
    found = problems(build, "spiral_5t", "ring")
    assert len(found) == 3 and all("loops lie elsewhere" in p for p in found)


def test_ring_must_enclose_what_is_drawn(build):
    found = problems(build, "ring_ptap", "ring", design="encloses_missing.toml")
    assert found == ["the ring must enclose 'IND', which is neither a cell placed in ring_ptap nor a marker (IND) drawn there"]


def test_ring_encloses_a_placed_cell(tmp_path):
    coil = spiral_cell("coil", **SMALLEST)
    ring = guard_ring("frame", (-80.0, -80.0, 80.0, 80.0), kind="ptap", net="vss")
    top = db.Layout()
    top.dbu = tech.DBU
    for view in (coil, ring):
        view.write_gds(tmp_path / f"{view.name}.gds")
        top.read(str(tmp_path / f"{view.name}.gds"))
    block = top.create_cell("block")
    block.insert(db.CellInstArray(top.cell("coil").cell_index(), db.Trans()))
    block.insert(db.CellInstArray(top.cell("frame").cell_index(), db.Trans()))
    (tmp_path / "gds").mkdir()
    top.write(str(tmp_path / "gds" / "block.gds"))

    intents = layoutcheck.intents(CASES / "block.toml")
    verdicts = layoutcheck.check_cell(tmp_path, intents[0])
    assert [v.passed for v in verdicts] == [True, True, False]
    assert verdicts[2].problems[0].startswith("1/0 hole")
    assert "does not hold (-80.33, -80.33, 80.33, 80.33)" in verdicts[2].problems[0]


def test_ring_encloses_cells_named_by_pattern(tmp_path):
    top = db.Layout()
    top.dbu = tech.DBU
    ring = guard_ring("frame", (-80.0, -80.0, 80.0, 80.0), kind="ptap", net="vss")
    ring.write_gds(tmp_path / "frame.gds")
    top.read(str(tmp_path / "frame.gds"))
    block = top.create_cell("block")
    block.insert(db.CellInstArray(top.cell("frame").cell_index(), db.Trans()))
    for name, x in (("coil_a", -70000), ("coil_b", 60000)):
        part = top.create_cell(name)
        part.shapes(top.layer(*tech.METAL1)).insert(db.Box(0, 0, 10000, 10000))
        block.insert(db.CellInstArray(part.cell_index(), db.Trans(x, 0)))
    (tmp_path / "gds").mkdir()
    top.write(str(tmp_path / "gds" / "block.gds"))

    intents = layoutcheck.intents(CASES / "block_pattern.toml")
    verdicts = layoutcheck.check_cell(tmp_path, intents[0])
    frame, absent = verdicts[-2:]
    assert frame.passed, frame.problems
    assert not absent.passed
    assert "must enclose 'nokit_*'" in absent.problems[0]

    # moved past the ring's hole, the second coil is no longer held
    for instance in block.each_inst():
        if instance.cell.name == "coil_b":
            instance.transform(db.Trans(20000, 0))
    top.write(str(tmp_path / "gds" / "block.gds"))
    frame = layoutcheck.check_cell(tmp_path, intents[0])[-2]
    assert not frame.passed


@pytest.mark.parametrize("cell_name, rule", [("ring_ptap", "LU.d1"), ("ring_ntap", "LU.d")])
@pytest.mark.parametrize("removed, passes", [(34, True), (35, False)])
def test_contact_gap_at_the_latchup_rule(build, cell_name, rule, removed, passes):
    # contacts at a 0.34 um pitch: removing n of them leaves n * 0.34 + 0.18 um between the
    # neighbours, and LU.d1 (LU.d in NWell) lets Activ lie 6 um from a contact, so a gap of 12 um just passes
    path = build / "gds" / f"{cell_name}.gds"
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    contacts = cell.shapes(layout.layer(*tech.CONT))
    row = sorted((s for s in contacts.each() if s.bbox().bottom < 0), key=lambda s: s.bbox().left)
    start = len(row) // 4
    for shape in row[start:start + removed]:
        contacts.erase(shape)
    layout.write(str(path))
    gap = (row[start + removed].bbox().left - row[start - 1].bbox().right) * layout.dbu
    assert gap == pytest.approx(removed * 0.34 + 0.18)
    found = problems(build, cell_name, "ring")
    assert (found == []) == passes
    if not passes:
        assert found[0].endswith(f"lies farther than 6.0 um ({rule}) from a contact")


def test_ring_net_label(build):
    found = problems(build, "ring_ntap", "ring", design="wrong_net.toml")
    assert found == ["no vss label on the ring's Metal1"]


# INPUTS THAT CANNOT BE JUDGED

def test_missing_gds(build):
    (build / "gds" / "spiral_min.gds").unlink()
    assert problems(build, "spiral_min", "layout")[0].startswith("no GDS file at")


def test_garbled_gds(build):
    (build / "gds" / "spiral_min.gds").write_bytes(b"not a layout\n")
    assert problems(build, "spiral_min", "layout")[0].startswith("cannot read")


def test_truncated_gds(build):
    path = build / "gds" / "spiral_5t.gds"
    path.write_bytes(path.read_bytes()[:2000])
    assert problems(build, "spiral_5t", "layout")


def test_missing_cell(build):
    path = build / "gds" / "spiral_min.gds"
    renamed(path, path, "spiral_min", "other")
    assert "is not in" in problems(build, "spiral_min", "layout")[0]


@pytest.mark.parametrize("case, match", [
    ("missing.toml", "cannot be read"),
    ("garbled.toml", "not valid TOML"),
    ("spiral_bad_width.toml", "width must be a number"),
    ("nokit.toml", "nokit"),
    ("no_cells.toml", "no cells"),
    ("ring_bogus_key.toml", "unknown key"),
    ("ring_bad_kind.toml", "unknown kind"),
    ("spiral_no_turns.toml", "whole turns"),
])
def test_bad_design_files(build, capsys, case, match):
    with pytest.raises(layoutcheck.LayoutCheckError, match=match):
        layoutcheck.intents(CASES / case)
    assert layoutcheck.main([str(CASES / case), str(build)]) == 1
    assert match in capsys.readouterr().err


def test_nothing_to_judge_fails(build, capsys):
    assert layoutcheck.main([str(CASES / "nothing.toml"), str(build)]) == 1
    assert "no spiral, mirror or ring" in capsys.readouterr().err


# MIRROR RATIO

MIRRORS = Path(__file__).parent / "cases" / "mirror" / "cells.toml"


@pytest.fixture
def mirror_build(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "CACHE", tmp_path / "kit")
    for view in views(MIRRORS):
        view.write(tmp_path)
    return tmp_path


def test_mirror_ratio_and_ring_pass(mirror_build, capsys):
    assert layoutcheck.main([str(MIRRORS), str(mirror_build)]) == 0
    out = capsys.readouterr().out
    assert "pass mirror_ptat: mirror ratio: ratio 16:16:16 um of gate width in 4/4/4 gates" in out
    assert "2 of 2 passed" in out


def test_mirror_with_a_drain_on_the_other_side_fails(mirror_build, capsys):
    path = mirror_build / "spice" / "mirror_ptat.spice"
    device = "in vdd vdd sg13_lv_pmos w=8u l=2u ng=2"
    moved = f"Xout2 out2 {device} m=1\nXout2_moved out1 {device} m=1"
    path.write_text(path.read_text().replace(f"Xout2 out2 {device} m=2", moved))
    assert layoutcheck.main([str(MIRRORS), str(mirror_build)]) == 1
    out = capsys.readouterr().out
    assert "FAIL mirror_ptat: mirror ratio: out1 is drawn at 1 times the input" in out
    assert "1 of 2 passed" in out


def test_mirror_without_a_netlist_fails(mirror_build, capsys):
    (mirror_build / "spice" / "mirror_ptat.spice").unlink()
    assert layoutcheck.main([str(MIRRORS), str(mirror_build)]) == 1
    assert "FAIL mirror_ptat: mirror ratio: no schematic netlist" in capsys.readouterr().out
