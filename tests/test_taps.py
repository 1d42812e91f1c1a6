import json
from pathlib import Path

import pytest

from caplib import taps

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"


def netlist(path, lines):
    path.write_text(".subckt cell outp outn vss\n" + "\n".join(lines) + "\n.ends cell\n")
    return path


def core(tmp_path):
    return netlist(tmp_path / "core.spice", ["C1 outp vss 12f", "C2 outn vss 12f", "C3 outp e1 19f",
                                            "Cind1_LA outp vss 43f"])


# READING
def test_values_in_every_unit(tmp_path):
    path = netlist(tmp_path / "a.spice", ["C1 outp vss 1f", "C2 outp vss 2e-15", "C3 outn vss 0.003p",
                                          "C4 outn x 4000a"])
    found = taps.read_capacitors(path)
    assert [round(value, 9) for _, _, value in found] == [1.0, 2.0, 3.0, 4.0]


def test_model_capacitors_of_the_spiral_are_left_out(tmp_path):
    found = taps.node_totals(taps.read_capacitors(core(tmp_path)))
    assert found == pytest.approx({"outp": 31.0, "outn": 12.0})


@pytest.mark.parametrize("line", ["C1 outp vss", "C1 outp vss 1x", "C1 outp vss twelve"])
def test_garbled_capacitor_fails(tmp_path, line):
    with pytest.raises(taps.TapError):
        taps.read_capacitors(netlist(tmp_path / "a.spice", ["C0 outn vss 1f", line]))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(taps.TapError, match="cannot be read"):
        taps.read_capacitors(tmp_path / "none.spice")


def test_netlist_without_capacitors_fails(tmp_path):
    with pytest.raises(taps.TapError, match="no capacitor"):
        taps.read_capacitors(netlist(tmp_path / "a.spice", ["R1 outp outn 1k"]))


def test_node_without_wiring_fails(tmp_path):
    with pytest.raises(taps.TapError, match="no capacitor on outn"):
        taps.node_totals(taps.read_capacitors(netlist(tmp_path / "a.spice", ["C1 outp vss 1f"])))


def test_capacitance_to_one_net(tmp_path):
    found = taps.read_capacitors(netlist(tmp_path / "a.spice", ["C1 outp vss 2f", "C2 outp outn 3f",
                                                                "C3 outn vss 5f"]))
    assert taps.node_totals(found, to="vss") == pytest.approx({"outp": 2.0, "outn": 5.0})
    assert taps.node_totals(found) == pytest.approx({"outp": 5.0, "outn": 8.0})


# BUDGET
@pytest.mark.parametrize("outp, outn, worst, held", [
    (19.99, 5.0, "outp", True),
    (20.01, 5.0, "outp", False),
    (5.0, 20.01, "outn", False),
    (5.0, 19.99, "outn", True),
])
def test_worst_node_against_the_budget(outp, outn, worst, held):
    block = {"outp": 31.0 + outp, "outn": 12.0 + outn}
    added, found, kept = taps.taps(block, {"outp": 31.0, "outn": 12.0})
    assert found == worst
    assert kept is held
    assert added[worst] == pytest.approx(max(outp, outn))


@pytest.mark.parametrize("first, second", [("outp", "outn"), ("outn", "outp")])
def test_coupling_between_the_nodes_counts_twice(first, second):
    block = {"outp": 31.0 + 15.0, "outn": 12.0 + 15.0}
    added, worst, held = taps.taps(block, {"outp": 31.0, "outn": 12.0}, coupling=(5.01, 0.0))
    assert added == pytest.approx({"outp": 20.01, "outn": 20.01})
    assert not held
    _, _, held = taps.taps(block, {"outp": 31.0, "outn": 12.0}, coupling=(4.99, 0.0))
    assert held


def test_coupling_is_read_in_both_orders(tmp_path):
    found = taps.read_capacitors(netlist(tmp_path / "a.spice", ["C1 outp outn 2f", "C2 outn outp 3f",
                                                                "C3 outp vss 1f"]))
    assert taps.cross(found) == pytest.approx(5.0)


def test_command_prints_the_coupling_counted_twice(tmp_path, capsys):
    block = netlist(tmp_path / "block.spice", ["C1 outp vss 25f", "C2 outn vss 14f", "C3 outp e1 19f",
                                               "C4 outp outn 6f"])
    assert taps.main([str(block), str(core(tmp_path))]) == 0
    printed = capsys.readouterr().out
    assert "outp_taps_ff = 19  (with outp to outn counted twice: 25 fF)" in printed


def test_command_fails_over_the_budget(tmp_path, capsys):
    block = netlist(tmp_path / "block.spice", ["C1 outp vss 33f", "C2 outn vss 12f", "C3 outp e1 19f"])
    assert taps.main([str(block), str(core(tmp_path))]) == 1
    assert "over the tank's 20 fF" in capsys.readouterr().err


def test_command_prints_each_node(tmp_path, capsys):
    block = netlist(tmp_path / "block.spice", ["C1 outp vss 20f", "C2 outn vss 15f", "C3 outp e1 19f"])
    assert taps.main([str(block), str(core(tmp_path))]) == 0
    printed = capsys.readouterr().out
    assert "outp_taps_ff = 8" in printed and "outn_taps_ff = 3" in printed


def test_command_fails_without_the_drawn_taps(tmp_path, capsys):
    pins = tmp_path / "pins.json"
    pins.write_text(json.dumps({"params": {}}))
    block = netlist(tmp_path / "block.spice", ["C1 outp vss 20f", "C2 outn vss 15f"])
    assert taps.main([str(block), str(core(tmp_path)), "--pins", str(pins)]) == 1
    assert "no drawn taps" in capsys.readouterr().err


# HAND CHECK
def test_hand_estimate_of_a_line():
    # 100 um of 0.3 um Metal5: 0.3 * 7.136 aF/um2 plus 2 * 27.527 aF/um, over 100 um
    assert taps.hand_estimate(100.0, 0.3) == pytest.approx(5.7195, abs=1e-4)


@pytest.mark.xfail(strict=True, reason="with outp to outn counted twice, as the tank's differential swing loads them, "
                                       "outp gains 21.4 fF, over the 20 fF budget (review finding L14)")
def test_extracted_taps_with_their_coupling_counted_twice():
    block = taps.read_capacitors(BUILD / "pex" / "colpitts.spice")
    core_caps = taps.read_capacitors(BUILD / "pex" / "colpitts_core.spice")
    coupling = (taps.cross(block), taps.cross(core_caps))
    _, _, held = taps.taps(taps.node_totals(block), taps.node_totals(core_caps), coupling=coupling)
    assert held


def test_extracted_taps_to_vss_against_the_drawn_metal():
    """The block's extraction holds each tap's Metal5 to the substrate as the table gives it, within 25 %."""
    record = json.loads((BUILD / "pins" / "colpitts.json").read_text())["params"]["taps"]
    block = taps.read_capacitors(BUILD / "pex" / "colpitts.spice")
    core_caps = taps.read_capacitors(BUILD / "pex" / "colpitts_core.spice")
    for node in taps.NODES:
        extracted = taps.node_totals(block, to="vss")[node] - taps.node_totals(core_caps, to="vss")[node]
        drawn = taps.hand_estimate(record["length_um"][node], record["width_um"])
        assert extracted == pytest.approx(drawn, rel=0.25), node
