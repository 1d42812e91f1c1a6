import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from caplib import pushing, sweep, tempco, tomlfile
from rawfile import write_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "sweep"
LIMITS = tomlfile.read(ROOT / "signoff" / "colpitts.limits.toml", RuntimeError)


def limit(row):
    return next(spec["max"] for spec in LIMITS["spec"] if spec["name"] == row)


TC_LIMIT = limit("tempco")
PUSH_LIMIT = limit("supply_pushing")


# BOX METHOD
def test_box_tempco_against_hand_computation():
    # (2.004 - 1.990) GHz / 2.000 GHz / 165 C = 42.4242 ppm/C
    frequencies = {-40.0: 1.990, 0.0: 1.998, 27.0: 2.000, 85.0: 2.004, 125.0: 2.001}
    assert tempco.box_tempco(frequencies) == pytest.approx(42.4242, rel=1e-5)


def test_box_tempco_takes_the_reference_at_27_c():
    # 0.4 / 1.5 / 165 = 1616.16 ppm/C; the mean (1.6) or f(-40) as reference would give another figure
    frequencies = {-40.0: 1.8, 0.0: 1.7, 27.0: 1.5, 85.0: 1.6, 125.0: 1.4}
    assert tempco.box_tempco(frequencies) == pytest.approx(1616.16, rel=1e-5)


@pytest.mark.parametrize("rising", [True, False])
def test_box_tempco_picks_max_and_min_in_either_order(rising):
    values = [1.99, 1.995, 2.0, 2.003, 2.006]
    if not rising:
        values.reverse()
    frequencies = dict(zip(tempco.TEMPERATURES, values))

    # 0.016 / 2.0 / 165 = 48.4848 ppm/C, positive whichever way the frequency runs
    assert tempco.box_tempco(frequencies) == pytest.approx(48.4848, rel=1e-5)


def test_box_tempco_finds_an_inner_extreme():
    frequencies = {-40.0: 1.999, 0.0: 2.003, 27.0: 2.0, 85.0: 1.995, 125.0: 2.001}
    assert tempco.box_tempco(frequencies) == pytest.approx(0.008 / 2.0 / 165 * 1e6, rel=1e-9)


@pytest.mark.parametrize("excess", [1.001, 0.999])
def test_box_tempco_either_side_of_the_limit(excess):
    low = 2.0 * (1 - TC_LIMIT * excess * 165e-6)
    frequencies = {-40.0: low, 0.0: 2.0, 27.0: 2.0, 85.0: 2.0, 125.0: 2.0}
    figure = tempco.box_tempco(frequencies)
    assert figure == pytest.approx(TC_LIMIT * excess, rel=1e-9)
    assert (figure > TC_LIMIT) == (excess > 1)


@pytest.mark.parametrize("missing", [-40.0, 85.0, 27.0])
def test_box_tempco_fails_on_a_missing_frequency(missing):
    frequencies = {temp: 2.0 for temp in tempco.TEMPERATURES if temp != missing}
    with pytest.raises(sweep.SweepError, match=f"no frequency at {missing:g}"):
        tempco.box_tempco(frequencies)


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -2.0, None])
def test_box_tempco_fails_on_a_bad_frequency(value):
    frequencies = {temp: 2.0 for temp in tempco.TEMPERATURES}
    frequencies[85.0] = value
    with pytest.raises(sweep.SweepError, match="the frequency at 85"):
        tempco.box_tempco(frequencies)


# PUSHING
def test_pushing_against_hand_computation():
    # 0.004 GHz / 2.000 GHz / 0.12 V = 16666.7 ppm/V
    assert pushing.pushing({1.14: 1.998, 1.26: 2.002}) == pytest.approx(16666.67, rel=1e-6)


def test_pushing_is_a_magnitude_in_either_direction():
    # 0.0024 / 2.0012 / 0.12 = 9994.00 ppm/V against the mean, not either end
    rising = pushing.pushing({1.14: 2.0, 1.26: 2.0024})
    falling = pushing.pushing({1.14: 2.0024, 1.26: 2.0})
    assert rising == falling == pytest.approx(9994.003, rel=1e-6)


@pytest.mark.parametrize("excess", [1.001, 0.999])
def test_pushing_either_side_of_the_limit(excess):
    # f(high) / f(low) = (1 + x) / (1 - x) puts the mean at 2.0 GHz
    half = PUSH_LIMIT * excess * 0.12e-6 / 2
    figure = pushing.pushing({1.14: 2.0 * (1 - half), 1.26: 2.0 * (1 + half)})
    assert figure == pytest.approx(PUSH_LIMIT * excess, rel=1e-9)
    assert (figure > PUSH_LIMIT) == (excess > 1)


@pytest.mark.parametrize("frequencies,wanted", [
    ({1.14: 2.0}, "no frequency at 1.26"),
    ({1.26: 2.0}, "no frequency at 1.14"),
    ({1.14: 2.0, 1.26: math.nan}, "the frequency at 1.26"),
    ({1.14: -math.inf, 1.26: 2.0}, "the frequency at 1.14"),
])
def test_pushing_fails_on_a_missing_or_bad_frequency(frequencies, wanted):
    with pytest.raises(sweep.SweepError, match=wanted):
        pushing.pushing(frequencies)


# DECKS
def case_deck(case):
    return sweep.compose((CASES / "standin.sp").read_text(), (CASES / "header.spice").read_text(),
                         (CASES / "cells.spice").read_text(), case)


def test_compose_puts_the_case_after_the_header():
    text = case_deck(sweep.Case("temp_m40", temp=-40.0))
    lines = text.splitlines()
    assert lines[0].startswith("stand-in osc")
    assert lines.index(".temp -40") > lines.index(".temp 27")
    assert ".param vdd=1.2" in lines and ".subckt standin_load a b" in lines

    text = case_deck(sweep.Case("vdd_1v14", vdd=1.14))
    lines = text.splitlines()
    assert lines.index(".param vdd=1.14") > lines.index(".param vdd=1.2")
    assert lines.count(".temp 27") == 1


@pytest.mark.parametrize("line", [".temp 85", ".option temp=85", "option temp = 85", ".param itail=1m vdd=1.3"])
def test_compose_refuses_a_deck_that_sets_its_own(line):
    deck = (CASES / "standin.sp").read_text().replace(".param amp=0.05", f".param amp=0.05\n{line}")
    with pytest.raises(sweep.SweepError, match="sets .* itself"):
        sweep.compose(deck, "", "", sweep.Case("temp_0", temp=0.0))


# RAW FILES
def raw(folder, amplitude, name="osc.raw"):
    time = np.linspace(0, 500e-9, 200001)
    differential = amplitude(time) * np.sin(2 * np.pi * 2e9 * time)
    return write_raw(folder / name, time, {"v(outp)": 0.6 + differential / 2, "v(outn)": 0.6 - differential / 2,
                                           "i(vcc)": np.full_like(time, -1e-3)})


def test_figures_of_a_settled_case(tmp_path):
    found = sweep.figures(raw(tmp_path, lambda time: np.full_like(time, 0.17)))
    assert found["freq_read_ghz"] == pytest.approx(2.0, rel=1e-6)
    assert found["freq_ghz"] == pytest.approx(2.0, rel=2e-4)
    assert found["settled"] == 1


@pytest.mark.parametrize("amplitude,wanted", [
    (lambda time: 0.1 + 0.2 * time / 500e-9, "not settled"),
    (lambda time: np.zeros_like(time), "whole periods"),
])
def test_figures_fail_on_a_case_that_does_not_oscillate_or_settle(tmp_path, amplitude, wanted):
    with pytest.raises(sweep.SweepError, match=wanted):
        sweep.figures(raw(tmp_path, amplitude))


def test_figures_fail_on_a_garbled_or_missing_raw(tmp_path):
    garbled = raw(tmp_path, lambda time: np.full_like(time, 0.17))
    garbled.write_bytes(garbled.read_bytes()[:1500])
    with pytest.raises(sweep.SweepError, match="osc.raw"):
        sweep.figures(garbled)
    with pytest.raises(sweep.SweepError, match="no such file"):
        sweep.figures(tmp_path / "none.raw")


# COMMANDS
def command(module, folder, deck=CASES / "standin.sp", **given):
    environment = {**os.environ, "SIGNOFF_HEADER": str(CASES / "header.spice"),
                   "SIGNOFF_NETLIST": str(CASES / "cells.spice"), "SIGNOFF_DIR": str(folder), **given}
    result = subprocess.run([sys.executable, "-m", f"caplib.{module}", "--deck", str(deck)], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    printed = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        printed[name] = float(value)
    return result, printed


def standin_ghz(temp=27.0, vdd=1.2):
    """The stand-in's sine as caplib.osc reads it: its exact frequency, pulled up as a trapezoid
    run at the deck's 5 ps step would be."""
    offset = temp - 27
    exact = 2.0e9 * (1 + 40e-6 * offset - 0.4e-6 * offset * offset + 2e-3 * (vdd - 1.2))
    return math.tan(math.pi * exact * STANDIN_STEP) / (math.pi * STANDIN_STEP) / 1e9


STANDIN_STEP = 5e-12


def test_tempco_command_on_the_standin(tmp_path):
    result, printed = command("tempco", tmp_path)
    assert result.returncode == 0, result.stderr
    assert list(printed) == ["freq_m40_ghz", "freq_0_ghz", "freq_27_ghz", "freq_85_ghz", "freq_125_ghz",
                             "tc_ppm_per_c"]
    for temp in tempco.TEMPERATURES:
        assert printed[f"freq_{tempco.name(temp)}_ghz"] == pytest.approx(standin_ghz(temp), rel=1e-6)

    # max at 85 C, min at -40 C: (2.0019488 - 1.9910488) / 2 / 165 = 33.0303 ppm/C on the exact sines,
    # and the same from the frequencies as read
    assert printed["tc_ppm_per_c"] == pytest.approx(33.0303, rel=2e-3)
    read = (standin_ghz(85) - standin_ghz(-40)) / standin_ghz(27) / 165 * 1e6
    assert printed["tc_ppm_per_c"] == pytest.approx(read, rel=1e-5)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["temp_0", "temp_125", "temp_27", "temp_85",
                                                                "temp_m40"]


def test_pushing_command_on_the_standin(tmp_path):
    result, printed = command("pushing", tmp_path)
    assert result.returncode == 0, result.stderr
    assert list(printed) == ["freq_1v14_ghz", "freq_1v26_ghz", "push_ppm_per_v"]
    assert printed["freq_1v14_ghz"] == pytest.approx(standin_ghz(vdd=1.14), rel=1e-6)

    # 2 GHz x 2e-3 / V x 0.12 V / 2 GHz / 0.12 V = 2000 ppm/V on the exact sines
    assert printed["push_ppm_per_v"] == pytest.approx(2000, rel=2e-3)
    low, high = standin_ghz(vdd=1.14), standin_ghz(vdd=1.26)
    assert printed["push_ppm_per_v"] == pytest.approx((high - low) / ((high + low) / 2) / 0.12 * 1e6, rel=1e-5)


def test_tempco_command_fails_on_a_case_that_stops(tmp_path):
    deck = tmp_path / "fading.sp"
    deck.write_text((CASES / "standin.sp").read_text().replace(".param tstop=200", ".param tstop=100"))
    result, printed = command("tempco", tmp_path / "run", deck)
    assert result.returncode != 0
    assert "case temp_125" in result.stderr and "whole periods" in result.stderr
    assert "tc_ppm_per_c" not in printed


def test_pushing_command_fails_on_a_deck_that_does_not_simulate(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text((CASES / "standin.sp").read_text().replace("standin_load", "missing_load"))
    result, printed = command("pushing", tmp_path / "run", deck)
    assert result.returncode != 0
    assert "case vdd_1v14" in result.stderr and "ngspice" in result.stderr
    assert not printed


@pytest.mark.parametrize("given,wanted", [
    ({"SIGNOFF_HEADER": ""}, "SIGNOFF_HEADER is not set"),
    ({"SIGNOFF_NETLIST": str(CASES / "none.spice")}, "none.spice: cannot be read"),
])
def test_command_fails_without_its_inputs(tmp_path, given, wanted):
    result, printed = command("tempco", tmp_path, **given)
    assert result.returncode != 0 and wanted in result.stderr
    assert not printed
