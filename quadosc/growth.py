"""Start and threshold code of a mismatch run from the envelope growth of v2."""
import os
import sys
from pathlib import Path

import numpy as np

from quadosc import measure
from quadosc.post import read_columns, read_figures

NOMINAL_FREQUENCY = 3.98e6
STARTED = 100e-3
REFERENCE = 200e-3
SMALL = 20e-3
FLOOR = 50e-6
# every code step kicks v2 by 3 to 9 mV, so the first 0.2 us after it is not read
SETTLE = 0.2e-6
TOP_CODE = 31
MIN_CYCLES = 2
POINTS_PER_PERIOD = 64
REFINEMENTS = 3

TIMES = ["t_enable", "t_decay1", "t_trial1", "t_decay2", "t_trial2", "t_stop"]
CODES = ["trial1", "trial2"]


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


def small_signal_rate(centres, amplitudes, high=SMALL, low=FLOOR):
    """Exponential rate (1/s, negative for decay) of the envelope below high.

    The window must open below high. Only the stretch before the envelope first
    leaves the band low..high is fitted, so a seed that grows into compression
    is read on its small-signal part alone.
    """
    centres = np.asarray(centres, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if centres.size == 0 or centres.shape != amplitudes.shape or not np.all(np.isfinite(amplitudes)):
        raise measure.MeasureError("no usable envelope")
    if amplitudes[0] >= high:
        raise measure.MeasureError(f"the window opens at {1e3 * amplitudes[0]:.3g} mV, not below {1e3 * high:g} mV")
    inside = (amplitudes < high) & (amplitudes > low)
    stretch = len(inside) if inside.all() else int(np.argmin(inside))
    if stretch < 2 * MIN_CYCLES:
        raise measure.MeasureError(f"{stretch / 2:g} periods between {1e3 * low:g} and {1e3 * high:g} mV")
    slope, _ = np.polyfit(centres[:stretch], np.log(amplitudes[:stretch]), 1)
    return float(slope)


def threshold_code(codes, rates):
    """Code at which the rate, taken as linear in code, crosses zero."""
    (code_a, code_b), (rate_a, rate_b) = codes, rates
    if code_a == code_b:
        raise measure.MeasureError("the two trial codes are equal")
    if not (np.isfinite(rate_a) and np.isfinite(rate_b)):
        raise measure.MeasureError("a rate is not finite")
    per_code = (rate_b - rate_a) / (code_b - code_a)
    if per_code >= 0:
        raise measure.MeasureError(f"the rate does not fall with the code ({rate_a:.3g}/s at {code_a}, "
                                   f"{rate_b:.3g}/s at {code_b})")
    return code_a - rate_a / per_code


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


def mismatch(folder):
    """Figures of one seed and the reasons for any failing one."""
    time, wave = read_columns(folder / "mc_wave.txt", ["dv"])
    deck = read_figures(folder / "run.log", TIMES + CODES)
    value = wave["dv"]
    t = {name: deck[name] for name in TIMES}
    if np.any(np.diff([t[name] for name in TIMES]) <= 0):
        raise measure.MeasureError("the step times do not increase")
    if time[-1] < t["t_stop"] - 1e-9:
        raise measure.MeasureError(f"the run ends at {time[-1]:g} s, before {t['t_stop']:g} s")

    _, swing, frequency = envelope(time, value, t["t_enable"], t["t_decay1"])
    figures = {"starts": int(swing[-1] >= STARTED), "amp_code0_mv": 1e3 * swing[-1], "f_code0_mhz": frequency / 1e6}
    reasons = []
    if not figures["starts"]:
        reasons.append(f"v2 is below {1e3 * STARTED:g} mV at the end of code 0")

    rates = []
    for number, (decay, trial, end) in enumerate([("t_decay1", "t_trial1", "t_decay2"),
                                                  ("t_decay2", "t_trial2", "t_stop")], 1):
        _, decayed, _ = envelope(time, value, t[decay] + SETTLE, t[trial])
        figures[f"decay{number}_mv"] = 1e3 * decayed[-1]
        if decayed[-1] >= SMALL:
            reasons.append(f"code {TOP_CODE} leaves {1e3 * decayed[-1]:.3g} mV at {1e6 * t[trial]:g} us, "
                           f"not below {1e3 * SMALL:g} mV")
            break
        centres, amplitudes, _ = envelope(time, value, t[trial] + SETTLE, t[end])
        try:
            rates.append(small_signal_rate(centres, amplitudes))
        except measure.MeasureError as error:
            reasons.append(f"trial window at {1e6 * t[trial]:g} us: {error}")
            break

    codes = [int(deck[name]) for name in CODES]
    for code, rate in zip(codes, rates):
        figures[f"rate_code{code}_per_us"] = rate * 1e-6
    if len(rates) == 2:
        try:
            figures["th_code"] = threshold_code(codes, rates)
            figures["margin_lsb"] = margin_lsb(figures["th_code"])
            figures["cal_code"] = calibrated_code(figures["th_code"], swing[-1])
            figures["cal_margin_lsb"] = margin_lsb(figures["cal_code"])
        except measure.MeasureError as error:
            reasons.append(str(error))
    for name in ("margin_lsb", "cal_margin_lsb"):
        figures.setdefault(name, -1)
    return figures, reasons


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


def main(argv):
    return report("growth", mismatch)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
