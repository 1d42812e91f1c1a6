from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

from caplib import pex, tech

CASES = Path(__file__).parent / "cases" / "pex"


def write_gds(path, name, shapes):
    lib = gdstk.Library(unit=1e-6, precision=tech.DBU * 1e-6)
    cell = lib.new_cell(name)
    for layer, (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    lib.write_gds(str(path))
    return path


def regions(path, name):
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    return [pex.layer_region(layout, cell, layer) for layer in (tech.TOPMETAL1, tech.TOPMETAL2, tech.IND)]


def coil_inductor():
    return pex.Inductor("$1", "inductor3", ["LA", "LC", "LB"], 6.0, 2.1, 173.0, 5, capacitance=80e-15)


# DRAWN METAL

def test_topmetal2_rectangle_matches_hand_calculation(tmp_path):
    # 100 um x 50 um at 11.23 um of oxide, er 3.9: 15.37 fF; the piece outside the marker is left out
    gds = write_gds(tmp_path / "plate.gds", "plate", [
        (tech.IND, (0, 0, 200, 200)),
        (tech.TOPMETAL2, (50, 50, 150, 100)),
        (tech.TOPMETAL2, (250, 0, 300, 300)),
    ])
    topmetal1, topmetal2, marker = regions(gds, "plate")
    assert pex.marker_capacitance(topmetal1, topmetal2, marker) == pytest.approx(15.37e-15, rel=0.01)


def test_topmetal1_shields_the_topmetal2_above_it(tmp_path):
    # 1000 um2 of TopMetal1 at 6.43 um: 5.37 fF, and 4000 um2 of TopMetal2 left uncovered: 12.30 fF
    gds = write_gds(tmp_path / "plate.gds", "plate", [
        (tech.IND, (0, 0, 200, 200)),
        (tech.TOPMETAL2, (50, 50, 150, 100)),
        (tech.TOPMETAL1, (50, 50, 70, 100)),
    ])
    topmetal1, topmetal2, marker = regions(gds, "plate")
    assert tech.TM1_OXIDE_UM == pytest.approx(6.43)
    assert pex.marker_capacitance(topmetal1, topmetal2, marker) == pytest.approx(17.67e-15, rel=0.01)


def test_marker_without_inductor_fails(tmp_path):
    gds = write_gds(tmp_path / "plate.gds", "plate", [
        (tech.IND, (0, 0, 200, 200)),
        (tech.TOPMETAL2, (50, 50, 150, 100)),
    ])
    layout = kdb.Layout()
    layout.read(str(gds))
    with pytest.raises(pex.PexError, match="no inductor found"):
        pex.attach_markers([], layout, layout.cell("plate"))


# NETLISTS

def test_kpex_netlist_is_read():
    netlist = pex.read_kpex_netlist((CASES / "coil_kpex.spice").read_text())
    assert netlist.pins == ["LC", "LB", "LA", "vss"]
    assert netlist.devices[0].nets == ["LA", "LC", "LB", "vss"]
    assert dict(netlist.devices[0].params)["nr_r"] == "5"
    assert sum(farad for _, _, farad in netlist.capacitors) == pytest.approx(1.0544e-15, rel=1e-3)


@pytest.mark.parametrize("old, new", [
    ("0.549617f", "0.549617x"),
    ("Cext_3 LB LC", "Cext_3 LB"),
    ("Cext_4", "Q1 LA LB LC npn\nCext_4"),
    ("nr_r=5", "nr_r="),
    (".ENDS coil", ""),
], ids=["value", "nodes", "device", "parameter", "ends"])
def test_garbled_kpex_line_fails(old, new):
    text = (CASES / "coil_kpex.spice").read_text()
    assert old in text
    with pytest.raises(pex.PexError):
        pex.read_kpex_netlist(text.replace(old, new))


def test_ports_follow_the_schematic():
    ports = pex.read_ports(CASES / "coil_schematic.spice", "coil")
    assert ports == ["vss", "LA", "LB", "LC"]
    netlist = pex.read_kpex_netlist((CASES / "coil_kpex.spice").read_text())
    lines = pex.assemble("coil", ports, netlist, [coil_inductor()]).splitlines()
    assert lines[1] == ".subckt coil vss LA LB LC"
    assert lines[2] == "XL1 LA LB LC vss inductor3 w=6u s=2.1u d=173u nr_r=5 cox=0"
    assert lines[3:5] == ["Cind1_LA LA vss 40f", "Cind1_LB LB vss 40f"]
    assert lines[-1] == ".ends coil"


def test_port_missing_from_layout_fails():
    netlist = pex.read_kpex_netlist((CASES / "coil_kpex.spice").read_text())
    with pytest.raises(pex.PexError, match="port out"):
        pex.assemble("coil", ["LA", "LB", "LC", "vss", "out"], netlist, [coil_inductor()])


def test_missing_schematic_or_subcircuit_fails(tmp_path):
    with pytest.raises(pex.PexError, match="no schematic"):
        pex.read_ports(tmp_path / "none.spice", "coil")
    with pytest.raises(pex.PexError, match="no subcircuit"):
        pex.read_ports(CASES / "coil_schematic.spice", "other")


# COMMAND

def test_missing_gds_fails(tmp_path, capsys):
    out = tmp_path / "coil.spice"
    assert pex.main([str(tmp_path / "none.gds"), "coil", str(out), "--ports", "LA LB LC vss"]) == 1
    assert "no layout" in capsys.readouterr().err
    assert not out.exists()


def test_missing_cell_fails(tmp_path, capsys):
    gds = write_gds(tmp_path / "plate.gds", "plate", [(tech.TOPMETAL2, (0, 0, 10, 10))])
    out = tmp_path / "coil.spice"
    assert pex.main([str(gds), "coil", str(out), "--ports", "LA LB LC vss"]) == 1
    assert "has no cell coil" in capsys.readouterr().err
    assert not out.exists()


def test_missing_kpex_fails(tmp_path, capsys, monkeypatch):
    gds = write_gds(tmp_path / "plate.gds", "plate", [(tech.TOPMETAL2, (0, 0, 10, 10))])
    monkeypatch.setenv("KPEX", str(tmp_path / "none" / "kpex"))
    out = tmp_path / "plate.spice"
    assert pex.main([str(gds), "plate", str(out), "--ports", "A"]) == 1
    assert "klayout-pex is missing" in capsys.readouterr().err
    assert not out.exists()


def test_spiral_extraction(tmp_path, capsys):
    from caplib.build import spiral_cell

    spiral_cell("coil", turns=2, width=2.0, space=2.0, inner_diameter=46.0).write_gds(tmp_path / "coil.gds")
    out = tmp_path / "coil.spice"
    code = pex.main([str(tmp_path / "coil.gds"), "coil", str(out),
                     "--schematic", str(CASES / "coil_schematic.spice")])
    assert code == 0, capsys.readouterr().err

    lines = out.read_text().splitlines()
    assert lines[1] == ".subckt coil vss LA LB LC"
    assert lines[2] == "XL1 LA LB LC vss inductor3 w=2u s=2u d=46u nr_r=2 cox=0"
    drawn = [pex.number(line.split()[3]) for line in lines if line.startswith("Cind1_")]
    assert len(drawn) == 2 and drawn[0] == drawn[1] > 1e-15
    assert any(line.startswith("C1 ") for line in lines)
