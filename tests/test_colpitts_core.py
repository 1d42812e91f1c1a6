from pathlib import Path

import pytest

from caplib.blocks import colpitts as block
from caplib.build import views

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "colpitts.toml"


@pytest.fixture(scope="module")
def build(tmp_path_factory, kit_cache):
    folder = tmp_path_factory.mktemp("core")
    for view in views(DESIGN):
        view.write(folder)
    return folder


def core_lines(text):
    start = text.index(".subckt colpitts_core")
    return [line for line in text[start:].splitlines() if line and not line.startswith("*")]


def test_core_instantiates_the_primitives(build):
    text = block.netlist(DESIGN, build)
    assert block.subckt_ports(text, "colpitts_core") == block.PORTS
    assert core_lines(text) == [
        ".subckt colpitts_core vcc vss outp outn vbias tail",
        "XL outp outn vbias vss colpitts_spiral",
        "XQ vcc outp emitter_p vcc outn emitter_n vss colpitts_pair",
        "XC outp emitter_p outn emitter_n emitter_p vss emitter_n vss vss colpitts_tank",
        "XT tail emitter_p emitter_n vss colpitts_tail",
        ".ends colpitts_core"]
    for name in ("colpitts_spiral", "colpitts_pair", "colpitts_tank", "colpitts_tail"):
        assert text.count(f".subckt {name} ") == 1
    assert "inductor3 w=6u s=2.1u d=173u nr_r=6" in text
    assert "cap_cmim w=12.02u l=12.02u m=8" in text


def test_main_writes_the_core(build, capsys):
    assert block.main([str(DESIGN), str(build)]) == 0
    assert (build / "spice" / "colpitts_core.spice").read_text() == block.netlist(DESIGN, build)


@pytest.mark.parametrize("old,new,wanted", [
    ('[core]\n', '[nocore]\n', "no \\[core\\] table"),
    ('tail = "colpitts_tail"\n', "", "must name exactly"),
    ('tail = "colpitts_tail"\n', 'tail = "colpitts_tail"\nbias = "colpitts_tail"\n', "must name exactly"),
    ('pair = "colpitts_pair"', 'pair = "nothing"', "no \\[\\[cell\\]\\] of the file"),
])
def test_bad_core_tables_fail(build, tmp_path, old, new, wanted):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(block.BlockError, match=wanted):
        block.netlist(path, build)


def test_missing_or_garbled_inputs_fail(build, tmp_path, capsys):
    assert block.main([str(tmp_path / "none.toml"), str(build)]) == 1
    assert "cannot be read" in capsys.readouterr().err
    (tmp_path / "garbled.toml").write_text("[core\n")
    with pytest.raises(block.BlockError, match="not valid TOML"):
        block.netlist(tmp_path / "garbled.toml", build)
    with pytest.raises(block.BlockError, match="build the design first"):
        block.netlist(DESIGN, tmp_path)


def test_a_primitive_with_other_ports_fails(build, tmp_path):
    for folder in ("spice",):
        (tmp_path / folder).mkdir()
    for path in (build / "spice").glob("colpitts_*.spice"):
        (tmp_path / "spice" / path.name).write_text(path.read_text())
    tail = tmp_path / "spice" / "colpitts_tail.spice"
    tail.write_text(tail.read_text().replace(".subckt colpitts_tail in out1 out2 vss",
                                             ".subckt colpitts_tail in out2 out1 vss"))
    with pytest.raises(block.BlockError, match="the core's tail needs in out1 out2 vss"):
        block.netlist(DESIGN, tmp_path)
    tail.write_text("* no subcircuit\n")
    with pytest.raises(block.BlockError, match="0 subcircuits named colpitts_tail"):
        block.netlist(DESIGN, tmp_path)


# BLOCK
def test_block_holds_every_part_once(build):
    text = block.block_netlist(DESIGN, build)
    assert block.subckt_ports(text, "colpitts") == block.BLOCK_PORTS
    for part, ports in block.PARTS.items():
        assert block.subckt_ports(text, f"colpitts_{part}") == ports
    for name in ("colpitts_core", "colpitts_enable", "enable_base", "detector_reference", "bias_drop"):
        assert text.count(f".subckt {name} ") == 1
    top = text[text.index(".subckt colpitts "):]
    assert "XC vcc vss outp outn vbias tail colpitts_core" in top


@pytest.mark.parametrize("old,new,wanted", [
    ("[amp]\n", "[unused]\n", r"no \[amp\] table"),
    ("[enable]\n", "[unused]\n", r"no \[enable\] table"),
    ("pull_up_w = 1.0\n", "", "lacks 'dict object' has no attribute 'pull_up_w'"),
])
def test_block_refuses_a_design_without_its_tables(build, tmp_path, old, new, wanted):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(block.BlockError, match=wanted):
        block.block_netlist(path, build)


def test_block_refuses_a_part_with_other_ports(build, monkeypatch):
    monkeypatch.setitem(block.PARTS, "amp", ["vdd", "vss", "en", "enb", "ref", "det", "tail",
                                             "pptat", "pctat", "nptat", "nctat"])
    with pytest.raises(block.BlockError, match="colpitts_amp has ports"):
        block.block_netlist(DESIGN, build)
