"""Zero crossings, per-cycle peaks and envelopes of ngspice transient waveforms."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

MIN_PERIODS = 10


class WaveformError(ValueError):
    """A raw file or waveform that gives no figure."""


# RAW FILES
def read_raw(path, vectors):
    """Time and the named vectors of the transient plot in an ngspice raw file.

    vectors maps a key of the caller's choice to the names the vector may have in the file, so that
    {"icc": ("i(vcc)", "vcc#branch")} finds the source current under either name. Names are matched
    without regard to case. Repeated time points are dropped.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        plot = next((plot for plot in raw.plots
                     if plot.get_plot_name().strip().lower().startswith("transient")), None)
        if plot is None:
            raise WaveformError(f"{path}: no transient analysis in it")
        names = {name.lower(): name for name in plot.get_trace_names()}
        time = np.asarray(plot.get_axis(), dtype=float)
        found = {}
        for key, choices in vectors.items():
            choices = (choices,) if isinstance(choices, str) else tuple(choices)
            name = next((names[choice.lower()] for choice in choices if choice.lower() in names), None)
            if name is None:
                raise WaveformError(f"{path}: no {' or '.join(choices)} in it "
                                    f"(it holds {', '.join(plot.get_trace_names())})")
            found[key] = np.asarray(plot.get_wave(name), dtype=float)
    except WaveformError:
        raise
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror or error})") from None
    except Exception as error:
        # spicelib raises anything from its own exception to AttributeError on a damaged file.
        raise WaveformError(f"{path}: not a readable ngspice raw file ({error})") from None

    if time.ndim != 1 or len(time) < 3:
        raise WaveformError(f"{path}: the transient holds {time.size} points")
    for key, wave in [("time", time), *found.items()]:
        if wave.shape != time.shape:
            raise WaveformError(f"{path}: {key} holds {wave.size} points, time {time.size}")
        if not np.all(np.isfinite(wave)):
            raise WaveformError(f"{path}: {key} holds NaN or infinite samples")

    step = np.diff(time)
    if np.any(step < 0):
        raise WaveformError(f"{path}: time runs backwards at {time[1:][step < 0][0]:.6g} s")
    keep = np.concatenate(([True], step > 0))
    return time[keep], {key: wave[keep] for key, wave in found.items()}


# CROSSINGS
def rising_crossings(time, wave, level=0.0):
    """Times at which the wave rises through level, interpolated linearly between samples."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float) - level
    index = np.flatnonzero((wave[:-1] < 0) & (wave[1:] >= 0))
    fraction = -wave[index] / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def whole_periods(crossings, start, stop=math.inf, min_periods=MIN_PERIODS):
    """First and last rising crossing inside [start, stop] and the number of whole periods between them."""
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    periods = len(inside) - 1
    if periods < min_periods:
        raise WaveformError(f"only {max(periods, 0)} whole periods from {start * 1e9:.6g} ns on, "
                            f"{min_periods} are needed")
    return inside[0], inside[-1], periods


def frequency(time, wave, start, stop=math.inf, min_periods=MIN_PERIODS):
    """Frequency in Hz from the whole periods between rising zero crossings inside [start, stop]."""
    first, last, periods = whole_periods(rising_crossings(time, wave), start, stop, min_periods)
    return periods / (last - first)


def average(time, wave, start, stop):
    """Time-weighted (trapezoid) mean of the wave over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"cannot average over {start:.6g} s to {stop:.6g} s, the run spans "
                            f"{time[0]:.6g} s to {time[-1]:.6g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1])) / 2 / (stop - start))


# PEAKS
def refine_peak(time, wave, index):
    """Time and value of the extreme at sample index, from the parabola through it and its two neighbours."""
    before = time[index - 1] - time[index]
    after = time[index + 1] - time[index]
    rise_before = wave[index - 1] - wave[index]
    rise_after = wave[index + 1] - wave[index]
    determinant = before * after * (after - before)
    slope = (rise_before * after ** 2 - rise_after * before ** 2) / determinant
    curvature = (rise_after * before - rise_before * after) / determinant
    if curvature == 0:
        return time[index], wave[index]
    return time[index] - slope / (2 * curvature), wave[index] - slope ** 2 / (4 * curvature)


@dataclass
class Envelope:
    """One positive and one negative peak for each cycle between consecutive rising crossings."""

    start: np.ndarray  # rising crossing that opens the cycle
    stop: np.ndarray  # rising crossing that closes it
    upper_time: np.ndarray
    upper: np.ndarray
    lower_time: np.ndarray
    lower: np.ndarray  # signed, so negative for a wave centred on zero

    def __len__(self):
        return len(self.start)

    @property
    def time(self):
        return (self.upper_time + self.lower_time) / 2

    @property
    def amplitude(self):
        """Zero-to-peak amplitude of each cycle, half of its peak-to-peak swing."""
        return (self.upper - self.lower) / 2

    def window(self, start, stop=math.inf):
        """The cycles that lie wholly inside [start, stop]."""
        keep = (self.start >= start) & (self.stop <= stop)
        return Envelope(self.start[keep], self.stop[keep], self.upper_time[keep], self.upper[keep],
                        self.lower_time[keep], self.lower[keep])


def envelope(time, wave, crossings=None):
    """Per-cycle envelope of a wave, each peak interpolated between samples."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if crossings is None:
        crossings = rising_crossings(time, wave)
    first_samples = np.searchsorted(time, crossings, side="right")
    peaks = []
    for begin, end in zip(first_samples[:-1], first_samples[1:]):
        segment = wave[begin:end]
        high = begin + int(np.argmax(segment))
        low = begin + int(np.argmin(segment))
        peaks.append((*refine_peak(time, wave, high), *refine_peak(time, wave, low)))
    columns = np.array(peaks, dtype=float).reshape(-1, 4).T
    return Envelope(crossings[:-1].copy(), crossings[1:].copy(), *columns)


# SETTLING AND GROWTH
def drift(values, final):
    """Spread of the values (largest minus smallest) as a fraction of the final value."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        raise WaveformError("no peaks to judge the drift on")
    if not final > 0:
        raise WaveformError(f"final amplitude {final:.6g} is not positive")
    return float((values.max() - values.min()) / final)


def settling_time(time, values, final, fraction):
    """Last time the values are outside final * (1 +- fraction), or None when they end outside.

    The time is interpolated linearly to the band edge between the last sample outside the band and
    the one after it. When no sample is outside, the first sample's time is returned.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        return None
    half_width = fraction * abs(final)
    outside = np.abs(values - final) > half_width
    if outside[-1]:
        return None
    if not outside.any():
        return float(time[0])
    last = np.flatnonzero(outside)[-1]
    edge = final + math.copysign(half_width, values[last] - final)
    share = (edge - values[last]) / (values[last + 1] - values[last])
    return float(time[last] + share * (time[last + 1] - time[last]))


def growth_rate(time, amplitude, levels=None, window=None):
    """Exponential growth rate in 1/s from a least-squares line through log(amplitude) against time.

    levels (low, high) keeps the points whose amplitude lies between the two, window (start, stop)
    the points inside that time span; both may be given. A decaying envelope gives a negative rate.
    """
    time = np.asarray(time, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    keep = amplitude > 0
    if levels is not None:
        low, high = sorted(levels)
        keep &= (amplitude >= low) & (amplitude <= high)
    if window is not None:
        keep &= (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(keep) < 3:
        raise WaveformError(f"only {np.count_nonzero(keep)} envelope points to fit the growth rate on")
    centred = time[keep] - time[keep].mean()
    logarithm = np.log(amplitude[keep])
    return float(np.sum(centred * (logarithm - logarithm.mean())) / np.sum(centred ** 2))
