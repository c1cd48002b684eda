"""Gains over the swing and X resistance of the conveyors from the static sweeps of their deck."""
import sys

import numpy as np

from quadosc import measure
from quadosc.post import read_columns, report

SWING = 0.45
# x resistance is the slope of a line through the points within this current of zero
RX_SPAN = 20e-6


def incremental_gain(sweep, source, result):
    """d(result)/d(source) along a sweep."""
    sweep, source, result = (np.asarray(column, dtype=float) for column in (sweep, source, result))
    if not (sweep.shape == source.shape == result.shape and sweep.ndim == 1 and sweep.size >= 16):
        raise measure.MeasureError("too few or unequal sweep samples")
    if not (np.all(np.isfinite(source)) and np.all(np.isfinite(result))):
        raise measure.MeasureError("a sweep holds a non-finite sample")
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.gradient(result, sweep) / np.gradient(source, sweep)


def gain_over_swing(abscissa, gain, swing=SWING):
    """Gain at zero and the largest deviation from it in percent, where |abscissa| <= swing."""
    abscissa = np.asarray(abscissa, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if np.any(np.diff(abscissa) <= 0):
        raise measure.MeasureError("the swing does not rise along the sweep")
    if abscissa[0] > -swing or abscissa[-1] < swing:
        raise measure.MeasureError(f"the sweep spans {abscissa[0]:g} to {abscissa[-1]:g}, not +-{swing:g}")
    inside = np.abs(abscissa) < swing
    edges = np.interp([-swing, swing], abscissa, gain)
    window = np.concatenate([gain[inside], edges])
    if not np.all(np.isfinite(window)):
        raise measure.MeasureError("the gain is not finite within the swing")
    at_zero = float(np.interp(0.0, abscissa, gain))
    if at_zero == 0:
        raise measure.MeasureError("no gain at zero")
    error = 100 * float(np.max(np.abs(window / at_zero - 1)))
    return at_zero, error


def x_resistance(current_out, x, y, gain_yx, span=RX_SPAN):
    """Drop of x per unit current out of the X pin, with the part that y carries through the gain removed."""
    current_out, x, y = (np.asarray(column, dtype=float) for column in (current_out, x, y))
    near = np.abs(current_out) <= span
    if near.sum() < 3 or np.ptp(current_out[near]) < span:
        raise measure.MeasureError(f"fewer than 3 points within {span:g} A of zero, or too narrow a spread")
    slope, _ = np.polyfit(current_out[near], x[near] - gain_yx * y[near], 1)
    return -slope


def conveyor(folder):
    sweep, swing = read_columns(folder / "conveyor_swing.txt", ["y", "x", "ix", "iz", "y_soft", "x_soft"])
    yx = incremental_gain(sweep, swing["y"], swing["x"])
    xz = incremental_gain(sweep, swing["ix"], swing["iz"])
    yx_soft = incremental_gain(sweep, swing["y_soft"], swing["x_soft"])
    gain_yx, error_yx = gain_over_swing(swing["y"], yx)
    gain_xz, error_xz = gain_over_swing(swing["y"], xz)
    gain_soft, error_soft = gain_over_swing(swing["y_soft"], yx_soft)

    _, plain = read_columns(folder / "conveyor_rx.txt", ["i", "x", "y"])
    _, soft = read_columns(folder / "conveyor_rx_soft.txt", ["i", "x", "y"])
    return {
        "gain_yx": abs(gain_yx),
        "gain_yx_err_pct": error_yx,
        "gain_xz": abs(gain_xz),
        "gain_xz_err_pct": error_xz,
        "soft_gain_yx": abs(gain_soft),
        "soft_gain_yx_err_pct": error_soft,
        "rx_ohm": x_resistance(plain["i"], plain["x"], plain["y"], gain_yx),
        "soft_rx_ohm": x_resistance(soft["i"], soft["x"], soft["y"], gain_soft),
    }


def main(argv):
    return report("conveyor", conveyor)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
