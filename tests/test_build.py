import json
import tomllib
from pathlib import Path

import pytest

from caplib import build

CASES = Path(__file__).parent / "cases" / "designs"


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


@pytest.mark.parametrize("case, error, match", [
    ("nokit.toml", ValueError, "nokit"),
    ("unknown_kind.toml", ValueError, "unknown kind"),
    ("empty.toml", ValueError, "no cells"),
    ("garbled.toml", tomllib.TOMLDecodeError, None),
    ("missing.toml", FileNotFoundError, "missing.toml"),
])
def test_bad_designs_are_refused(tmp_path, case, error, match):
    with pytest.raises(error, match=match):
        build.views(CASES / case)
