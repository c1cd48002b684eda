"""Frequency, amplitude, THD and quadrature of sampled oscillator waveforms."""
import numpy as np
from scipy.interpolate import CubicSpline

POINTS_PER_CYCLE = 64
HARMONICS = 10


class MeasureError(ValueError):
    pass


def check_waveform(time, value, cycles=2):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value differ in shape")
    if time.size < 8 * cycles:
        raise MeasureError(f"{time.size} samples are too few")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def window(time, value, start, stop):
    time, value = check_waveform(time, value)
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 16:
        raise MeasureError(f"window {start:g} to {stop:g} s holds too few samples")
    return time[keep], value[keep]


def rising_crossings(time, value, level):
    """Times of the rising crossings of level, interpolated linearly."""
    time, value = check_waveform(time, value)
    above = value >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value):
    """Mean frequency over the whole rising crossings of the waveform's mean."""
    time, value = check_waveform(time, value)
    crossings = rising_crossings(time, value, 0.5 * (value.max() + value.min()))
    if crossings.size < 3:
        raise MeasureError("fewer than two whole cycles")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def amplitude(time, value):
    """Half the peak-to-peak swing."""
    time, value = check_waveform(time, value)
    swing = value.max() - value.min()
    if swing <= 0:
        raise MeasureError("the waveform does not move")
    return 0.5 * swing


def resample_cycles(time, value, cycles):
    """The last whole cycles of the waveform on an even grid, from crossing to crossing."""
    time, value = check_waveform(time, value, cycles)
    crossings = rising_crossings(time, value, 0.5 * (value.max() + value.min()))
    if crossings.size < cycles + 1:
        raise MeasureError(f"{crossings.size - 1} whole cycles, {cycles} needed")
    start, stop = crossings[-cycles - 1], crossings[-1]
    grid = np.linspace(start, stop, cycles * POINTS_PER_CYCLE, endpoint=False)
    return grid, CubicSpline(time, value)(grid)


def harmonics(time, value, cycles):
    """Complex amplitudes of the fundamental and its harmonics over whole cycles."""
    grid, samples = resample_cycles(time, value, cycles)
    spectrum = np.fft.rfft(samples - samples.mean()) * 2 / samples.size
    bins = cycles * np.arange(1, HARMONICS + 1)
    return grid, spectrum[bins]


def thd_dbc(time, value, cycles=20):
    _, lines = harmonics(time, value, cycles)
    fundamental = abs(lines[0]) ** 2
    if fundamental == 0:
        raise MeasureError("no fundamental")
    return 10 * np.log10(np.sum(abs(lines[1:]) ** 2) / fundamental)


def phase_errors(time, lead, lag, cycles=20):
    """Cycle by cycle, the phase of lead ahead of lag, less 90 degrees, in degrees."""
    time, lead = check_waveform(time, lead, cycles)
    time, lag = check_waveform(time, lag, cycles)
    crossings = rising_crossings(time, lag, 0.5 * (lag.max() + lag.min()))
    if crossings.size < cycles + 1:
        raise MeasureError(f"{crossings.size - 1} whole cycles of the lagging wave, {cycles} needed")
    errors = []
    for start, stop in zip(crossings[-cycles - 1:-1], crossings[-cycles:]):
        grid = np.linspace(start, stop, POINTS_PER_CYCLE, endpoint=False)
        basis = np.exp(-2j * np.pi * np.arange(POINTS_PER_CYCLE) / POINTS_PER_CYCLE)
        lead_line = np.sum(np.interp(grid, time, lead) * basis)
        lag_line = np.sum(np.interp(grid, time, lag) * basis)
        ahead = np.degrees(np.angle(lead_line / lag_line))
        errors.append((ahead - 90 + 180) % 360 - 180)
    return np.array(errors)


def worst_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick from")
    return float(values[np.argmax(np.abs(values))])


def half_cycle_peaks(time, value, centre):
    """Time and magnitude of the largest excursion from centre in each half cycle."""
    time, value = check_waveform(time, value)
    deviation = value - centre
    sign = np.signbit(deviation)
    edges = np.nonzero(sign[1:] != sign[:-1])[0] + 1
    times, peaks = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        index = start + np.argmax(np.abs(deviation[start:stop]))
        times.append(time[index])
        peaks.append(abs(deviation[index]))
    return np.array(times), np.array(peaks)


def envelope_rate(time, value, centre, low, high):
    """Exponential growth rate (1/s, negative for decay) of the peaks between low and high."""
    times, peaks = half_cycle_peaks(time, value, centre)
    keep = (peaks >= low) & (peaks <= high)
    if keep.sum() < 4:
        raise MeasureError(f"{keep.sum()} half-cycle peaks between {low:g} and {high:g}")
    slope, _ = np.polyfit(times[keep], np.log(peaks[keep]), 1)
    return slope
