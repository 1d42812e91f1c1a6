import json
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from caplib import build
from caplib import kit as kit_cores

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "designs"


def run_build(design, output, timezone="UTC0"):
    """python -m caplib.build in its own process, with its own time zone."""
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    env = dict(os.environ, TZ=timezone, PYTHONPATH=path)
    return subprocess.run([sys.executable, "-m", "caplib.build", str(design), str(output)],
                          env=env, capture_output=True, text=True)


# BUILDS
def test_design_builds_every_view(tmp_path):
    assert build.main([str(CASES / "one_ring.toml"), str(tmp_path)]) == 0
    assert (tmp_path / "gds" / "ring.gds").is_file()
    assert ".subckt ring vss" in (tmp_path / "spice" / "ring.spice").read_text()
    pins = json.loads((tmp_path / "pins" / "ring.json").read_text())
    assert pins["ports"] == ["vss"] and pins["rings"][0]["net"] == "vss"


def test_spiral_cell_wires_the_substrate_to_vss():
    view = build.spiral_cell("coil", 5, 6.0, 2.1, 173.0)
    assert view.ports == ["LA", "LB", "LC", "vss"]
    assert "XL1 LA LB LC vss inductor3 w=6u s=2.1u d=173u nr_r=5" in view.netlist
    ring = view.rings[0]
    marker = view.geometry.marker_apothem * 0.005
    assert ring.inner[0] < -marker and ring.inner[2] > marker


def test_every_kind_takes_the_ring_key(tmp_path):
    built = build.views(CASES / "coil_and_ring.toml")
    assert [view.name for view in built] == ["coil", "ring"]
    for kind in build.KINDS:
        required, optional = build.kind_keys(kind)
        assert "ring" in optional and "kit" not in required + optional


def test_rebuild_with_the_clock_moved_gives_the_same_gds(tmp_path):
    # gdstk dates an unstamped library from localtime_r, to the second. The second
    # build runs nine hours east and over a second later, so the old date would differ.
    first = run_build(CASES / "coil_and_ring.toml", tmp_path / "first", "UTC0")
    assert first.returncode == 0, first.stderr
    time.sleep(1.1)
    second = run_build(CASES / "coil_and_ring.toml", tmp_path / "second", "JST-9")
    assert second.returncode == 0, second.stderr

    gds = sorted(path.name for path in (tmp_path / "first" / "gds").glob("*.gds"))
    assert gds == ["coil.gds", "ring.gds"]
    for name in gds:
        assert (tmp_path / "first" / "gds" / name).read_bytes() == \
            (tmp_path / "second" / "gds" / name).read_bytes(), name


# REFUSALS
def test_unknown_key_is_refused_by_name():
    with pytest.raises(build.DesignError) as refused:
        build.views(CASES / "unknown_key.toml")
    [refusal] = refused.value.refusals
    assert "cell 'coil' has unknown key bogus" in refusal
    required, optional = build.kind_keys("spiral")
    assert required == ["name", "turns", "width", "space", "inner_diameter"]
    assert optional == ["ring_width", "ring"]
    assert build.describe_kind("spiral") in refusal
    assert "kit" not in refusal


def test_missing_key_is_refused_by_name():
    with pytest.raises(build.DesignError) as refused:
        build.views(CASES / "missing_key.toml")
    [refusal] = refused.value.refusals
    assert "cell 'coil' lacks key space" in refusal
    assert build.describe_kind("spiral") in refusal


@pytest.mark.parametrize("case, match", [
    ("nokit.toml", "kit 'nokit' is not supported"),
    ("no_kit.toml", "no kit"),
    ("unknown_kind.toml", "cell 'coil' has unknown kind 'solenoid'"),
    ("no_kind.toml", "cell 'ring' has no kind"),
    ("empty.toml", "no cells"),
    ("cell_not_table.toml", "array of tables"),
    ("garbled.toml", "not valid TOML"),
    ("missing.toml", "missing.toml: cannot be read"),
])
def test_bad_designs_are_refused(case, match):
    with pytest.raises(build.DesignError, match=match):
        build.views(CASES / case)


@pytest.mark.parametrize("case, lines", [
    ("unknown_key.toml", 1),
    ("missing_key.toml", 1),
    ("nokit.toml", 1),
    ("garbled.toml", 1),
    ("missing.toml", 1),
    ("refused_cells.toml", 4),
])
def test_main_prints_one_line_for_each_refusal(tmp_path, capsys, case, lines):
    assert build.main([str(CASES / case), str(tmp_path / "build")]) != 0
    err = capsys.readouterr().err.splitlines()
    assert len(err) == lines
    assert all(line.startswith(str(CASES / case) + ": ") for line in err)
    assert not (tmp_path / "build").exists()


def test_every_refused_cell_gets_its_line(tmp_path, capsys):
    assert build.main([str(CASES / "refused_cells.toml"), str(tmp_path)]) == 1
    err = capsys.readouterr().err
    assert "cell 'coil_bogus' has unknown key bogus" in err
    assert "cell 'ring_open' lacks key box" in err
    assert "cell 'coil_tight': spiral space 1.5 um is under TM2.b" in err
    assert "cell 'ring' repeats the name of an earlier cell" in err
    assert list(tmp_path.iterdir()) == []


def test_multi_line_refusal_prints_as_one_line(tmp_path, capsys, monkeypatch):
    def fussy(name, turns, width, space, inner_diameter, kit):
        raise ValueError("first line\n  second line")

    monkeypatch.setitem(build.KINDS, "spiral", fussy)
    assert build.main([str(CASES / "coil_and_ring.toml"), str(tmp_path)]) == 1
    err = capsys.readouterr().err
    assert err.endswith("cell 'coil': first line second line\n")
    assert err.count("\n") == 1


def test_kit_error_is_refused_as_one_line(tmp_path, capsys, monkeypatch):
    def no_klayout(name, turns, width, space, inner_diameter, kit):
        kit_cores.cell("nmos", cache=tmp_path / "kit", klayout="klayout-absent", w="2u")

    monkeypatch.setitem(build.KINDS, "spiral", no_klayout)
    assert build.main([str(CASES / "coil_and_ring.toml"), str(tmp_path / "out")]) == 1
    err = capsys.readouterr().err
    assert err.endswith("cell 'coil': klayout-absent is not on PATH, and the kit's device cores need it\n")
    assert err.count("\n") == 1
    assert not (tmp_path / "out").exists()


def test_kit_cache_follows_the_build_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(kit_cores, "CACHE", kit_cores.CACHE)
    assert build.main([str(CASES / "one_ring.toml"), str(tmp_path)]) == 0
    assert kit_cores.CACHE == tmp_path / "kit"


@pytest.mark.parametrize("case", ["garbled.toml", "refused_cells.toml"])
def test_command_line_refuses_without_a_traceback(tmp_path, case):
    result = run_build(CASES / case, tmp_path / "build")
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert all(line.startswith(str(CASES / case) + ": ") for line in result.stderr.splitlines())
    assert not (tmp_path / "build").exists()
