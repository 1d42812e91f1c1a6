import json
import math
import re
import statistics
from collections import Counter
from pathlib import Path
from types import SimpleNamespace

import gdstk
import klayout.db as db
import pytest

from caplib import build, tech
from caplib.blocks import block_layout
from caplib.blocks import colpitts
from caplib.blocks import tiles
from caplib.primitives.res_string import res_string
from caplib.view import Pin, View

DESIGN = Path(__file__).parents[1] / "designs" / "colpitts.toml"
PARTS = ("colpitts_enable", "colpitts_bias", "colpitts_detector", "colpitts_amp")
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "npn13G2": "npn", "cap_cmim": "cap"}
KEEPOUT = 30.0
KEEPOUT_BELOW = 1.0     # the keep-out's edge under the core's outp pin
TAP_GAP = 2.0
RISER = 0.36


@pytest.fixture(scope="module")
def built(tmp_path_factory, kit_cache):
    folder = tmp_path_factory.mktemp("block")
    views = build.views(DESIGN)
    for view in views:
        view.write(folder)
    return folder, {view.name: view for view in views}


@pytest.fixture(scope="module")
def parts(built):
    return {name: view for name, view in built[1].items() if name != colpitts.BLOCK}


@pytest.fixture(scope="module")
def schematic(built):
    return (built[0] / "spice" / "colpitts.spice").read_text()


@pytest.fixture(scope="module")
def strings(parts):
    _, cells = build.read_design(DESIGN)
    return {cell["name"]: parts[cell["name"]] for cell in cells if cell["kind"] == "res_string"}


@pytest.fixture(scope="module")
def record(built):
    return json.loads((built[0] / "pins" / "colpitts.json").read_text())


@pytest.fixture(scope="module")
def gds(built):
    found = db.Layout()
    found.read(str(built[0] / "gds" / "colpitts.gds"))
    return found


@pytest.fixture(scope="module")
def placements(built):
    """Bounding box of every cell placed in the block's top cell, by cell name."""
    library = gdstk.read_gds(str(built[0] / "gds" / "colpitts.gds"))
    top = {cell.name: cell for cell in library.top_level()}[colpitts.BLOCK]
    found = {}
    for reference in top.references:
        (x0, y0), (x1, y1) = reference.bounding_box()
        found[reference.cell.name] = (x0, y0, x1, y1)
    return found


@pytest.fixture(scope="module")
def leads(parts):
    """The core's outp, outn and vbias leads, each the lead over that pin."""
    core = parts[colpitts.CORE]
    pins = {pin.name: pin.box for pin in core.pins}
    found = {}
    for net in ("outp", "outn", "vbias"):
        x0, _, x1, _ = pins[net]
        found[net] = [lead for lead in core.params["leads"].values() if lead[0] <= x0 and x1 <= lead[2]][0]
    return found


def um(value):
    return round(value * 1000)


def box(x0, y0, x1, y1):
    return db.Region(db.Box(um(x0), um(y0), um(x1), um(y1)))


def flat(gds, layer):
    top = gds.cell(colpitts.BLOCK)
    return db.Region(top.begin_shapes_rec(gds.layer(*layer))).merged()


def gap(a, b):
    dx = max(b[0] - a[2], a[0] - b[2], 0.0)
    dy = max(b[1] - a[3], a[1] - b[3], 0.0)
    return math.hypot(dx, dy)


def rings(record):
    return {ring["name"]: ring for ring in record["rings"]}


# TILES
MOS_NETS = {"d": "drain", "g": "gate", "s": "source", "b": "bulk"}
NPN_NETS = {"c": "collector", "b": "base", "e": "emitter", "s": "vss"}
CAP_NETS = {"top": "plate", "bottom": "vss"}
ZERO = dict(width=1.0, length=3.715, segments=2, connection="series", dummies=1)

# nets of each tile's risers from its left edge
TILE_CASES = {
    "nmos": ["bulk", "source", "gate", "drain"],
    "pmos": ["bulk", "source", "gate", "drain"],
    "pmos_ng4_m2": ["bulk", "source", "gate", "drain"],
    "npn_nx1": ["vss", "base", "emitter", "collector"],
    "npn_nx8": ["vss", "base", "emitter", "collector"],
    "cap_5": ["plate", "vss"],
    "string": ["vss", "integ", "a_zero"],
}


@pytest.fixture(scope="module")
def tile_set(kit_cache):
    zero = res_string("amp_zero", **ZERO)
    device = block_layout.Device("XA.XRZ", "amp_zero", {"a": "integ", "b": "a_zero", "vss": "vss"})
    return {
        "nmos": tiles.mos_tile("tile_nmos", "nmos", 6.0, 8.0, 1, 1, MOS_NETS),
        "pmos": tiles.mos_tile("tile_pmos", "pmos", 4.5, 1.0, 1, 1, MOS_NETS),
        "pmos_ng4_m2": tiles.mos_tile("tile_pmos_wide", "pmos", 48.0, 3.0, 4, 2, MOS_NETS),
        "npn_nx1": tiles.npn_tile("tile_npn_1", 1, NPN_NETS),
        "npn_nx8": tiles.npn_tile("tile_npn_8", 8, NPN_NETS),
        "cap_5": tiles.cap_tile("tile_cap", 25.0, 5, CAP_NETS),
        "string": block_layout.tile_of(device, {"amp_zero": zero})[0],
    }


def flattened(tile):
    cell = tile.cell.copy(f"{tile.name}_flat", deep_copy=True)
    return cell.flatten()


@pytest.mark.parametrize("case", TILE_CASES)
def test_tile_draws_inside_its_box(tile_set, case):
    tile = tile_set[case]
    (x0, y0), (x1, y1) = tile.cell.bounding_box()
    assert x0 >= -1e-6 and y0 >= -1e-6
    assert x1 <= tile.width + 1e-6 and y1 <= tile.height + 1e-6


@pytest.mark.parametrize("case", TILE_CASES)
def test_tile_has_a_riser_per_terminal(tile_set, case):
    tile = tile_set[case]
    ordered = sorted(tile.risers, key=lambda riser: riser.x0)
    assert [riser.net for riser in ordered] == TILE_CASES[case]


@pytest.mark.parametrize("case", TILE_CASES)
def test_risers_are_metal2_up_to_the_top_edge(tile_set, case):
    tile = tile_set[case]
    metal2 = [polygon.bounding_box() for polygon in tile.cell.polygons
              if (polygon.layer, polygon.datatype) == tech.METAL2]
    for riser in tile.risers:
        assert riser.x1 - riser.x0 == pytest.approx(RISER)
        assert any(x0 == pytest.approx(riser.x0) and x1 == pytest.approx(riser.x1)
                   and y1 == pytest.approx(tile.height) for (x0, _), (x1, y1) in metal2), riser.net


@pytest.mark.parametrize("case", TILE_CASES)
def test_risers_keep_the_wide_metal_space(tile_set, case):
    ordered = sorted(tile_set[case].risers, key=lambda riser: riser.x0)
    spaces = [right.x0 - left.x1 for left, right in zip(ordered, ordered[1:])]
    assert min(spaces) >= tech.RULES["Mn.e"] - 1e-9


@pytest.mark.parametrize("case", TILE_CASES)
def test_only_pmos_tiles_hold_nwell(tile_set, case):
    cell = flattened(tile_set[case])
    nwell = cell.get_polygons(layer=tech.NWELL[0], datatype=tech.NWELL[1])
    if case.startswith("pmos"):
        # the device and its ntap strip both sit in the well
        activ = cell.get_polygons(layer=tech.ACTIV[0], datatype=tech.ACTIV[1])
        assert activ and nwell
        assert not gdstk.boolean(activ, nwell, "not")
    else:
        assert not nwell


def test_npn_with_m_is_a_tile_a_unit(kit_cache):
    device = block_layout.Device("XA.XQP", "npn", dict(NPN_NETS), {"Nx": "1", "m": "3"})
    found = block_layout.tile_of(device, {})
    assert [tile.name for tile in found] == [f"colpitts_tile_XA_XQP_{k}" for k in range(3)]
    assert all(tile.devices == ["XA.XQP"] for tile in found)


# FINGERS
# Every unit is drawn with the schematic's own fingers: the kit's cards leak more in narrower ones.
@pytest.mark.parametrize("w, ng, m, fingers", [
    (80.0, 1, 1, 1),
    (48.0, 4, 1, 4),
    (48.0, 4, 2, 8),
    (4.5, 1, 20, 20),
])
def test_finger_count(w, ng, m, fingers):
    assert tiles.mos_fingers(w, ng, m) == fingers


def test_width_off_the_grid_is_refused():
    with pytest.raises(tiles.TileError, match="off the"):
        tiles.mos_fingers(4.001, 1, 1)


def test_finger_just_off_the_grid_is_refused():
    assert tiles.mos_fingers(12.01, 2, 1) == 2
    with pytest.raises(tiles.TileError, match="off the"):
        tiles.mos_fingers(12.005, 2, 1)


def test_unknown_device_kind_is_refused():
    with pytest.raises(tiles.TileError, match="is no MOS"):
        tiles.mos_tile("refused", "rfnmos", 4.0, 1.0, 1, 1, MOS_NETS)


def test_view_pin_off_metal1_is_refused():
    cell = gdstk.Cell("off_metal1")
    cell.add(gdstk.rectangle((0, 0), (4, 4), layer=tech.METAL2[0], datatype=tech.METAL2[1]))
    view = View("off_metal1", cell, ".subckt off_metal1 a\n.ends off_metal1\n", ["a"],
                pins=[Pin("a", tech.METAL2, (1.0, 1.0, 2.0, 2.0))])
    with pytest.raises(tiles.TileError, match="not on Metal1"):
        tiles.view_tile("refused", view)


# SCHEMATIC
def subckt_lines(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
    assert match, name
    return [line.split() for line in match.group(0).splitlines()[1:-1] if line.startswith("X")]


def model_of(words):
    return [word for word in words if "=" not in word][-1]


def garbled(text, old, new):
    assert old in text
    return text.replace(old, new)


def test_parts_give_every_schematic_device(schematic, strings):
    expected = Counter()
    for part in PARTS:
        for words in subckt_lines(schematic, part):
            model = model_of(words)
            assert model in MODELS or model in strings, words
            expected[MODELS.get(model, model)] += 1
    found = block_layout.devices(schematic, strings)
    assert len(found) == sum(expected.values())
    assert Counter(device.kind for device in found) == expected


def test_device_nets_follow_the_instance(schematic, strings):
    found = {device.name: device for device in block_layout.devices(schematic, strings)}
    mirror = found["XB.XMP1"]
    assert mirror.kind == "pmos"
    assert mirror.nets == {"d": "pptat", "g": "pptat", "s": "vdd", "b": "vdd"}
    assert mirror.params["m"] == "4"
    follower = found["XD.XQP1"]
    assert follower.kind == "npn"
    assert follower.nets == {"c": "vdd", "b": "outp", "e": "det", "s": "vss"}


def test_inner_nets_take_the_parts_prefix(schematic, strings):
    found = {device.name: device for device in block_layout.devices(schematic, strings)}
    assert found["XB.XQL1"].nets["e"] == "b_emitter"
    assert found["XE.XQ"].nets["b"] == "e_base"
    assert found["XA.XN1"].nets["s"] == "a_foot"
    assert found["XD.XRR"].nets["a"] == "d_replica"

    block_nets = {net for words in subckt_lines(schematic, colpitts.BLOCK) for net in words[1:-1]}
    for device in found.values():
        for net in device.nets.values():
            assert net in block_nets or net[:2] in ("e_", "b_", "d_", "a_"), (device.name, net)


@pytest.mark.parametrize("old, new, says", [
    (".subckt colpitts vdd", ".subckt colpitts_top vdd", "holds no colpitts"),
    ("XE vdd vss en enb colpitts_enable", "XE vdd vss en enb colpitts_enabled", "which the layout does not know"),
    ("XE vdd vss en enb colpitts_enable", "XF vdd vss en enb colpitts_enable", "XF of colpitts_enable"),
    ("XNF vdd sense integ vss sg13_lv_nmos", "XNF vdd sense integ vss sg13_hv_nmos",
     "XA.XNF: no tile for sg13_hv_nmos"),
])
def test_garbled_schematic_is_refused(schematic, strings, old, new, says):
    with pytest.raises(block_layout.BlockLayoutError, match=re.escape(says)):
        block_layout.devices(garbled(schematic, old, new), strings)


def device_named(text, strings, name):
    return {device.name: device for device in block_layout.devices(text, strings)}[name]


def test_bad_size_is_refused(schematic, strings):
    text = garbled(schematic, "sg13_lv_nmos w=4.0u l=0.5u", "sg13_lv_nmos w=4x l=0.5u")
    with pytest.raises(block_layout.BlockLayoutError, match="cannot read the size '4x'"):
        block_layout.tile_of(device_named(text, strings, "XA.XNF"), strings)


@pytest.mark.parametrize("new", ["w=1.2.3u l=0.5u", "w=4.0u"])
def test_garbled_or_missing_size_is_refused(schematic, strings, new):
    text = garbled(schematic, "sg13_lv_nmos w=4.0u l=0.5u", f"sg13_lv_nmos {new}")
    with pytest.raises(block_layout.BlockLayoutError):
        block_layout.tile_of(device_named(text, strings, "XA.XNF"), strings)


def test_oblong_cap_is_refused():
    device = block_layout.Device("XA.XCS", "cap", dict(CAP_NETS), {"w": "20u", "l": "10u"})
    with pytest.raises(block_layout.BlockLayoutError, match="only square"):
        block_layout.tile_of(device, {})


# MATCHING
FOLLOWER = re.compile(r"_XD_XQ([PNR])\d+_\d+$")
PTAT = re.compile(r"_XB_XQ([SL])\d+_\d+$")


def groups(record, pattern):
    found = {}
    for row in record["params"]["rows"]:
        for name in row:
            match = pattern.search(name)
            if match:
                found.setdefault(match.group(1), []).append(name)
    return found


def centroid(placements, names, axis):
    return statistics.mean((placements[name][axis] + placements[name][axis + 2]) / 2 for name in names)


def test_follower_rows_follow_the_patterns(record):
    rows = ["".join(FOLLOWER.search(name).group(1) for name in row)
            for row in record["params"]["rows"] if any(FOLLOWER.search(name) for name in row)]
    assert rows == ["RRRRRRRR", "PNNPPNNP", "RRRRRRRR"]


@pytest.mark.parametrize("axis", [0, 1], ids=["x", "y"])
def test_detectors_and_replicas_share_a_centroid(record, placements, axis):
    found = groups(record, FOLLOWER)
    assert [len(found[letter]) for letter in "PNR"] == [4, 4, 16]
    centres = {letter: centroid(placements, names, axis) for letter, names in found.items()}
    assert abs(centres["P"] - centres["N"]) <= 0.5, centres
    assert abs(centres["R"] - centres["P"]) <= 0.5, centres
    assert abs(centres["R"] - centres["N"]) <= 0.5, centres


def test_ptat_small_and_large_share_a_centroid_in_x(record, placements):
    found = groups(record, PTAT)
    assert [len(found[letter]) for letter in "SL"] == [4, 4]
    assert centroid(placements, found["S"], 0) == pytest.approx(centroid(placements, found["L"], 0), abs=0.5)


def test_pattern_takes_tiles_in_turn():
    assert block_layout._ordered("SLLS", {"S": ["s1", "s2"], "L": ["l1", "l2"]}) == ["s1", "l1", "l2", "s2"]


def test_pattern_asking_for_more_than_exist_is_refused():
    with pytest.raises(block_layout.BlockLayoutError, match="asks for more L"):
        block_layout._ordered("SLLS", {"S": ["s1", "s2"], "L": ["l1"]})


def test_pattern_leaving_tiles_over_is_refused():
    with pytest.raises(block_layout.BlockLayoutError, match="leaves tiles unplaced"):
        block_layout._ordered("SLLS", {"S": ["s1", "s2", "s3"], "L": ["l1", "l2"]})


# FLOOR PLAN
def matched_stand_ins():
    found = {}
    for prefix, count in (("XD.XQP", 4), ("XD.XQN", 4), ("XD.XQR", 16), ("XB.XQS", 4), ("XB.XQL", 4)):
        for k in range(1, count + 1):
            found[f"{prefix}{k}"] = [SimpleNamespace(name=f"{prefix}{k}", kind="npn", width=7.3, height=9.39)]
    for name in block_layout.PTAT_ROW + [name for cluster in block_layout.CLUSTERS for name in cluster]:
        found[name] = [SimpleNamespace(name=name, kind="nmos", width=5.0, height=6.0)]
    return found


def test_floor_plan_puts_the_detectors_between_the_replicas():
    followers, _ = block_layout.floor_plan(matched_stand_ins())
    assert "".join(tile.name[len("XD.XQ")] for tile in followers[1]) == "PNNPPNNP"
    assert all(tile.name.startswith("XD.XQR") for tile in followers[0] + followers[2])


def test_floor_plan_refuses_a_device_it_does_not_place():
    found = matched_stand_ins()
    found["XB.XL1"] = [SimpleNamespace(name="XB.XL1", kind="inductor", width=10.0, height=10.0)]
    with pytest.raises(block_layout.BlockLayoutError, match="leaves XB.XL1 unplaced"):
        block_layout.floor_plan(found)


def test_floor_plan_refuses_a_device_it_lacks():
    found = matched_stand_ins()
    del found["XE.XR"]
    with pytest.raises(block_layout.BlockLayoutError, match="places XE.XR, which the schematic does not hold"):
        block_layout.floor_plan(found)


def spiral_box(gds):
    top = gds.cell(colpitts.BLOCK)
    cores = [instance for instance in top.each_inst() if instance.cell.name == colpitts.CORE]
    assert len(cores) == 1
    assert cores[0].dcplx_trans == db.DCplxTrans()
    spiral = colpitts.roles(DESIGN)["spiral"]
    found = [instance.dbbox() for instance in cores[0].cell.each_inst() if instance.cell.name == spiral]
    assert len(found) == 1
    return (found[0].left, found[0].bottom, found[0].right, found[0].top)


def test_bias_ring_clears_the_spiral_by_the_keepout(record, gds):
    assert record["params"]["keepout"] == KEEPOUT
    assert gap(rings(record)["colpitts_ring_bias"]["outer"], spiral_box(gds)) >= KEEPOUT


def test_followers_and_taps_stay_below_the_keepout_edge(record, gds, leads):
    pins = {pin["name"]: pin["box"] for pin in record["pins"]}
    edge = pins["outp"][1] - KEEPOUT_BELOW
    top = gds.cell(colpitts.BLOCK)
    followers = [instance.dbbox() for instance in top.each_inst()
                 if instance.cell.name.startswith("colpitts_follower_")]
    assert len(followers) == 24
    assert max(found.top for found in followers) <= edge
    assert rings(record)["colpitts_ring_followers"]["outer"][3] <= edge

    metal5, topvia1 = flat(gds, tech.METAL5), flat(gds, tech.TOPVIA1)
    for net in ("outp", "outn"):
        tap = metal5.interacting(topvia1 & box(*leads[net]))
        assert not tap.is_empty()
        assert tap.bbox().top * gds.dbu <= edge + 1e-6


def test_block_enters_the_keepout_only_on_the_leads(record, gds, leads):
    x0, y0, x1, y1 = spiral_box(gds)
    zone = db.DBox(x0 - KEEPOUT, y0 - KEEPOUT, x1 + KEEPOUT, y1 + KEEPOUT)
    spans = [(lead[0], lead[2]) for lead in leads.values()]
    top = gds.cell(colpitts.BLOCK)
    for index in gds.layer_indexes():
        for shape in top.shapes(index).each():
            found = shape.dbbox()
            if found.overlaps(zone):
                assert any(left - 1e-6 <= found.left and found.right <= right + 1e-6 for left, right in spans), \
                    (gds.get_info(index), found)


def test_follower_ring_lies_between_the_tank_and_the_bias_region(record):
    found = rings(record)
    tank, followers, bias = (found[name]["outer"] for name in ("tank", "colpitts_ring_followers", "colpitts_ring_bias"))
    assert tank[2] < followers[0] and followers[2] < bias[0]
    assert tank[1] < followers[1] and followers[3] <= tank[3]


def test_tiles_sit_in_their_own_ring(record, placements):
    found = rings(record)
    for prefix, ring, count in (("colpitts_follower_", "colpitts_ring_followers", 24),
                                ("colpitts_tile_", "colpitts_ring_bias", None)):
        x0, y0, x1, y1 = found[ring]["inner"]
        inside = [name for name in placements if name.startswith(prefix)]
        assert inside and (count is None or len(inside) == count)
        for name in inside:
            left, bottom, right, top = placements[name]
            assert x0 <= left and right <= x1 and y0 <= bottom and top <= y1, name


def test_recorded_region_is_the_bias_ring(record):
    assert record["params"]["region"] == rings(record)["colpitts_ring_bias"]["outer"]


def test_keepout_past_the_regions_clearance_is_kept_or_refused(parts):
    try:
        view = block_layout.colpitts_block(colpitts.BLOCK, parts, DESIGN, keepout=36.7)
    except block_layout.BlockLayoutError:
        return
    spiral = parts[colpitts.CORE].params["placements"]["spiral"]["box"]
    assert gap(view.params["ring"]["outer"], spiral) >= 36.7


# TAPS
def taps(gds, leads):
    metal5, topvia1 = flat(gds, tech.METAL5), flat(gds, tech.TOPVIA1)
    return {net: metal5.interacting(topvia1 & box(*leads[net])) for net in ("outp", "outn")}


def test_taps_keep_their_gap_along_the_detectors_channel(record, gds, leads):
    found = taps(gds, leads)
    channel = box(*rings(record)["colpitts_ring_followers"]["outer"])
    outp, outn = found["outp"] & channel, found["outn"] & channel
    assert not outp.is_empty() and not outn.is_empty()
    assert outp.separation_check(outn, um(TAP_GAP)).is_empty()


def test_taps_do_not_touch_each_others_lead(gds, leads):
    found = taps(gds, leads)
    topvia1 = flat(gds, tech.TOPVIA1)
    assert (found["outp"] & found["outn"]).is_empty()
    assert found["outp"].interacting(topvia1 & box(*leads["outn"])).is_empty()
    assert found["outn"].interacting(topvia1 & box(*leads["outp"])).is_empty()


# REFUSALS
def test_block_under_another_name_is_refused(parts):
    with pytest.raises(block_layout.BlockLayoutError, match="not 'oscillator'"):
        block_layout.colpitts_block("oscillator", parts, DESIGN)


def test_block_without_its_core_is_refused(parts):
    without = {name: view for name, view in parts.items() if name != colpitts.CORE}
    with pytest.raises(block_layout.BlockLayoutError, match="needs the cell colpitts_core"):
        block_layout.colpitts_block(colpitts.BLOCK, without, DESIGN)


def test_block_for_another_kit_is_refused(parts):
    with pytest.raises(ValueError, match="nokit"):
        block_layout.colpitts_block(colpitts.BLOCK, parts, DESIGN, kit="nokit")
