import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from caplib import spiral_model
from caplib.build import spiral_cell

BENCHES = Path(__file__).parents[1] / "benches"


def run_deck(folder, deck, cells):
    """Run a bench deck as signoff would, with the models and cells in front of it."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    spiral_model.write_subckt(folder / "inductor3.spice")
    title, body = deck.read_text().split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n.include inductor3.spice\n{cells}{body}")
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        pytest.fail(f"ngspice failed on {deck.name}:\n{result.stdout}\n{result.stderr}")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def test_spiral_ac_against_hand_calculation(tmp_path):
    # schematic spiral_6t at 27 C: series R + j omega L from the model, and the oxide
    # capacitance at LA (half of it) to ground; LB and vss grounded, LC open
    figures = run_deck(tmp_path, BENCHES / "primitives" / "spiral_ac.sp",
                       spiral_cell("spiral_6t", 6, 6.0, 2.1, 173.0).netlist)
    model = spiral_model.Spiral(6, 6.0, 2.1, 173.0)
    omega = 2 * math.pi * 2e9
    series = complex(model.resistance(), omega * model.inductance)
    impedance = 1 / (1 / series + 1j * omega * model.oxide_capacitance / 2)

    # across LA and LB the two halves of the oxide capacitance are in series
    differential = 1 / (1 / series + 1j * omega * model.oxide_capacitance / 4)

    assert set(figures) == {"l_nh", "r_ohm", "q", "q_diff"}
    assert figures["l_nh"] == pytest.approx(impedance.imag / omega * 1e9, rel=0.01)
    assert figures["r_ohm"] == pytest.approx(impedance.real, rel=0.01)
    assert figures["q"] == pytest.approx(impedance.imag / impedance.real, rel=0.01)
    assert figures["q_diff"] == pytest.approx(differential.imag / differential.real, rel=0.01)
    assert figures["q_diff"] == pytest.approx(model.differential_quality(2e9), rel=0.01)
