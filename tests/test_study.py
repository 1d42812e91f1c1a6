import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from caplib.sizing import colpitts, study
from caplib.sizing.study import Job, Outcome

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "study"
DESIGN = ROOT / "designs" / "colpitts.toml"
CORNERS = ["tt", "slow_hot", "fast_cold"]

FREQUENCY = 2.0e9
AMPLITUDE = 0.175
STOP = 0.5e-6


# SYNTHETIC RUNS
def write_raw(path, time, vectors):
    """An ngspice binary raw file of one transient plot."""
    names = ["time", *vectors]
    kinds = ["time"] + ["current" if name.startswith("i(") else "voltage" for name in vectors]
    header = ("Title: colpitts stand-in\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(time)}\nVariables:\n"
              + "".join(f"\t{index}\t{name}\t{kind}\n" for index, (name, kind) in enumerate(zip(names, kinds)))
              + "Binary:\n")
    data = np.column_stack([time, *vectors.values()]).astype("<f8")
    Path(path).write_bytes(header.encode("ascii") + data.tobytes())
    return path


def oscillation_raw(path, amplitude):
    """outp and outn swinging from 30 ns on, after the startup bench's turn-on at 20.5 ns."""
    time = np.linspace(0, STOP, 50001)
    swing = np.where(time >= 30e-9, amplitude, 0.0) * np.sin(2 * np.pi * FREQUENCY * time)
    current = np.full_like(time, -1.2e-3)
    return write_raw(path, time, {"v(outp)": 0.9 + swing / 2, "v(outn)": 0.9 - swing / 2, "i(vcc)": current})


def outcome(bench, corner, itail, amp=AMPLITUDE * 1e3, settled=1, freq=2.0, note=""):
    if bench == "startup":
        return Outcome(Job(bench, corner, itail), {"startup_us": 0.8}, note)
    return Outcome(Job(bench, corner, itail),
                   {"freq_ghz": freq, "amp_mv": amp, "icore_ma": 1.2, "settled": settled}, note)


def sweep(amplitudes, settled=(1, 1, 1, 1, 1), quiet=()):
    return [outcome("osc", "tt", current, amp, flag, None if current in quiet else 2.0)
            for current, amp, flag in zip(study.SWEEP_MA, amplitudes, settled)]


def failing(verdicts):
    return {step.job.itail_ma: reasons for step, reasons in verdicts if reasons}


# JOB LIST
def test_job_list():
    jobs = study.plan(CORNERS, 0.6)
    assert len(jobs) == len(set(jobs)) == 14
    assert {job for job in jobs if job.bench == "startup"} == {Job("startup", name, 0.6) for name in CORNERS}
    assert {(job.corner, job.itail_ma) for job in jobs if job.bench == "osc"} == (
        {(name, 0.6) for name in CORNERS}
        | {(name, current) for name in ("tt", "slow_hot") for current in (0.2, 0.3, 0.4, 0.5)})
    assert len({job.name for job in jobs}) == 14


def test_job_list_needs_the_sweep_corners():
    with pytest.raises(study.StudyError, match="slow_hot"):
        study.plan(["tt", "fast_cold"], 0.6)


# SWEEP JUDGEMENT
def test_rising_amplitude_passes():
    assert failing(study.judge_sweep(sweep([120, 140, 160, 170, 175]))) == {}


@pytest.mark.parametrize("fall", range(1, 5))
@pytest.mark.parametrize("order", [1, -1], ids=["rising_order", "falling_order"])
def test_a_fall_fails_and_names_its_step(fall, order):
    amplitudes = [120, 140, 160, 170, 175]
    amplitudes[fall] = amplitudes[fall - 1] - 5
    failed = failing(study.judge_sweep(sweep(amplitudes)[::order]))
    assert list(failed) == [study.SWEEP_MA[fall]]
    assert f"at {study.SWEEP_MA[fall - 1]:g} mA" in failed[study.SWEEP_MA[fall]][0]


def test_equal_neighbours_fail():
    failed = failing(study.judge_sweep(sweep([120, 140, 140, 170, 175])))
    assert list(failed) == [0.4]


def test_unsettled_step_fails():
    failed = failing(study.judge_sweep(sweep([120, 140, 160, 170, 175], settled=(1, 1, 1, 0, 1))))
    assert failed == {0.5: ["not settled"]}


def test_step_without_oscillation_fails_and_stays():
    verdicts = study.judge_sweep(sweep([0.01, 140, 160, 170, 175], settled=(0, 1, 1, 1, 1), quiet=(0.2,)))
    assert len(verdicts) == 5
    assert failing(verdicts) == {0.2: ["no oscillation"]}


def test_quiet_osc_run_gives_figures(tmp_path):
    figures, note = study.osc_figures(oscillation_raw(tmp_path / "osc.raw", 0.0))
    assert figures["freq_ghz"] is None and figures["amp_mv"] == 0 and figures["settled"] == 0
    assert figures["icore_ma"] == pytest.approx(1.2)
    assert note.startswith("no oscillation, 0 whole periods")


# REPORT
def synthetic_result():
    runs = {job: outcome(job.bench, job.corner, job.itail_ma) for job in study.plan(CORNERS, 0.6)}
    runs[Job("startup", "slow_hot", 0.6)] = Outcome(Job("startup", "slow_hot", 0.6), {"startup_us": 100.0},
                                                    "not settled, the positive peaks drift 3 %")
    for current, amp in zip(study.SWEEP_MA, [0.02, 150, 140, 170, 175]):
        quiet = current == 0.2
        runs[Job("osc", "slow_hot", current)] = outcome("osc", "slow_hot", current, amp, int(not quiet),
                                                        None if quiet else 1.9,
                                                        "no oscillation, 2 whole periods" if quiet else "")
    for current, amp in zip(study.SWEEP_MA, [120, 140, 160, 170, 175]):
        runs[Job("osc", "tt", current)] = outcome("osc", "tt", current, amp)
    design = colpitts.read_design(DESIGN)
    return study.Result(design, (1.7, 2.3), list(runs.values()))


def test_report_of_a_synthetic_result():
    text = study.report(synthetic_result(), "python -m caplib.sizing.study designs/colpitts.toml")
    lines = text.splitlines()
    assert lines[0] == ".. Generated by python -m caplib.sizing.study designs/colpitts.toml; do not edit."
    assert text.count(".. list-table::") == 2
    for job in study.plan(CORNERS, 0.6):
        assert job.label in text
    assert "     - fail: no oscillation" in lines
    assert "     - fail: amplitude 140.000 mV is not above 150.000 mV at 0.3 mA" in lines
    assert lines.count("     - pass") == 8
    assert "- At tt the amplitude rises with the tail current and every step settles." in lines
    assert "- At slow_hot the 0.2 mA step fails: no oscillation." in lines
    assert "- At slow_hot the 0.4 mA step fails: amplitude 140.000 mV is not above 150.000 mV at 0.3 mA." in lines
    assert "- At slow_hot the startup run does not settle in 4 us." in lines
    assert "- startup, slow_hot, 0.6 mA: not settled, the positive peaks drift 3 %." in lines
    assert not re.search(r"\bnan\b|None", text) and str(ROOT) not in text


def test_report_needs_every_step():
    result = synthetic_result()
    result.outcomes = [run for run in result.outcomes if run.job != Job("osc", "tt", 0.4)]
    with pytest.raises(study.StudyError, match="4 of its 5 steps"):
        study.report(result, "python -m caplib.sizing.study designs/colpitts.toml")


# COMMAND
FAKE_NGSPICE = """#!{python}
import os, shutil, sys
from pathlib import Path
# stands in for ngspice -b BENCH.sp in the run's folder
bench = Path(sys.argv[-1]).stem
if Path.cwd().name != os.environ["STUDY_BAD_RUN"]:
    shutil.copy(os.environ["STUDY_GOOD_RAW"], bench + ".raw")
elif os.environ["STUDY_BAD_MODE"] == "garbled":
    shutil.copy(os.environ["STUDY_GARBLED_RAW"], bench + ".raw")
"""


@pytest.mark.parametrize("mode,code", [("none", 0), ("missing", 1), ("garbled", 1)])
def test_bad_raw_file_fails_the_command(tmp_path, mode, code):
    binary = tmp_path / "bin" / "ngspice"
    binary.parent.mkdir()
    binary.write_text(FAKE_NGSPICE.format(python=sys.executable))
    binary.chmod(0o755)
    bad = "osc_slow_hot_0.3mA" if mode != "none" else "no run"
    environment = {**os.environ, "PATH": f"{binary.parent}{os.pathsep}{os.environ['PATH']}",
                   "STUDY_GOOD_RAW": str(oscillation_raw(tmp_path / "good.raw", AMPLITUDE)),
                   "STUDY_GARBLED_RAW": str(CASES / "garbled.raw"),
                   "STUDY_BAD_RUN": bad, "STUDY_BAD_MODE": mode}
    # a stale raw file in the bad run's folder must not be measured
    (tmp_path / "work" / "osc_slow_hot_0.3mA").mkdir(parents=True)
    shutil.copy(tmp_path / "good.raw", tmp_path / "work" / "osc_slow_hot_0.3mA" / "osc.raw")
    report = tmp_path / "study.rst"
    result = subprocess.run([sys.executable, "-m", "caplib.sizing.study", str(DESIGN), "--jobs", "2",
                             "--work", str(tmp_path / "work"), "--report", str(report)],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    assert result.returncode == code, result.stderr
    assert report.exists() == (code == 0)
    if code:
        assert "osc, slow_hot, 0.3 mA gave no figures" in result.stderr
        assert "1 of 14 runs gave no figures" in result.stderr
    else:
        assert report.read_text().splitlines()[0] == (
            ".. Generated by python -m caplib.sizing.study designs/colpitts.toml; do not edit.")
