import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from caplib import pexshift, tomlfile
from rawfile import write_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "pexshift"
LIMITS = tomlfile.read(ROOT / "signoff" / "colpitts.limits.toml", RuntimeError)
LIMIT = next(spec["max"] for spec in LIMITS["spec"] if spec["name"] == "extracted_shift")

# Ideal tanks of the LC cases, with the osc deck's 20 fF load on each output
L_TANK = 10e-9
C_NODE = 1.2e-12 + 20e-15
C_EXTRACTED = C_NODE + 99.552e-15


def lc_ghz(capacitance):
    return 1 / (2 * math.pi * math.sqrt(L_TANK * capacitance / 2)) / 1e9


# SHIFT
def test_shift_against_hand_computation():
    # |1.94 - 2.00| / 2.00 = 3 %
    assert pexshift.shift_pct(1.94, 2.0) == pytest.approx(3.0, rel=1e-12)
    assert pexshift.shift_pct(2.06, 2.0) == pytest.approx(3.0, rel=1e-12)


def test_shift_is_taken_against_the_schematic_in_either_order():
    # 0.1 / 2.0 = 5 % with the schematic at 2.0 GHz, 0.1 / 1.9 = 5.263 % with it at 1.9 GHz
    assert pexshift.shift_pct(1.9, 2.0) == pytest.approx(5.0, rel=1e-12)
    assert pexshift.shift_pct(2.0, 1.9) == pytest.approx(5.263158, rel=1e-6)


@pytest.mark.parametrize("extracted", [2.0 * (1 - 0.03001), 2.0 * (1 + 0.03001)])
def test_shift_just_past_the_limit(extracted):
    assert LIMIT == 3.0
    figure = pexshift.shift_pct(extracted, 2.0)
    assert figure == pytest.approx(3.001, rel=1e-9)
    assert figure > LIMIT


@pytest.mark.parametrize("extracted", [2.0 * (1 - 0.02999), 2.0 * (1 + 0.02999)])
def test_shift_just_inside_the_limit(extracted):
    assert pexshift.shift_pct(extracted, 2.0) < LIMIT


@pytest.mark.parametrize("extracted, schematic, wanted", [
    (math.nan, 2.0, "extracted"), (2.0, math.inf, "schematic"), (0.0, 2.0, "extracted"),
    (2.0, -2.0, "schematic"), (None, 2.0, "extracted"), (2.0, True, "schematic"),
])
def test_shift_refuses_a_bad_frequency(extracted, schematic, wanted):
    with pytest.raises(pexshift.ShiftError, match=f"the {wanted} frequency"):
        pexshift.shift_pct(extracted, schematic)


# NETLISTS
def test_the_handed_schematic_is_recognised():
    handed, schematic = (CASES / "lc_handed.spice").read_text(), (CASES / "lc_schematic.spice").read_text()
    assert handed != schematic
    with pytest.raises(pexshift.ShiftError, match="holds the schematic's own cells"):
        pexshift.check_distinct(handed, schematic)
    pexshift.check_distinct((CASES / "lc_extracted.spice").read_text(), schematic)


def test_one_changed_value_makes_another_netlist():
    schematic = (CASES / "lc_schematic.spice").read_text()
    pexshift.check_distinct(schematic.replace("Cn outn vss 1.2p", "Cn outn vss 1.21p"), schematic)


@pytest.mark.parametrize("case, wanted", [
    ("other_cell.spice", "0 subcircuits named colpitts"),
    ("other_ports.spice", "has ports vdd vcc vss outp outn"),
])
def test_a_netlist_without_the_block_is_refused(case, wanted):
    with pytest.raises(pexshift.ShiftError, match=wanted):
        pexshift.check_block((CASES / case).read_text(), "the extracted netlist")


# LATE FREQUENCY
def ring(folder, amplitude, name="osc.raw", stop=250e-9):
    time = np.linspace(0, stop, int(stop / 2.5e-12) + 1)
    differential = amplitude(time) * np.sin(2 * np.pi * 2e9 * time)
    return write_raw(folder / name, time, {"v(outp)": 0.6 + differential / 2, "v(outn)": 0.6 - differential / 2})


def test_late_frequency_of_a_running_tank(tmp_path):
    # a growing swing is still read, once it is above the floor
    raw = ring(tmp_path, lambda time: 0.05 + 0.5 * time / 250e-9)
    read = 2e9 * 2.5e-12 * math.pi
    assert pexshift.late_frequency(raw, 50e-9, 0.1) == pytest.approx(math.tan(read) / read * 2.0, rel=1e-5)


@pytest.mark.parametrize("amplitude, wanted", [
    (lambda time: 0.02 + 0.3 * (time > 220e-9), "swings 20 mV, under the 100 mV"),
    (lambda time: 0.3 * (time < 200e-9), "whole periods"),
])
def test_late_frequency_refuses_a_tank_not_yet_or_no_longer_running(tmp_path, amplitude, wanted):
    with pytest.raises(pexshift.ShiftError, match=wanted):
        pexshift.late_frequency(ring(tmp_path, amplitude), 50e-9, 0.1)


def test_late_frequency_refuses_a_short_garbled_or_missing_raw(tmp_path):
    short = ring(tmp_path, lambda time: np.full_like(time, 0.2), "short.raw", stop=40e-9)
    with pytest.raises(pexshift.ShiftError, match="shorter than the 50 ns window"):
        pexshift.late_frequency(short, 50e-9, 0.1)
    garbled = ring(tmp_path, lambda time: np.full_like(time, 0.2))
    garbled.write_bytes(garbled.read_bytes()[:1500])
    with pytest.raises(pexshift.ShiftError, match="osc.raw"):
        pexshift.late_frequency(garbled, 50e-9, 0.1)
    with pytest.raises(pexshift.ShiftError, match="none.raw: no such file"):
        pexshift.late_frequency(tmp_path / "none.raw", 50e-9, 0.1)


# COMMAND
def command(folder, netlist, schematic=CASES / "lc_schematic.spice", *options, **given):
    environment = {**os.environ, "SIGNOFF_HEADER": str(CASES / "header.spice"), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", **given}
    result = subprocess.run([sys.executable, "-m", "caplib.pexshift", "--schematic", str(schematic), *options],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    printed = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        printed[name] = float(value)
    return result, printed


def refused(result, printed, wanted):
    assert result.returncode != 0
    assert not printed
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("pex_shift: ") and wanted in lines[0], result.stderr


def test_command_on_two_ideal_tanks_against_the_closed_form(tmp_path):
    result, printed = command(tmp_path, CASES / "lc_extracted.spice")
    assert result.returncode == 0, result.stderr
    assert list(printed) == ["freq_ghz_schematic", "freq_ghz_extracted", "freq_shift_pct"]
    assert printed["freq_ghz_schematic"] == pytest.approx(lc_ghz(C_NODE), rel=1e-5)
    assert printed["freq_ghz_extracted"] == pytest.approx(lc_ghz(C_EXTRACTED), rel=1e-5)

    # 8.16 % more capacitance is a frequency 1.04 times lower: 1 - 1 / 1.04 = 3.846 %
    assert C_EXTRACTED / C_NODE == pytest.approx(1.04 ** 2, rel=1e-9)
    assert printed["freq_shift_pct"] == pytest.approx(3.8462, abs=1e-3)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["extracted", "schematic"]


def test_command_with_the_tanks_swapped_takes_the_other_reference(tmp_path):
    result, printed = command(tmp_path, CASES / "lc_schematic.spice", CASES / "lc_extracted.spice")
    assert result.returncode == 0, result.stderr

    # the extracted tank now runs 1.04 times faster than the schematic: 4 %
    assert printed["freq_shift_pct"] == pytest.approx(4.0, abs=1e-3)


def test_command_refuses_the_schematic_as_the_extracted_netlist(tmp_path):
    refused(*command(tmp_path, CASES / "lc_handed.spice"), "holds the schematic's own cells")
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("netlist, schematic, wanted", [
    (CASES / "none.spice", CASES / "lc_schematic.spice", "none.spice: cannot be read"),
    (CASES / "lc_extracted.spice", CASES / "none.spice", "none.spice: cannot be read"),
    (CASES / "other_cell.spice", CASES / "lc_schematic.spice", "the extracted netlist: the netlist holds 0"),
    (CASES / "lc_extracted.spice", CASES / "other_ports.spice", "the schematic: colpitts has ports"),
])
def test_command_refuses_a_missing_or_wrong_netlist(tmp_path, netlist, schematic, wanted):
    refused(*command(tmp_path, netlist, schematic), wanted)


def test_command_refuses_a_run_without_signoff(tmp_path):
    refused(*command(tmp_path, CASES / "lc_extracted.spice", SIGNOFF_DIR=""), "SIGNOFF_DIR is not set")


def test_command_refuses_a_tank_that_does_not_ring(tmp_path):
    refused(*command(tmp_path, CASES / "lc_dead.spice"), "case extracted")
    result, printed = command(tmp_path / "swapped", CASES / "lc_extracted.spice", CASES / "lc_dead.spice")
    refused(result, printed, "case schematic")
    assert "whole periods" in result.stderr


def test_command_refuses_a_run_that_writes_no_raw(tmp_path):
    deck = tmp_path / "silent.sp"
    deck.write_text((ROOT / "benches" / "colpitts" / "osc.sp").read_text().replace("write osc.raw", "* no write"))
    result, printed = command(tmp_path / "run", CASES / "lc_extracted.spice", CASES / "lc_schematic.spice",
                              "--deck", str(deck))
    refused(result, printed, "osc.raw: no such file")
