"""Envelope of v2, and the codes that the threshold and the code-0 swing give."""
import os
import sys
from pathlib import Path

import numpy as np

from quadosc import measure

NOMINAL_FREQUENCY = 3.98e6
STARTED = 100e-3
REFERENCE = 200e-3
FLOOR = 50e-6
TOP_CODE = 31
MIN_CYCLES = 2
POINTS_PER_PERIOD = 64
REFINEMENTS = 3


def phasors(time, value, frequency, start, stop):
    """Complex amplitude at frequency over each period in start..stop, one every half period.

    The samples are first put on an even grid, so the dense steps around clock
    edges carry no extra weight. Offset and slope terms in each fit keep the
    offset of v2 from mid and the drift after a code step out of the amplitude.
    """
    time, value = measure.check_waveform(time, value)
    if not frequency > 0:
        raise measure.MeasureError(f"frequency {frequency} is not positive")
    period = 1 / frequency
    grid = np.arange(start, stop, period / POINTS_PER_PERIOD)
    count = (grid.size - POINTS_PER_PERIOD) // (POINTS_PER_PERIOD // 2) + 1
    if start < time[0] or stop > time[-1] or count < 1:
        raise measure.MeasureError(f"no whole period between {start:g} and {stop:g} s in the run")
    samples = np.interp(grid, time, value)
    centres, amplitudes = np.empty(count), np.empty(count, dtype=complex)
    for index in range(count):
        first = index * (POINTS_PER_PERIOD // 2)
        local = grid[first:first + POINTS_PER_PERIOD]
        phase = 2 * np.pi * frequency * local
        centre = local.mean()
        basis = np.column_stack([np.ones_like(local), local - centre, np.cos(phase), np.sin(phase)])
        fit, *_ = np.linalg.lstsq(basis, samples[first:first + POINTS_PER_PERIOD], rcond=None)
        centres[index] = centre
        amplitudes[index] = fit[2] - 1j * fit[3]
    return centres, amplitudes


def envelope(time, value, start, stop, guess=NOMINAL_FREQUENCY):
    """Envelope of the sine in start..stop, with its frequency found from the phase drift."""
    frequency = guess
    for _ in range(REFINEMENTS):
        centres, amplitudes = phasors(time, value, frequency, start, stop)
        weight = np.abs(amplitudes)
        keep = weight > FLOOR
        if keep.sum() < MIN_CYCLES:
            break
        phase = np.unwrap(np.angle(amplitudes[keep]))
        drift, _ = np.polyfit(centres[keep], phase, 1, w=weight[keep])
        frequency += drift / (2 * np.pi)
        if not frequency > 0:
            raise measure.MeasureError(f"the phase of v2 drifts by {drift:.3g} rad/s")
    centres, amplitudes = phasors(time, value, frequency, start, stop)
    return centres, np.abs(amplitudes), frequency


def margin_lsb(threshold):
    return min(threshold, TOP_CODE - threshold)


def calibrated_code(threshold, swing_code0, reference=REFERENCE):
    """Highest code, as a real number, whose settled swing still reaches the reference.

    The square of the settled swing falls linearly with the code and vanishes at
    the threshold, so the swing settled at code 0 fixes the slope. A swing below
    the reference at code 0 gives a negative code: no code reaches it.
    """
    if not (np.isfinite(threshold) and np.isfinite(swing_code0) and swing_code0 > 0):
        raise measure.MeasureError(f"no calibrated code from threshold {threshold} and swing {swing_code0}")
    if threshold <= 0:
        return float(threshold)
    return float(threshold * (1 - (reference / swing_code0) ** 2))


def report(label, figures_of):
    """Print the figures and reasons of one seed's run folder, or fail with the reason."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures, reasons = figures_of(folder)
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for reason in reasons:
        print(f"{label}: {reason}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
