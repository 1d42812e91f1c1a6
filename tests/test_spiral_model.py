import math
import os
import re
import shutil
import subprocess

import pytest

from caplib import spiral_model
from caplib.spiral_model import Spiral

NOMINAL = Spiral(5, 6, 2.1, 173)
FREQUENCY = 10e6


# HAND CALCULATION, n 5, w 6, s 2.1, d 173
# d_out = 173 + 2*5*6 + 2*4*2.1 = 249.8, d_avg = 211.4, rho = 76.8/422.8 = 0.1816
# L = 4e-7 pi * 25 * 211.4e-6 * 1.07/2 * (ln(2.29/0.1816) + 0.19*0.1816^2) = 9.03 nH
# centre line = 8 tan(22.5) * 5 * 211.4 = 3502.6 um
# R = 0.011 * 3502.6/6 = 6.42 Ohm, and 6.42 * (1 + 0.0038*98) = 8.81 Ohm at 125 C
# C = 3.9 * 8.854e-12 * 3502.6e-6 * 6e-6 / 11.23e-6 = 64.6 fF
# each lead, odd turns: 30 + 4*8.1 + 6/2 + 2.1 + 6 = 73.5 um of TopMetal1 alone,
# then 173 - 2.1 = 170.9 um across the hole with TopMetal2 over it, 244.4 um in all
# strapped sheet 0.018*0.011/0.029 = 6.828 mOhm/sq
# leads R = 2 * (0.018*73.5 + 0.006828*170.9)/6 = 0.830 Ohm
# at 125 C: 0.018*1.3626 = 0.02453 and 0.011*1.3724 = 0.01510 Ohm/sq, strapped 0.009345
# leads R = 2 * (0.02453*73.5 + 0.009345*170.9)/6 = 1.133 Ohm
# leads C = 3.9 * 8.854e-12 * 2 * 244.4e-6 * 6e-6 / 6.43e-6 = 15.75 fF
# Q = 2 pi 2e9 * 9.03e-9 / (6.42 + 0.830) = 15.6

def test_nominal_against_hand_calculation():
    assert NOMINAL.outer == pytest.approx(249.8)
    assert NOMINAL.fill == pytest.approx(0.1816, rel=1e-3)
    assert NOMINAL.inductance == pytest.approx(9.03e-9, rel=0.01)
    assert NOMINAL.turn_resistance() == pytest.approx(6.42, rel=0.01)
    assert NOMINAL.turn_resistance(125) == pytest.approx(8.81, rel=0.01)
    assert NOMINAL.turn_capacitance == pytest.approx(64.6e-15, rel=0.01)
    assert NOMINAL.lead_length == pytest.approx(244.4)
    assert NOMINAL.lead_strapped == pytest.approx(170.9)
    assert NOMINAL.lead_resistance() == pytest.approx(0.830, rel=0.01)
    assert NOMINAL.lead_resistance(125) == pytest.approx(1.133, rel=0.01)
    assert NOMINAL.lead_capacitance == pytest.approx(15.75e-15, rel=0.01)
    assert NOMINAL.resistance() == pytest.approx(6.42 + 0.830, rel=0.01)
    assert NOMINAL.oxide_capacitance == pytest.approx(64.6e-15 + 15.75e-15, rel=0.01)
    assert NOMINAL.quality_factor(2e9) == pytest.approx(15.6, rel=0.01)


def test_even_turns_keep_the_leads_short():
    # 30 + 3*8.1 + 6/2 = 57.3 um, the leads stop at the innermost turn's near side
    four = Spiral(4, 6, 2.1, 173)
    assert four.lead_length == pytest.approx(57.3)
    assert four.lead_strapped == 0
    assert four.lead_resistance() == pytest.approx(2 * 0.018 * 57.3 / 6, rel=1e-9)


def test_length_sum_of_octagons():
    diameters = [173 + 6 + 2 * turn * (6 + 2.1) for turn in range(5)]
    drawn = sum(8 * diameter * math.tan(math.radians(22.5)) for diameter in diameters)
    assert NOMINAL.length == pytest.approx(drawn, rel=1e-12)


def test_one_turn_fewer():
    assert Spiral(4, 6, 2.1, 173).inductance == pytest.approx(6.0e-9, rel=0.01)


def test_one_turn_accepted():
    assert Spiral(1, 6, 2.1, 173).inductance > 0


@pytest.mark.parametrize("turns, width, space, inner", [
    (0, 6, 2.1, 173),
    (-1, 6, 2.1, 173),
    (4.5, 6, 2.1, 173),
    (True, 6, 2.1, 173),
    ("5", 6, 2.1, 173),
    (5, -6, 2.1, 173),
    (5, 0, 2.1, 173),
    (5, "6", 2.1, 173),
    (5, math.nan, 2.1, 173),
    (5, 6, 0, 173),
    (5, 6, 2.1, math.inf),
    (5, 6, 2.1, None),
])
def test_refused_geometry(turns, width, space, inner):
    with pytest.raises(ValueError):
        Spiral(turns, width, space, inner)


@pytest.mark.parametrize("call", [
    lambda: NOMINAL.resistance("hot"),
    lambda: NOMINAL.resistance(-274),
    lambda: NOMINAL.quality_factor(0),
    lambda: NOMINAL.quality_factor(-2e9),
])
def test_refused_conditions(call):
    with pytest.raises(ValueError):
        call()


# NGSPICE AGAINST THE PYTHON MODEL

def run_ngspice(folder, name, body):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    spiral_model.write_subckt(folder / "inductor3.spice")
    deck = folder / f"{name}.cir"
    deck.write_text(f"{name}\n.include inductor3.spice\n{body}\n"
                    ".control\nset num_threads=1\nac lin 1 10meg 10meg\n"
                    "print real(v(la)) imag(v(la))\n.endc\n.end\n")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    values = dict(re.findall(r"^(real|imag)\(v\(la\)\)\s*=\s*(\S+)", result.stdout, re.M))
    if result.returncode != 0 or len(values) != 2 or "rror" in result.stdout + result.stderr:
        pytest.fail(f"ngspice run {name} failed:\n{result.stdout}\n{result.stderr}")
    return complex(float(values["real"]), float(values["imag"]))


def series_deck(temperature, cox=""):
    return (f".temp {temperature}\n.option tnom=20\n"
            f"X1 la 0 lc 0 inductor3 w=6u s=2.1u d=173u nr_r=5 {cox}\n"
            "I1 0 la dc 0 ac 1")


@pytest.mark.parametrize("temperature", [27, 125])
def test_spice_series_matches_python(tmp_path, temperature):
    impedance = run_ngspice(tmp_path, f"series_{temperature}", series_deck(temperature))
    inductance = impedance.imag / (2 * math.pi * FREQUENCY)
    assert inductance == pytest.approx(NOMINAL.inductance, rel=0.01)
    assert impedance.real == pytest.approx(NOMINAL.resistance(temperature), rel=0.01)


@pytest.mark.parametrize("turns", [3, 4])
def test_spice_follows_extracted_geometry(tmp_path, turns):
    spiral = Spiral(turns, 8, 2.5, 120)
    body = (f"X1 la 0 lc 0 inductor3 w=8u s=2.5u d=120u nr_r={turns}\n"
            "I1 0 la dc 0 ac 1")
    impedance = run_ngspice(tmp_path, "geometry", body)
    assert impedance.imag / (2 * math.pi * FREQUENCY) == pytest.approx(spiral.inductance, rel=0.01)
    assert impedance.real == pytest.approx(spiral.resistance(), rel=0.01)


def test_spice_without_oxide(tmp_path):
    impedance = run_ngspice(tmp_path, "no_oxide", series_deck(27, "cox=0"))
    assert impedance.imag / (2 * math.pi * FREQUENCY) == pytest.approx(NOMINAL.inductance, rel=0.01)
    assert impedance.real == pytest.approx(NOMINAL.resistance(), rel=0.01)


@pytest.mark.parametrize("cox, expected", [("", NOMINAL.oxide_capacitance), ("cox=0", 0.0)])
def test_spice_oxide_capacitance(tmp_path, cox, expected):
    # all three pins tied, so only the oxide capacitors and the 1 GOhm bias path remain
    body = (f"X1 la la la 0 inductor3 w=6u s=2.1u d=173u nr_r=5 {cox}\n"
            "Rbias la 0 1g\nI1 0 la dc 0 ac 1")
    admittance = 1 / run_ngspice(tmp_path, "oxide", body)
    capacitance = admittance.imag / (2 * math.pi * FREQUENCY)
    assert capacitance == pytest.approx(expected, rel=0.01, abs=1e-18)


# DIFFERENTIAL Q

def test_differential_quality_by_hand():
    # 5 turns at 27 C: R 7.25 Ohm, L 9.03 nH, C_ox 80.4 fF, so 20.1 fF across the coil at 2 GHz
    omega = 2 * math.pi * 2e9
    coil = NOMINAL.resistance(27) + 1j * omega * NOMINAL.inductance
    across = 1 / (1j * omega * NOMINAL.oxide_capacitance / 4)
    impedance = coil * across / (coil + across)
    assert NOMINAL.differential_quality(2e9, 27) == pytest.approx(impedance.imag / impedance.real, rel=1e-9)
    assert NOMINAL.differential_quality(2e9, 27) == pytest.approx(15.2, abs=0.05)
    # the oxide lowers Q against omega L / R
    assert NOMINAL.differential_quality(2e9, 27) < NOMINAL.quality_factor(2e9, 27)


@pytest.mark.parametrize("temperature", [-40, 125])
def test_differential_quality_against_spice(tmp_path, temperature):
    spiral = Spiral(6, 6, 2.1, 173)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    spiral_model.write_subckt(tmp_path / "inductor3.spice")
    (tmp_path / "diff.cir").write_text(
        f"differential\n.include inductor3.spice\n.temp {temperature}\n"
        "X1 la lb lc 0 inductor3 w=6u s=2.1u d=173u nr_r=6\nRtap lc 0 1g\nI1 lb la dc 0 ac 1\n"
        ".control\nset num_threads=1\nac lin 1 2g 2g\nlet z = v(la) - v(lb)\n"
        "print real(z) imag(z)\n.endc\n.end\n")
    result = subprocess.run([ngspice, "-b", "diff.cir"], cwd=tmp_path, capture_output=True,
                            text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    values = dict(re.findall(r"^(real|imag)\(z\)\s*=\s*(\S+)", result.stdout, re.M))
    if result.returncode != 0 or len(values) != 2:
        pytest.fail(f"ngspice failed:\n{result.stdout}\n{result.stderr}")
    impedance = complex(float(values["real"]), float(values["imag"]))
    assert spiral.differential_impedance(2e9, temperature) == pytest.approx(impedance, rel=0.005)
    assert spiral.differential_quality(2e9, temperature) == pytest.approx(impedance.imag / impedance.real, rel=0.005)
