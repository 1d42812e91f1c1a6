import math

import numpy as np
import pytest

from caplib.sizing import loop

FREQUENCY = np.geomspace(0.1e6, 100e6, 400)


def pole_and_delay(gain, pole, delay, frequency=FREQUENCY):
    return gain / (1 + 1j * frequency / pole) * np.exp(-2j * math.pi * frequency * delay)


def closed_form(gain, pole, delay):
    unity = pole * math.sqrt(gain ** 2 - 1)
    return unity, 180 - math.degrees(math.atan(unity / pole)) - 360 * unity * delay


def delay_for(margin, gain, pole):
    unity, without = closed_form(gain, pole, 0.0)
    return (without - margin) / (360 * unity)


# CROSSOVER
def test_crossover_matches_a_single_pole_with_delay():
    unity, margin = loop.crossover(FREQUENCY, pole_and_delay(8.0, 1e6, 4e-9))
    expected_unity, expected_margin = closed_form(8.0, 1e6, 4e-9)
    assert unity == pytest.approx(expected_unity, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.3)


def test_crossover_of_an_integrator_starts_at_minus_90():
    transfer = 5e6 / (1j * FREQUENCY) * np.exp(-2j * math.pi * FREQUENCY * 5e-9)
    unity, margin = loop.crossover(FREQUENCY, transfer)
    assert unity == pytest.approx(5e6, rel=2e-3)
    assert margin == pytest.approx(90 - 360 * 5e6 * 5e-9, abs=0.3)


@pytest.mark.parametrize("margin, refused", [(59.5, True), (60.5, False)])
def test_margin_just_under_and_over_60(margin, refused):
    gain = loop.loop_gain("tt", FREQUENCY, pole_and_delay(8.0, 1e6, delay_for(margin, 8.0, 1e6)))
    assert gain.margin == pytest.approx(margin, abs=0.3)
    _, refusals = loop.judge([gain], {})
    assert bool(refusals) is refused


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("low_margin_on_high_gain", [True, False])
def test_the_highest_gain_corner_is_judged(order, low_margin_on_high_gain):
    margins = (55.0, 70.0) if low_margin_on_high_gain else (70.0, 55.0)
    high = loop.loop_gain("fast_cold", FREQUENCY, pole_and_delay(12.0, 1e6, delay_for(margins[0], 12.0, 1e6)))
    low = loop.loop_gain("slow_hot", FREQUENCY, pole_and_delay(6.0, 1e6, delay_for(margins[1], 6.0, 1e6)))
    highest, refusals = loop.judge([high, low][::order], {})
    assert highest.corner == "fast_cold"
    assert bool(refusals) is low_margin_on_high_gain


def test_corners_on_other_frequencies_fail():
    one = loop.loop_gain("tt", FREQUENCY, pole_and_delay(8.0, 1e6, 1e-9))
    other = loop.loop_gain("slow_hot", FREQUENCY[::2], pole_and_delay(8.0, 1e6, 1e-9, FREQUENCY[::2]))
    with pytest.raises(loop.LoopError):
        loop.judge([one, other], {})


@pytest.mark.parametrize("transfer", [
    pole_and_delay(0.5, 1e6, 0.0),                                  # under 1 from the start
    np.full(len(FREQUENCY), 3.0 + 0j),                              # never crosses
    np.where(FREQUENCY > 5e6, np.nan, pole_and_delay(8.0, 1e6, 0.0)),
])
def test_crossover_refuses_a_loop_gain_without_a_crossing(transfer):
    with pytest.raises(loop.LoopError):
        loop.crossover(FREQUENCY, transfer)


def test_crossover_refuses_falling_frequencies():
    with pytest.raises(loop.LoopError):
        loop.crossover(FREQUENCY[::-1], pole_and_delay(8.0, 1e6, 0.0))


# TONES
def test_tone_response_recovers_each_tone():
    time = np.arange(0, 700e-9, 10e-12)
    frequencies = [2e6, 6e6, 20e6]
    phasors = [1e-3 * np.exp(0.4j), 2e-3 * np.exp(-1.2j), 0.5e-3 * np.exp(2.5j)]
    wave = 0.44 + 1e-5 * time / time[-1] + 0.02 * np.sin(2 * math.pi * 2e9 * time)
    for frequency, phasor in zip(frequencies, phasors):
        wave += abs(phasor) * np.sin(2 * math.pi * frequency * (time - 200e-9) + np.angle(phasor))
    found = loop.tone_response(time, wave, frequencies, 200e-9)
    assert np.allclose(found, phasors, atol=5e-5)


# SETTLING
def envelope(margin, settle=250e-9, band=0.005, tau=40e-9):
    """A decaying envelope that leaves the band at settle * (1 +- margin)."""
    time = np.arange(1e-9, 500e-9, 0.5e-9)
    size = band * math.exp(settle * (1 + margin) / tau)
    return time, 0.175 * (1 + size * np.exp(-time / tau))


@pytest.mark.parametrize("margin, refused", [(-0.01, False), (0.01, True)])
def test_settling_just_inside_and_outside_250_ns(margin, refused):
    time, amplitude = envelope(margin)
    final, settled = loop.settling(time, amplitude)
    assert final == pytest.approx(0.175, rel=1e-4)
    assert settled == pytest.approx(250e-9 * (1 + margin), rel=2e-3)
    gain = loop.loop_gain("tt", FREQUENCY, pole_and_delay(8.0, 1e6, 0.0))
    _, refusals = loop.judge([gain], {"tt": settled})
    assert bool(refusals) is refused


def test_an_envelope_that_ends_outside_the_band_fails():
    time = np.arange(1e-9, 500e-9, 0.5e-9)
    amplitude = 0.175 * (1 + 0.02 * np.sin(2 * math.pi * time / 30e-9))
    with pytest.raises(loop.LoopError):
        loop.settling(time, amplitude)


@pytest.mark.parametrize("damage", ["nan", "short", "backwards"])
def test_a_garbled_envelope_fails(damage):
    time, amplitude = envelope(0.0)
    if damage == "nan":
        amplitude[100] = np.nan
    elif damage == "short":
        time, amplitude = time[:5], amplitude[:5]
    else:
        time = time[::-1]
    with pytest.raises(loop.LoopError):
        loop.settling(time, amplitude)


# RUNS
@pytest.mark.parametrize("content", [None, b"garbage, not an ngspice raw file\n"])
def test_a_missing_or_garbled_run_fails(tmp_path, content):
    raw = tmp_path / "loop.raw"
    if content is not None:
        raw.write_bytes(content)
    with pytest.raises(loop.LoopError):
        loop.measure_settle("tt", raw)
    with pytest.raises(loop.LoopError):
        loop.envelope_transfer(raw, 90e-6)


# NETLISTS
def test_the_stand_ins_have_the_block_ports():
    loop.check_ports("colpitts_bias", loop.STANDIN_BIAS)
    loop.check_ports("colpitts_detector", loop.STANDIN_DETECTOR)


@pytest.mark.parametrize("text", [
    ".subckt colpitts_bias vdd vss en vbias pptat pctat nptat nctat\n.ends\n",     # enb missing
    ".subckt colpitts_bias vdd vss en enb vbias pptat pctat nctat nptat\n.ends\n",  # swapped
    "* no subcircuit\n",
])
def test_a_neighbour_with_other_ports_fails(text):
    with pytest.raises(loop.LoopError):
        loop.check_ports("colpitts_bias", text)
