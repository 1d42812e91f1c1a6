import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from caplib import ngspice
from caplib.primitives.res_string import res_string
from caplib.sizing import detector

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "colpitts.toml"
CASES = Path(__file__).parent / "cases" / "detector"


def edited(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new))
    return path


# DESIGN FILE
def test_design_reads():
    design = detector.read_design(DESIGN)
    assert design.target == pytest.approx(0.175) and design.samples >= 20
    assert design.budget == pytest.approx(4e-3) and design.amplifier_sigma == pytest.approx(0.7e-3)
    assert design.reference.segments == design.cells["detector_reference"]["segments"]
    assert detector.window(design.limits) == (pytest.approx(0.150), pytest.approx(0.200))


@pytest.mark.parametrize("text,wanted", [
    (None, "cannot be read"),
    ("[detector\nfollowers = 4\n", "not valid TOML"),
    ('kit = "ihp-sg13g2"\n[detector]\nfollowers = 4\n', r"needs a \[detector\] and a \[detector.sizing\]"),
])
def test_bad_design_files_fail(tmp_path, text, wanted):
    path = tmp_path / "design.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(detector.SizingError, match=wanted):
        detector.read_design(path)


@pytest.mark.parametrize("old,new,wanted", [
    ("followers = 4 ", "followers = 4\nspare = 1 ", r"unknown keys \['spare'\]"),
    ("hold_l = 36.0", "", r"lacks \['hold_l'\]"),
    ("samples = 20", "", r"lacks \['samples'\]"),
    ("followers = 4 ", 'followers = "4" ', "followers must be a whole number"),
    ("followers = 4 ", "followers = 0 ", "followers must be a whole number of at least 1"),
    ("target_mv = 175.0", "target_mv = nan", "target_mv must be a finite number"),
    ("reference_ptat = 3 ", "reference_ptat = -1 ", "reference_ptat must be a whole number"),
    ('name = "detector_reference"', 'name = "detector_other"', "needs a res_string"),
    ("slow_hot = -0.30, ", "", "one offset for each corner"),
    ("slow_hot = -0.30, ", "slow_hot = -0.30, hot = 1.0, ", "one offset for each corner"),
    ("slow_hot = -0.30, ", 'slow_hot = "-0.30", ', "amplifier_offset_mv slow_hot must be a finite number"),
])
def test_garbled_design_keys_fail(tmp_path, old, new, wanted):
    with pytest.raises(detector.SizingError, match=wanted):
        detector.read_design(edited(tmp_path, old, new))


def test_a_reference_without_units_fails(tmp_path):
    path = edited(tmp_path, "reference_ptat = 3 ", "reference_ptat = 0 ")
    text = path.read_text()
    ctat = next(line for line in text.splitlines() if line.startswith("reference_ctat ="))
    path.write_text(text.replace(ctat, "reference_ctat = 0"))
    with pytest.raises(detector.SizingError, match="neither PTAT nor CTAT"):
        detector.read_design(path)


def test_window_needs_the_amplitude_row():
    with pytest.raises(detector.SizingError, match="no amplitude row"):
        detector.window(CASES / "no_amplitude_row.toml")
    with pytest.raises(detector.SizingError, match="cannot be read"):
        detector.window(CASES / "missing.toml")


# TEMPLATE
def test_template_counts_and_ports():
    design = detector.read_design(DESIGN)
    text = detector.render(detector.DETECTOR, detector.DETECTOR, detector.PORTS, "detector", design.table)
    lines = text.splitlines()
    followers = design.table["followers"]
    assert sum(line.startswith("XQP") for line in lines) == followers
    assert sum(line.startswith("XQN") for line in lines) == followers
    assert sum(line.startswith("XQR") for line in lines) == design.table["replica_followers"]
    assert sum("sg13_lv_pmos" in line for line in lines) == detector.psp_count(design.table) == 2
    without = dict(design.table, reference_ptat=0)
    text = detector.render(detector.DETECTOR, detector.DETECTOR, detector.PORTS, "detector", without)
    assert "pptat vdd vdd sg13_lv_pmos" not in text and "pctat vdd vdd sg13_lv_pmos" in text


def test_template_missing_a_key_fails():
    design = detector.read_design(DESIGN)
    table = {key: value for key, value in design.table.items() if key != "hold_w"}
    with pytest.raises(detector.SizingError, match="hold_w"):
        detector.render(detector.DETECTOR, detector.DETECTOR, detector.PORTS, "detector", table)


# BESSEL LAW
@pytest.mark.parametrize("temperature", [-40, 27, 125])
def test_bessel_law_for_a_small_swing(temperature):
    # ln I0(x) = x^2/4 - x^4/64 + ...
    thermal = detector.thermal_voltage(temperature)
    side = 2e-3 / thermal
    wanted = thermal * (side ** 2 / 4 - side ** 4 / 64)
    assert detector.bessel_level(4e-3, temperature) == pytest.approx(wanted, rel=1e-4)


def test_bessel_law_falls_with_temperature():
    levels = [detector.bessel_level(0.175, temperature) for temperature in (-40, 27, 125)]
    assert levels[0] > levels[1] > levels[2]
    assert (levels[2] - levels[0]) / 165 == pytest.approx(-77e-6, abs=5e-6)


def test_bessel_law_is_finite_far_past_vt():
    thermal = detector.thermal_voltage(27)
    assert detector.bessel_level(2.0, 27) == pytest.approx(1.0 - thermal / 2 * math.log(2 * math.pi / thermal),
                                                           abs=1e-4)


# SELECTION ON MADE-UP CHARACTERISTICS
def made_up(name, temperature, offset, ptat=5e-6, ctat=5e-6, segment=50.0):
    amplitude = np.array([0.135, 0.150, 0.165, 0.175, 0.185, 0.200, 0.215])
    level = 0.45 * (amplitude - 0.175) + offset
    corner = ngspice.Corner(name, "tt", 1.2, temperature)
    return detector.Characteristic(
        corner=corner, reference=detector.Reference(1, 6, 24), amplitude=amplitude, level=level,
        drop=offset, ptat=ptat, ctat=ctat, segment=segment, det=0.45, replica=0.40,
        det_resistance=1e3, ref_resistance=1.5e3, replica_shift=0.0, base_capacitance=15e-15, base_resistance=50e3)


def test_select_lands_every_corner_on_the_target():
    # 1 PTAT and 6 CTAT units through 24 segments of 50 Ohm give 42 mV exactly
    states = [made_up("a", 27, 0.042), made_up("b", 125, 0.042), made_up("c", -40, 0.042)]
    pick = detector.select(states, 0.175, 3, 12, 40)
    assert pick.segments * 50.0 * (pick.ptat + pick.ctat) * 5e-6 == pytest.approx(0.042)
    assert detector.error_of(detector.predicted(states, pick), 0.175) < 1e-9
    # of the exact ones, the fewest units and then the fewest segments
    assert pick == detector.Reference(0, 6, 28)


def test_select_follows_the_corner_currents():
    # PTAT rises and CTAT falls with temperature, so only one mix holds both corners
    cold = made_up("cold", -40, 0.042, ptat=4e-6, ctat=6e-6)
    hot = made_up("hot", 125, 0.042, ptat=6e-6, ctat=4e-6)
    pick = detector.select([cold, hot], 0.175, 6, 6, 40)
    assert pick.ptat == pick.ctat


@pytest.mark.parametrize("order", [1, -1])
def test_error_is_the_worst_corner_in_either_order(order):
    amplitudes = dict(list({"a": 0.170, "b": 0.181, "c": 0.176}.items())[::order])
    assert detector.error_of(amplitudes, 0.175) == pytest.approx(0.006)


@pytest.mark.parametrize("order", [1, -1])
def test_select_takes_the_smaller_worst_corner_in_either_order(order):
    # a tilt between corners leaves a residue that no reference removes; the pick halves it
    states = [made_up("a", 27, 0.040), made_up("b", 27, 0.044)][::order]
    pick = detector.select(states, 0.175, 0, 12, 40)
    amplitudes = detector.predicted(states, pick)
    assert max(amplitudes.values()) - 0.175 == pytest.approx(0.175 - min(amplitudes.values()), abs=0.5e-3)


def test_off_grid_reference_is_not_picked():
    states = [made_up("a", 27, 0.042)]
    assert detector.predicted(states, detector.Reference(1, 6, 40))["a"] is None
    with pytest.raises(detector.SizingError, match="no reference on the grid"):
        detector.select(states, 0.175, 0, 1, 2)


def test_another_reference_current_moves_the_replica():
    # More current into ref leaves less to the replica's followers, so their output rises, here
    # 2.5 mV for 5 uA, and det minus it falls
    state = made_up("a", 27, 0.042)
    state.replica_shift = 500.0
    assert state.settles_at(detector.Reference(1, 6, 24)) == pytest.approx(0.175)
    more = detector.Reference(1, 7, 24)
    plain = detector.settling(state.amplitude, state.level, state.voltage(more))
    assert state.settles_at(more) == pytest.approx(plain + 2.5e-3 / 0.45)


@pytest.mark.parametrize("offset_mv", [2.0, -2.0])
def test_the_amplifier_offset_moves_the_settling_point_by_its_sign(offset_mv):
    # det must stand the offset above ref, so a positive offset needs more swing: 0.45 mV a millivolt
    state = made_up("a", 27, 0.042)
    reference = detector.Reference(1, 6, 24)
    moved = detector.predicted([state], reference, {"a": offset_mv * 1e-3})["a"]
    assert moved == pytest.approx(0.175 + offset_mv * 1e-3 / 0.45)


@pytest.mark.parametrize("order", [1, -1])
def test_select_takes_the_offsets_of_unequal_corners_in_either_order(order):
    # two corners with equal detectors but offsets 4 mV apart: the pick splits the difference
    states = [made_up("a", 27, 0.042), made_up("b", 27, 0.042)][::order]
    offsets = {"a": 0.0, "b": 4e-3}
    pick = detector.select(states, 0.175, 0, 12, 40, offsets)
    amplitudes = detector.predicted(states, pick, offsets)
    assert amplitudes["b"] - amplitudes["a"] == pytest.approx(4e-3 / 0.45)
    assert max(amplitudes.values()) - 0.175 == pytest.approx(0.175 - min(amplitudes.values()), abs=0.5e-3)


def verdict(states, reference, mismatch=None):
    design = detector.read_design(DESIGN)
    design = replace(design, table=dict(design.table, reference_ptat=reference.ptat, reference_ctat=reference.ctat),
                     cells=dict(design.cells, detector_reference=dict(design.cells["detector_reference"],
                                                                      segments=reference.segments)))
    result = detector.Result(design, (0.150, 0.200), "stand-in", reference, states,
                             detector.predicted(states, reference), mismatch or {}, 1)
    return detector.judge(result)


@pytest.mark.parametrize("offset_mv,refused", [
    (-25.1, True), (-24.9, False), (24.9, False), (25.1, True)])
def test_window_limits(offset_mv, refused):
    # the level rises 0.45 mV a millivolt, so the reference sets where the loop settles
    reference = detector.Reference(1, 6, 24)
    states = [made_up("a", 27, 0.042 - 0.45 * offset_mv * 1e-3), made_up("b", 27, 0.042)]
    refusals = verdict(states, reference)
    assert any("outside 150 to 200 mV" in refusal for refusal in refusals) == refused


def test_a_reference_other_than_the_solution_is_refused():
    states = [made_up("a", 27, 0.042)]
    refusals = verdict(states, detector.Reference(1, 6, 24))
    assert not refusals
    design = detector.read_design(DESIGN)
    result = detector.Result(design, (0.150, 0.200), "stand-in", detector.Reference(2, 5, 24), states,
                             detector.predicted(states, detector.Reference(2, 5, 24)), {}, 1)
    assert any("the sizing gives 24 segments with 2 PTAT and 5 CTAT" in text for text in detector.judge(result))


@pytest.mark.parametrize("sigma_mv,refused", [(3.99, False), (4.01, True)])
def test_mismatch_budget(sigma_mv, refused):
    states = [made_up("a", 27, 0.042)]
    refusals = verdict(states, detector.Reference(1, 6, 24), {"amplitude": sigma_mv * 1e-3})
    assert any("mismatch sigma" in refusal for refusal in refusals) == refused


def test_report_proposes_the_solution():
    states = [made_up("a", 27, 0.042)]
    design = detector.read_design(DESIGN)
    solution = detector.Reference(2, 5, 24)
    result = detector.Result(design, (0.150, 0.200), "stand-in", solution, states,
                             detector.predicted(states, solution), {}, 1)
    result.refusals = detector.judge(result)
    text = detector.report(result)
    assert "bias: stand-in" in text
    assert "proposal: [detector] reference_ptat = 2, reference_ctat = 5; detector_reference segments = 24" in text


# UNREADABLE RUNS
def test_unsettled_or_missing_figures_fail():
    copies = [detector.Copy("target", 0.175)]
    lines = [f"{label}_{span}_target = 0.4" for label in ("det", "rep", "ref") for span in ("late", "early")]
    assert detector.settled("\n".join(lines), copies, "tt")["target"]["det"] == 0.4
    with pytest.raises(detector.SizingError, match="has not settled"):
        detector.settled("\n".join(lines).replace("det_early_target = 0.4", "det_early_target = 0.3995"),
                         copies, "tt")
    with pytest.raises(ngspice.NgspiceError, match="rep_late_target"):
        detector.settled("\n".join(line for line in lines if "rep_late" not in line), copies, "tt")


@pytest.mark.parametrize("name,wanted", [("missing.txt", "unreadable"), ("garbled.txt", "unreadable"),
                                         ("short.txt", "expected 100 or more rows")])
def test_unreadable_drive_records_fail(name, wanted):
    with pytest.raises(detector.SizingError, match=wanted):
        detector.base_load(CASES / name, 0.175)


def test_mismatch_header_needs_every_library():
    corner = ngspice.Corner("tt", "tt", 1.2, 27)
    text = ngspice.compose("title\n.end\n", corner)
    swapped = detector.mismatch_text(text)
    assert swapped.count("_mismatch\n") == 4 and "dio_tt\n" in swapped
    with pytest.raises(detector.SizingError, match="names 3 device libraries"):
        detector.mismatch_text("\n".join(line for line in text.splitlines() if "cornerCAP" not in line))


# AGAINST SIMULATION
@pytest.fixture(scope="module")
def detector_build(tmp_path_factory, kit_cache):
    folder = tmp_path_factory.mktemp("detector")
    design = detector.read_design(DESIGN)
    for cell in design.cells.values():
        res_string(**{key: value for key, value in cell.items() if key not in ("kind", "ring")}).write(folder)
    return folder


def test_stale_build_fails(detector_build, tmp_path):
    path = edited(tmp_path, "length = 8.7\nsegments = 4", "length = 8.7\nsegments = 5")
    design = detector.read_design(path)
    with pytest.raises(detector.SizingError, match="not the 5-segment string"):
        detector.testbench(design, detector_build, [detector.Copy("target", 0.175)], design.reference)


def test_bessel_law_against_the_transistor_level_run(detector_build, tmp_path, monkeypatch):
    # The replica's sink is sized for the detector's current density at the target, where the law holds.
    # At tt det settles to 0.1 mV in 15 ns, so the run is cut to 20 ns.
    monkeypatch.setattr(detector, "STOP", 20e-9)
    monkeypatch.setattr(detector, "EARLY", (10e-9, 15e-9))
    monkeypatch.setattr(detector, "LATE", (15e-9, 20e-9))
    design = detector.read_design(DESIGN)
    corner = ngspice.corner_named(design.limits, "tt")
    copies = [detector.Copy("target", design.target)]
    deck = detector.testbench(design, detector_build, copies, design.reference) + detector.control(copies)
    output = ngspice.run(ngspice.compose(deck, corner), tmp_path)
    values = detector.settled(output, copies, "tt")["target"]
    level = values["det"] - values["rep"]
    assert level == pytest.approx(detector.bessel_level(design.target, corner.temp), abs=2e-3)


def test_mismatch_samples_differ(detector_build, tmp_path, monkeypatch):
    monkeypatch.setattr(detector, "STOP", 20e-9)
    monkeypatch.setattr(detector, "EARLY", (10e-9, 15e-9))
    monkeypatch.setattr(detector, "LATE", (15e-9, 20e-9))
    design = detector.read_design(DESIGN)
    design = replace(design, samples=2)
    corner = ngspice.corner_named(design.limits, "tt")
    found = detector.monte_carlo(design, detector_build, tmp_path, design.reference, "stand-in", corner, 0.4)
    assert found["seeds"] == [1, 2] and found["offsets"][0] != found["offsets"][1]
    assert found["amplitude"] > design.amplifier_sigma / 0.4


def test_disabled_detector_draws_nothing(detector_build, tmp_path):
    # en low: the bias takes vbias and the tank to vss and pptat and pctat to vdd
    design = detector.read_design(DESIGN)
    corner = ngspice.corner_named(design.limits, "slow_hot")
    netlist = detector.testbench(design, detector_build, [], design.reference)
    deck = netlist.split("* STAND-IN BIAS")[0] + (
        "Vbias vbias 0 0\nVpp pptat 0 {vdd}\nVpc pctat 0 {vdd}\nVnp nptat 0 0\nVnc nctat 0 0\n"
        "XD vdd 0 en enb vbias vbias vbias det ref pptat pctat nptat nctat colpitts_detector\n")
    deck += netlist[netlist.index("* rppd string"):]
    deck += ".control\nop\necho \"leak = $&i(vdd)\"\n.endc\n.end\n"
    output = ngspice.run(ngspice.compose(deck, corner), tmp_path)
    assert abs(ngspice.figure(output, "leak")) < 50e-9


@pytest.mark.parametrize("bias,wanted", [("block", r"the \[bias\] table is empty"), ("nokit", "unknown bias 'nokit'")])
def test_bias_without_a_design_fails(detector_build, tmp_path, bias, wanted):
    # the bias table's keys moved to a table of another name leave [bias] empty
    design = detector.read_design(edited(tmp_path, "[bias]\n", "[bias]\n[unused]\n"))
    with pytest.raises(detector.SizingError, match=wanted):
        detector.testbench(design, detector_build, [detector.Copy("target", 0.175)], design.reference, bias)
