import pytest

from caplib import kit

GOOD = [
    ("npn13G2", {"Nx": 2, "le": "0.9u"}),
    ("nmos", {"w": "4u", "l": "0.5u", "ng": 2}),
    ("pmos", {"w": "4u", "l": "0.5u", "ng": 2}),
    ("cmim", {"w": "10u", "l": "10u"}),
    ("rppd", {"w": "0.5u", "l": "10u", "b": 0}),
]


@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    return tmp_path_factory.mktemp("kit")


# DRAWN AND CACHED
def test_devices_drawn_and_cached(cache):
    cells = kit.cells(GOOD, cache=cache)
    assert [cell.name for cell in cells] == [kit.key(device, {k: str(v) for k, v in params.items()})
                                              for device, params in GOOD]
    assert all(cell.polygons for cell in cells)
    assert len(list(cache.glob("*.gds"))) == len(GOOD)

    # A second request is served from the cache, so no klayout is needed.
    again = kit.cells(GOOD[:1], cache=cache, klayout="klayout-absent")
    assert again[0].name == cells[0].name


def test_relative_cache(tmp_path, monkeypatch):
    # KLayout runs in a scratch folder, so a relative cache must still reach it.
    monkeypatch.chdir(tmp_path)
    found = kit.cell("nmos", cache="relative/kit", w="2u", l="0.5u")
    assert (tmp_path / "relative" / "kit" / f"{found.name}.gds").is_file()


def test_key_follows_parameters():
    assert kit.key("nmos", {"w": "1u", "l": "0.13u"}) == kit.key("nmos", {"l": "0.13u", "w": "1u"})
    assert kit.key("nmos", {"w": "1u"}) != kit.key("nmos", {"w": "1.01u"})
    assert kit.key("nmos", {"w": "1u"}) != kit.key("pmos", {"w": "1u"})


# CLEAR ERRORS
def test_unknown_pcell(cache):
    with pytest.raises(kit.KitError, match="no PCell 'nokit_fet'"):
        kit.cell("nokit_fet", cache=cache, w="1u")


def test_unknown_parameter(cache):
    with pytest.raises(kit.KitError, match="no parameter width"):
        kit.cell("nmos", cache=cache, width="1u")


def test_rejected_value(cache):
    with pytest.raises(kit.KitError, match="complained.*Length < 0.5"):
        kit.cell("rppd", cache=cache, w="0.5u", l="-3u")


def test_whole_number_parameter(cache):
    with pytest.raises(kit.KitError, match="Nx must be a whole number"):
        kit.cell("npn13G2", cache=cache, Nx="two")


def test_empty_result(cache):
    with pytest.raises(kit.KitError, match="drew nothing"):
        kit.cell("cmim", cache=cache, w="0.2u", l="0.2u")
    assert not list(cache.glob("cmim_*0.2*"))


def test_missing_klayout(tmp_path):
    with pytest.raises(kit.KitError, match="klayout-absent is not on PATH"):
        kit.cell("nmos", cache=tmp_path, klayout="klayout-absent", w="2u")


def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="klayout folder"):
        kit.cell("nmos", cache=tmp_path, w="2u")


def test_klayout_stopped_early():
    output = "@@begin a\n@@end a\n@@begin b\nSegmentation fault\n"
    with pytest.raises(kit.KitError, match="stopped before drawing b: .*Segmentation fault"):
        kit._parse(output, ["a", "b"])


def test_garbled_value():
    with pytest.raises(ValueError, match="w = 'abc' is not a number"):
        kit.refuse_broken("nmos", {"w": "abc"})


# BROKEN SIZES
@pytest.mark.parametrize("w,ng", [("0.295u", 1), ("0.59u", 2), ("0.885u", 3)])
def test_mos_finger_off_step_refused(w, ng):
    with pytest.raises(ValueError, match="Cnt.a"):
        kit.refuse_broken("nmos", {"w": w, "ng": str(ng)})


@pytest.mark.parametrize("w,ng", [("0.29u", 1), ("0.3u", 1), ("0.305u", 1), ("0.61u", 2)])
def test_mos_finger_accepted(w, ng):
    kit.refuse_broken("pmos", {"w": w, "ng": str(ng)})


def test_rppd_even_bends_refused():
    with pytest.raises(ValueError, match="Rppd.c"):
        kit.refuse_broken("rppd", {"b": "2", "ps": "0.4u"})
    kit.refuse_broken("rppd", {"b": "2", "ps": "0.395u"})
    kit.refuse_broken("rppd", {"b": "1", "ps": "0.4u"})
    kit.refuse_broken("rppd", {"b": "0", "ps": "0.4u"})


def test_rppd_overlapping_segments_refused():
    with pytest.raises(ValueError, match="overlap"):
        kit.refuse_broken("rppd", {"w": "0.5u", "NumberOfSegments": "2", "SegmentSpacing": "1.105u"})
    kit.refuse_broken("rppd", {"w": "0.5u", "NumberOfSegments": "2", "SegmentSpacing": "1.11u"})
    kit.refuse_broken("rppd", {"w": "0.5u", "NumberOfSegments": "1", "SegmentSpacing": "0.5u"})
