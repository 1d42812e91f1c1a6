import math

import pytest

from caplib import leakage, ngspice, spiral_model
from caplib.blocks import colpitts as block
from caplib.build import views

from tests.test_colpitts_core import DESIGN


def parts(value):
    return {part: value for part in leakage.PARTS}


# CHECK
@pytest.mark.parametrize("block_ua,total_ua", [(1.0, 1.099), (1.0, 0.901), (0.2, 0.2)])
def test_parts_within_ten_percent_pass(block_ua, total_ua):
    total, departure = leakage.compare(block_ua, parts(total_ua / len(leakage.PARTS)))
    assert total == pytest.approx(total_ua)
    assert departure == pytest.approx(abs(total_ua - block_ua) / block_ua)


@pytest.mark.parametrize("block_ua,total_ua", [(1.0, 1.101), (1.0, 0.899), (0.5, 1.0), (1.0, 0.5)])
def test_parts_just_past_ten_percent_fail(block_ua, total_ua):
    with pytest.raises(leakage.LeakageError, match="apart"):
        leakage.compare(block_ua, parts(total_ua / len(leakage.PARTS)))


def test_the_sum_is_taken_over_unequal_parts():
    values = {part: 0.1 * (index + 1) for index, part in enumerate(leakage.PARTS)}
    total, _ = leakage.compare(sum(values.values()), values)
    assert total == pytest.approx(1.5)


@pytest.mark.parametrize("bad", [None, math.nan, math.inf, "0.1", True])
def test_a_garbled_figure_fails(bad):
    values = parts(0.1)
    values["colpitts_bias"] = bad
    with pytest.raises(leakage.LeakageError, match="no number"):
        leakage.compare(0.5, values)
    with pytest.raises(leakage.LeakageError, match="no number"):
        leakage.compare(bad, parts(0.1))


def test_a_missing_part_fails():
    values = parts(0.1)
    del values["colpitts_amp"]
    with pytest.raises(leakage.LeakageError, match="colpitts_amp"):
        leakage.compare(0.4, values)


def test_no_current_into_the_block_fails():
    with pytest.raises(leakage.LeakageError, match="no current"):
        leakage.compare(0.0, parts(0.0))


# DECKS
def test_a_part_is_driven_at_its_disabled_levels():
    deck = leakage.part_deck("colpitts_amp")
    assert "Vvdd vdd 0 {vdd}" in deck and "Ven en 0 0" in deck and "Venb enb 0 {vdd}" in deck
    assert "Vpptat pptat 0 {vdd}" in deck and "Vnptat nptat 0 0" in deck
    assert "Rtail tail 0 1e12" in deck
    assert "X1 vdd vss en enb det ref tail pptat pctat nptat nctat colpitts_amp" in deck
    assert "-(i(vvdd)) * 1e6" in deck
    assert "-(i(vvcc)) * 1e6" in leakage.part_deck("colpitts_core")


def test_every_part_has_the_ports_of_its_subcircuit(build):
    text = block.block_netlist(DESIGN, build)
    for part, (_, ports, _) in leakage.PARTS.items():
        assert block.subckt_ports(text, part) == ports


@pytest.fixture(scope="module")
def build(tmp_path_factory, kit_cache):
    folder = tmp_path_factory.mktemp("leak")
    for view in views(DESIGN):
        view.write(folder)
    (folder / "spice" / "colpitts.spice").write_text(block.block_netlist(DESIGN, folder))
    (folder / "models").mkdir()
    spiral_model.write_subckt(folder / "models" / "inductor3.spice")
    return folder


def test_the_enable_alone_leaks_little_at_fast_125(build, tmp_path):
    corner = ngspice.corner_named(leakage.LIMITS, "fast_cold")
    includes = [build / "models" / "inductor3.spice", build / "spice" / "colpitts.spice"]
    value = leakage.run(leakage.Job(corner, "colpitts_enable"), includes, tmp_path)
    assert 0 < value < 0.05


def test_a_missing_build_fails(tmp_path):
    with pytest.raises(leakage.LeakageError, match="build the design first"):
        leakage.leakage(tmp_path, tmp_path / "work")
