"""Phase margins of the conveyors' follower loops from the loop gains that the stab deck wrote."""
import sys

import numpy as np

from quadosc import measure
from quadosc.post import read_columns, report

LOOPS = ["a", "b", "c"]
CODES = [0, 31]


def fold(degrees):
    """An angle in degrees, folded into -180 to 180."""
    return degrees - 360 * np.floor((degrees + 180) / 360)


def read_loop(path):
    """Frequency and complex loop gain from a file of real and imaginary parts."""
    frequency, columns = read_columns(path, ["real", "imag"])
    gain = columns["real"] + 1j * columns["imag"]
    if not (np.all(np.isfinite(gain)) and np.all(frequency > 0)):
        raise measure.MeasureError(f"{path} holds a non-finite gain or a frequency that is not positive")
    return frequency, gain


def phase_margins(frequency, gain):
    """Unity-gain frequency and phase margin at every crossing where the loop gain falls through 1.

    Crossings where the gain rises through 1 are left out: in place, the loop
    gain seen at one follower also carries the oscillator's own loop, which
    crosses unity near w0 with a phase near -180 degrees by design.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 16:
        raise measure.MeasureError("too few or unequal loop gain samples")
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("frequency does not increase")
    level = np.log(np.abs(gain))
    index = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if index.size == 0:
        raise measure.MeasureError("the loop gain never falls through 1")
    crossings = []
    for i in index:
        fraction = level[i] / (level[i] - level[i + 1])
        log_f = np.log(frequency[i]) + fraction * np.log(frequency[i + 1] / frequency[i])
        turn = np.angle(gain[i + 1] / gain[i])
        phase = np.degrees(np.angle(gain[i]) + fraction * turn)
        crossings.append((float(np.exp(log_f)), float(fold(180 + phase))))
    return crossings


def phase_margin(frequency, gain):
    """The crossing with the least phase margin: (unity-gain frequency, margin in degrees)."""
    return min(phase_margins(frequency, gain), key=lambda crossing: crossing[1])


def stability(folder):
    figures = {}
    for loop in LOOPS:
        worst = None
        for code in CODES:
            crossover, margin = phase_margin(*read_loop(folder / f"stab_{loop}_code{code}.txt"))
            figures[f"fu_{loop}_code{code}_mhz"] = crossover / 1e6
            figures[f"pm_{loop}_code{code}_deg"] = margin
            worst = margin if worst is None else min(worst, margin)
        figures[f"pm_{loop}_deg"] = worst
    return figures


def main(argv):
    return report("stability", stability)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
