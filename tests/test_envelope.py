import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from caplib import envelope as env
from caplib import osc
from rawfile import write_raw

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "osc"

FREQUENCY = 2.0123e9
AMPLITUDE = 0.175  # differential, zero to peak
COMMON_MODE = 0.9
ICORE = 1.2e-3
RIPPLE = 0.3e-3
OSC_STOP = 0.5e-6
STARTUP_STOP = 4e-6
ON = 0.5e-6


# SYNTHETIC RUNS
def grid(stop, shortest=2e-12, longest=8e-12, seed=1):
    """A time grid whose every step is drawn at random, as ngspice's step control leaves it."""
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(stop / shortest) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def oscillation(time, upper, lower=None):
    """outp and outn around the common mode, whose difference has the given positive and negative peaks."""
    lower = upper if lower is None else lower
    sine = np.sin(2 * np.pi * FREQUENCY * time)
    difference = np.where(sine >= 0, upper * sine, lower * sine)
    return COMMON_MODE + difference / 2, COMMON_MODE - difference / 2


def core_current(time):
    return -(ICORE + RIPPLE * np.sin(4 * np.pi * FREQUENCY * time + 0.4))


def osc_raw(folder, upper, lower=None, name="osc.raw", drop=()):
    time = grid(OSC_STOP)
    outp, outn = oscillation(time, upper(time), None if lower is None else lower(time))
    vectors = {"v(outp)": outp, "v(outn)": outn, "i(vcc)": core_current(time)}
    return write_raw(Path(folder) / name, time, {key: value for key, value in vectors.items() if key not in drop})


def startup_raw(folder, upper, lower=None, name="startup.raw", stop=STARTUP_STOP):
    time = grid(stop, 5e-12, 15e-12)
    outp, outn = oscillation(time, upper(time), None if lower is None else lower(time))
    return write_raw(Path(folder) / name, time, {"v(outp)": outp, "v(outn)": outn})


def steady(time):
    return np.full_like(time, AMPLITUDE)


def ramp(total, before=OSC_STOP - 195e-9, after=OSC_STOP - 15e-9):
    """Amplitude rising by the fraction total between two times and flat on either side."""
    def amplitude(time):
        return AMPLITUDE * (1 - total * np.clip((after - time) / (after - before), 0, 1))
    return amplitude


def logistic(middle, tau=40e-9):
    """Envelope growing exponentially from ON and levelling off, inside 10 % of its final value from
    middle + tau * ln 9 on."""
    def amplitude(time):
        return np.where(time >= ON, AMPLITUDE / (1 + np.exp(-(time - middle) / tau)), 0.0)
    return amplitude


def settles_at(middle, tau=40e-9):
    return middle + tau * math.log(9)


def post(module, *args, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", f"caplib.{module}", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


# RAW FILES
def test_written_raw_reads_back(tmp_path):
    time = grid(20e-9)
    current = core_current(time)
    write_raw(tmp_path / "run.raw", time, {"v(outp)": time * 2, "VCC#branch": current})
    read_time, waves = env.read_raw(tmp_path / "run.raw", {"icc": ("i(vcc)", "vcc#branch")})
    assert np.array_equal(read_time, time)
    assert np.array_equal(waves["icc"], current)


def test_repeated_time_points_are_dropped(tmp_path):
    time = np.array([0, 1, 2, 2, 3, 4], dtype=float)
    write_raw(tmp_path / "run.raw", time, {"v(outp)": time})
    read_time, waves = env.read_raw(tmp_path / "run.raw", {"outp": "v(outp)"})
    assert list(read_time) == [0, 1, 2, 3, 4] and list(waves["outp"]) == [0, 1, 2, 3, 4]


# CROSSINGS AND PEAKS
def test_crossings_and_peaks_on_an_uneven_grid():
    time = grid(10e-9)
    wave = 0.3 * np.sin(2 * np.pi * FREQUENCY * time - 1.0)
    crossings = env.rising_crossings(time, wave)
    expected = (1.0 / (2 * np.pi) + np.arange(len(crossings))) / FREQUENCY
    assert np.allclose(crossings, expected, rtol=0, atol=1e-13)
    cycles = env.envelope(time, wave, crossings)
    assert len(cycles) == len(crossings) - 1
    assert np.allclose(cycles.upper, 0.3, rtol=1e-5) and np.allclose(cycles.lower, -0.3, rtol=1e-5)
    assert np.allclose(cycles.upper_time - cycles.start, 0.25 / FREQUENCY, rtol=0, atol=1e-14)


def test_frequency_needs_whole_periods():
    time = grid(20e-9)
    wave = np.sin(2 * np.pi * FREQUENCY * time)
    assert env.frequency(time, wave, 0) == pytest.approx(FREQUENCY, rel=1e-6)
    with pytest.raises(env.WaveformError, match="whole periods"):
        env.frequency(time, wave, 20e-9 - 4e-9)


def test_settling_time_to_the_band_edge():
    time = np.arange(6.0)
    values = np.array([0.0, 0.5, 0.8, 0.95, 1.02, 1.0])
    assert env.settling_time(time, values, 1.0, 0.1) == pytest.approx(2 + 0.1 / 0.15)
    assert env.settling_time(time, np.ones(6), 1.0, 0.1) == 0
    assert env.settling_time(time, values[::-1], 1.0, 0.1) is None


# GROWTH RATE
@pytest.mark.parametrize("sigma,start,kwargs", [
    (3e7, 1e-5, {"levels": (1e-3, 1e-1)}),
    (-3e7, 0.2, {"window": (50e-9, 300e-9)}),
])
def test_growth_rate_of_an_exponential_envelope(sigma, start, kwargs):
    time = grid(OSC_STOP)
    wave = start * np.exp(sigma * time) * np.sin(2 * np.pi * FREQUENCY * time)
    cycles = env.envelope(time, wave)
    assert env.growth_rate(cycles.time, cycles.amplitude, **kwargs) == pytest.approx(sigma, rel=0.01)


def test_growth_rate_needs_points():
    with pytest.raises(env.WaveformError, match="fit"):
        env.growth_rate([0, 1e-9, 2e-9], [1, 2, 4], levels=(1.5, 3))


# OSC POST
def test_osc_of_a_steady_sine(tmp_path):
    result = figures(post("osc", osc_raw(tmp_path, steady)))
    assert result["freq_ghz"] == pytest.approx(FREQUENCY / 1e9, rel=5e-4)
    assert result["amp_mv"] == pytest.approx(AMPLITUDE * 1e3, rel=5e-4)
    assert result["icore_ma"] == pytest.approx(ICORE * 1e3, rel=5e-4)
    assert result["settled"] == 1


def test_osc_reads_the_signoff_folder(tmp_path):
    osc_raw(tmp_path, steady)
    result = post("osc", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert re.fullmatch(r"freq_ghz = \S+\nfreq_read_ghz = \S+\namp_mv = \S+\nicore_ma = \S+\nsettled = 1\n",
                        result.stdout)


def test_osc_accepts_the_branch_name(tmp_path):
    time = grid(OSC_STOP)
    outp, outn = oscillation(time, steady(time))
    write_raw(tmp_path / "osc.raw", time, {"V(OUTP)": outp, "v(outn)": outn, "Vcc#branch": core_current(time)})
    assert figures(post("osc", tmp_path / "osc.raw"))["icore_ma"] == pytest.approx(ICORE * 1e3, rel=5e-4)


# TRAPEZOID CORRECTION
def test_the_correction_of_a_uniform_step_inverts_the_trapezoid_rule():
    time = np.arange(0, 100e-9, 20e-12)
    true = 2.0e9
    read = math.atan(math.pi * true * 20e-12) / (math.pi * 20e-12)
    assert read / true == pytest.approx(1 - (2 * math.pi * true * 20e-12) ** 2 / 12, rel=1e-4)
    assert osc.trapezoid_frequency(time, 10e-9, 90e-9, read) == pytest.approx(true, rel=1e-9)


def test_the_correction_weights_each_step_by_its_cube():
    # 10 and 30 ps in turn: sum h^3 / sum h = (1000 + 27000) / 40 = 700 ps^2
    time = np.cumsum(np.tile([10e-12, 30e-12], 2000))
    step = math.sqrt(700) * 1e-12
    expected = math.tan(math.pi * 2e9 * step) / (math.pi * step)
    assert osc.trapezoid_frequency(time, 1e-9, 70e-9, 2e9) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("time,match", [
    (np.array([0.0, 1e-9]), "no run of time steps"),
    (np.array([0.0, 1e-9, 1e-9, 2e-9]), "no run of time steps"),
    (np.arange(0, 100e-9, 150e-12), "too coarse"),
])
def test_the_correction_refuses_a_window_it_cannot_use(time, match):
    with pytest.raises(osc.OscError, match=match):
        osc.trapezoid_frequency(time, 0, 1, 2e9)


@pytest.fixture(scope="module")
def lc_runs(tmp_path_factory):
    """An ideal LC tank rung from an initial voltage, run by ngspice at 5 and at 40 ps."""
    binary = shutil.which("ngspice")
    if binary is None:
        pytest.fail("ngspice is needed for the tank runs")
    runs = {}
    for step in ("5p", "40p"):
        folder = tmp_path_factory.mktemp(f"lc{step}")
        (folder / "lc.sp").write_text(
            "ideal LC tank\nL1 a 0 12.69n\nC1 a 0 0.5p\n.ic v(a)=0.1\n"
            f".control\ntran {step} 60n 0 {step} uic\nwrite lc.raw v(a)\n.endc\n.end\n")
        result = subprocess.run([binary, "-b", "lc.sp"], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "OMP_NUM_THREADS": "1"})
        if result.returncode != 0:
            pytest.fail(f"ngspice failed:\n{result.stdout}{result.stderr}")
        time, waves = env.read_raw(folder / "lc.raw", {"a": "v(a)"})
        crossings = env.rising_crossings(time, waves["a"])
        first, last, periods = env.whole_periods(crossings, 10e-9)
        read = periods / (last - first)
        runs[step] = (read, osc.trapezoid_frequency(time, first, last, read))
    return runs


def test_the_correction_against_the_tank_and_a_fine_step(lc_runs):
    # second simulation: 40 ps corrected must land on 5 ps corrected and on 1 / (2 pi sqrt(LC))
    tank = 1 / (2 * math.pi * math.sqrt(12.69e-9 * 0.5e-12))
    coarse_read, coarse = lc_runs["40p"]
    fine_read, fine = lc_runs["5p"]
    assert coarse_read / tank == pytest.approx(1 - (2 * math.pi * tank * 40e-12) ** 2 / 12, abs=1e-3)
    assert coarse == pytest.approx(tank, rel=2e-4)
    assert fine == pytest.approx(tank, rel=2e-4)
    assert fine_read < fine and coarse_read < fine_read


def drifting_per_100ns(fraction):
    def amplitude(time):
        return AMPLITUDE * (1 + fraction * (time - OSC_STOP) / 100e-9)
    return amplitude


def settling_late(time):
    return AMPLITUDE * (1 + 0.03 / (1 + np.exp((time - (OSC_STOP - 120e-9)) / 3e-9)))


@pytest.mark.parametrize("upper,lower,settled", [
    (drifting_per_100ns(0.008), None, 0),
    (settling_late, None, 0),
    (ramp(0.0099), None, 1),
    (ramp(0.0101), None, 0),
    (ramp(0.016), steady, 0),
    (steady, ramp(0.016), 0),
], ids=["drift_0.8pct_per_100ns", "settles_in_last_100ns", "drift_0.99pct", "drift_1.01pct",
        "positive_drifts", "negative_drifts"])
def test_osc_settled(tmp_path, upper, lower, settled):
    result = post("osc", osc_raw(tmp_path, upper, lower))
    assert figures(result)["settled"] == settled
    assert ("drifts" in result.stderr) == (settled == 0)


# STARTUP POST
def startup_us(result):
    return figures(result)["startup_us"]


def test_startup_of_an_exponential_start(tmp_path):
    raw = startup_raw(tmp_path, logistic(1.5e-6))
    expected = (settles_at(1.5e-6) - ON) * 1e6
    assert startup_us(post("startup", "--on", ON, raw)) == pytest.approx(expected, abs=1e6 / FREQUENCY)


def test_startup_reads_the_signoff_folder(tmp_path):
    startup_raw(tmp_path, logistic(1.5e-6))
    result = post("startup", "--on", "5e-07", folder=tmp_path)
    assert re.fullmatch(r"startup_us = \S+\n", result.stdout) and result.returncode == 0


@pytest.mark.parametrize("upper_middle,lower_middle", [(1.5e-6, 2.0e-6), (2.0e-6, 1.5e-6)],
                         ids=["negative_late", "positive_late"])
def test_startup_waits_for_the_later_side(tmp_path, upper_middle, lower_middle):
    raw = startup_raw(tmp_path, logistic(upper_middle), logistic(lower_middle))
    expected = (settles_at(2.0e-6) - ON) * 1e6
    assert startup_us(post("startup", "--on", ON, raw)) == pytest.approx(expected, abs=1e6 / FREQUENCY)


def growing(time):
    return np.where(time >= ON, 1e-6 * np.exp(3e6 * (time - ON)), 0.0)


def squegging(time):
    return np.where(time >= ON, AMPLITUDE * (0.5 - 0.5 * np.cos(2 * np.pi * (time - ON) / 300e-9)) ** 3, 0.0)


def silent(time):
    return np.zeros_like(time)


def late_drift(total):
    """A settled start whose envelope rises by the fraction total across the last 200 ns."""
    def amplitude(time):
        rise = np.clip((time - (STARTUP_STOP - 200e-9)) / 200e-9, 0, 1)
        return logistic(1.5e-6)(time) * (1 + total * rise)
    return amplitude


@pytest.mark.parametrize("total,settles", [(0.0098, True), (0.0102, False)])
def test_startup_drift_limit(tmp_path, total, settles):
    # the 1 % drift limit: just inside gives a time, just past gives the never-settled figure
    result = post("startup", "--on", ON, startup_raw(tmp_path, late_drift(total)))
    assert (startup_us(result) < 100) == settles, result.stderr
    if not settles:
        assert "drift" in result.stderr


@pytest.mark.parametrize("upper,reason", [(growing, "drift"), (squegging, "drift"), (silent, "oscillate")])
def test_startup_not_settled(tmp_path, upper, reason):
    result = post("startup", "--on", ON, startup_raw(tmp_path, upper))
    assert startup_us(result) == 100
    assert reason in result.stderr


# BAD INPUT
@pytest.fixture(scope="module")
def ngspice_raw(tmp_path_factory):
    """A steady oscillation written by ngspice itself."""
    binary = shutil.which("ngspice")
    if binary is None:
        pytest.fail("ngspice is needed for a raw file written by ngspice itself")
    folder = tmp_path_factory.mktemp("ngspice")
    sine = f"sin(2*pi*{FREQUENCY}*time)"
    (folder / "osc.sp").write_text(
        "osc bench stand-in\n"
        "Vcc vcc 0 1.2\n"
        f"Bp outp 0 v={COMMON_MODE}+{AMPLITUDE / 2}*{sine}\n"
        f"Bn outn 0 v={COMMON_MODE}-{AMPLITUDE / 2}*{sine}\n"
        f"Bcore vcc 0 i={ICORE}+{RIPPLE}*sin(4*pi*{FREQUENCY}*time+0.4)\n"
        ".control\ntran 5p 0.5u\nwrite osc.raw v(outp) v(outn) vcc#branch\n.endc\n.end\n")
    result = subprocess.run([binary, "-b", "osc.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    if result.returncode != 0 or not (folder / "osc.raw").is_file():
        pytest.fail(f"ngspice failed:\n{result.stdout}{result.stderr}")
    return folder / "osc.raw"


def test_osc_of_an_ngspice_run(ngspice_raw):
    result = figures(post("osc", ngspice_raw))
    assert result["freq_ghz"] == pytest.approx(FREQUENCY / 1e9, rel=5e-4)
    assert result["amp_mv"] == pytest.approx(AMPLITUDE * 1e3, rel=5e-4)
    assert result["icore_ma"] == pytest.approx(ICORE * 1e3, rel=5e-4)
    assert result["settled"] == 1


def refused(result, match):
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and match in result.stderr, result.stderr


def truncated(source, target):
    data = Path(source).read_bytes()
    target.write_bytes(data[:len(data) // 2])
    return target


@pytest.mark.parametrize("case", ["missing", "garbled", "bad_header", "truncated", "truncated_ngspice",
                                  "no_outn", "no_current", "nan", "too_short", "slow", "silent"])
def test_osc_refuses(tmp_path, ngspice_raw, case):
    raw = tmp_path / "osc.raw"
    if case in ("garbled", "bad_header"):
        raw = CASES / f"{case}.raw"
    elif case == "truncated":
        truncated(osc_raw(tmp_path, steady, name="whole.raw"), raw)
    elif case == "truncated_ngspice":
        truncated(ngspice_raw, raw)
    elif case == "no_outn":
        osc_raw(tmp_path, steady, drop=["v(outn)"])
    elif case == "no_current":
        osc_raw(tmp_path, steady, drop=["i(vcc)"])
    elif case == "nan":
        time = grid(OSC_STOP)
        outp, outn = oscillation(time, steady(time))
        outn[len(time) // 2] = np.nan
        write_raw(raw, time, {"v(outp)": outp, "v(outn)": outn, "i(vcc)": core_current(time)})
    elif case == "too_short":
        time = grid(150e-9)
        outp, outn = oscillation(time, steady(time))
        write_raw(raw, time, {"v(outp)": outp, "v(outn)": outn, "i(vcc)": core_current(time)})
    elif case == "slow":
        time = grid(OSC_STOP)
        outp = COMMON_MODE + 0.1 * np.sin(2 * np.pi * 30e6 * time)
        write_raw(raw, time, {"v(outp)": outp, "v(outn)": 2 * COMMON_MODE - outp, "i(vcc)": core_current(time)})
    elif case == "silent":
        osc_raw(tmp_path, silent)
    match = {"missing": "no such file", "garbled": "not a readable", "bad_header": "not a readable",
             "truncated": "not a readable", "truncated_ngspice": "not a readable", "no_outn": "no v(outn)",
             "no_current": "no i(vcc) or vcc#branch", "nan": "NaN", "too_short": "shorter",
             "slow": "whole periods", "silent": "whole periods"}[case]
    refused(post("osc", raw), match)


def test_osc_without_raw_or_folder():
    refused(post("osc"), "SIGNOFF_DIR")


@pytest.mark.parametrize("on,match", [("abc", "not a number"), ("nan", "not a finite"), ("3.9e-6", "not inside"),
                                      ("-1e-6", "not inside")])
def test_startup_refuses_a_bad_turn_on(tmp_path, on, match):
    refused(post("startup", f"--on={on}", startup_raw(tmp_path, logistic(1.5e-6))), match)


@pytest.mark.parametrize("case", ["missing", "garbled", "no_outn"])
def test_startup_refuses_a_bad_raw(tmp_path, case):
    raw = {"missing": tmp_path / "startup.raw", "garbled": CASES / "garbled.raw"}.get(case)
    if case == "no_outn":
        time = grid(STARTUP_STOP, 5e-12, 15e-12)
        raw = write_raw(tmp_path / "startup.raw", time, {"v(outp)": np.sin(2 * np.pi * FREQUENCY * time)})
    refused(post("startup", "--on", ON, raw), {"missing": "no such file", "garbled": "not a readable",
                                               "no_outn": "no v(outn)"}[case])


def test_startup_refuses_a_run_already_settled_before_turn_on(tmp_path):
    refused(post("startup", "--on", 2e-6, startup_raw(tmp_path, logistic(1.0e-6), stop=6e-6)), "before --on")


@pytest.mark.parametrize("on,accepted", [(0.5e-6, True), (0.51e-6, False)])
def test_startup_needs_three_and_a_half_us_after_turn_on(tmp_path, on, accepted):
    # the synthetic run ends at 4 us
    result = post("startup", "--on", on, startup_raw(tmp_path, logistic(1.5e-6)))
    if accepted:
        assert result.returncode == 0, result.stderr
    else:
        refused(result, "after --on")
