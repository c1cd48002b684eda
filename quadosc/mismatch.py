"""Threshold code from the loop admittance at v2, and the code-0 swing, frequency and decay of one seed."""
import math
import sys

import numpy as np

from quadosc import growth, measure
from quadosc.post import read_columns, read_figures

R2 = 2e3
DECAY_STEP = 3
# the swing left after the decay is read over the last periods of the run
DECAY_WINDOW = 1e-6
# the operating point must be the state that the decayed oscillator rests in
STATE_TOLERANCE = 5e-3
RESTING = 20e-3
# the deck writes a hold residual of 1 V where the operating point fell far from mid
LOST_HOLD = 0.5
# the detector's reading pk - rep against the swing, without mismatch at slow: it reads
# 170.5 mV at a 269.3 mV code-0 swing in the window 23 to 27 us after en (mc run of revision
# 30c260a), and rises 0.721 mV a mV (a deck of the detector alone at slow, 209 to 329 mV;
# tt and fast read the same)
DETECTOR_SWING = 269.3e-3
DETECTOR_READING = 170.5e-3
DETECTOR_SLOPE = 0.721

TIMES = ["t_enable", "t_settle", "t_step", "t_stop"]
LOOP_FIGURES = {"th_code", "margin_lsb", "f_th_mhz", "cal_code", "cal_margin_lsb", "f_cal_mhz", "f_code0_err_pct",
                "amp_decay_mv"}
OP_COLUMNS = ["code", "mid", "dv1", "dv2", "dxa", "idd", "hold1", "hold2"]


def resonance(frequency, real, imaginary, guess=growth.NOMINAL_FREQUENCY):
    """Frequency where the susceptance rises through zero, and the conductance there.

    Of several such crossings the one nearest guess is taken.
    """
    frequency, real, imaginary = (np.asarray(a, dtype=float) for a in (frequency, real, imaginary))
    if frequency.ndim != 1 or frequency.size < 2 or not (frequency.shape == real.shape == imaginary.shape):
        raise measure.MeasureError("the admittance sweep is empty or uneven")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(real)) and np.all(np.isfinite(imaginary))):
        raise measure.MeasureError("the admittance sweep holds a non-finite point")
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("the sweep frequency does not increase")
    rising = np.nonzero((imaginary[:-1] < 0) & (imaginary[1:] >= 0))[0]
    if rising.size == 0:
        raise measure.MeasureError(f"no parallel resonance between {frequency[0]:g} and {frequency[-1]:g} Hz")
    fraction = -imaginary[rising] / (imaginary[rising + 1] - imaginary[rising])
    crossings = frequency[rising] + fraction * (frequency[rising + 1] - frequency[rising])
    best = int(np.argmin(np.abs(crossings - guess)))
    index = rising[best]
    conductance = real[index] + fraction[best] * (real[index + 1] - real[index])
    return float(crossings[best]), float(conductance)


def crossing_code(codes, values, level=0.0):
    """Code at which values, rising with the code, first pass level.

    Outside the codes the line through the two end codes is extended, so a
    threshold beyond the range comes out beyond it.
    """
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.ndim != 1 or codes.size < 2 or codes.shape != values.shape:
        raise measure.MeasureError("fewer than two codes")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(values))):
        raise measure.MeasureError("a code or its value is not finite")
    if np.any(np.diff(codes) <= 0):
        raise measure.MeasureError("the codes do not increase")
    if values[-1] <= values[0]:
        raise measure.MeasureError(f"the conductance does not rise with the code ({values[0]:.3g} at code "
                                   f"{codes[0]:g}, {values[-1]:.3g} at code {codes[-1]:g})")
    shifted = values - level
    above = np.nonzero(shifted >= 0)[0]
    if above.size and above[0] == 0:
        first, second = 0, 1
    elif above.size:
        first, second = above[0] - 1, above[0]
    else:
        first, second = codes.size - 2, codes.size - 1
    slope = (shifted[second] - shifted[first]) / (codes[second] - codes[first])
    if slope <= 0:
        raise measure.MeasureError(f"the conductance falls between codes {codes[first]:g} and {codes[second]:g}")
    return float(codes[first] - shifted[first] / slope)


def resonance_at(state, code):
    """Resonance at a real code, held at the nearest code read beyond the codes read."""
    read = state["read"]
    return float(np.interp(np.clip(code, read[0], read[-1]), read, state["f_res"]))


def decay_code(threshold):
    return int(min(growth.TOP_CODE, max(0, math.ceil(threshold + DECAY_STEP))))


def detector_amplitude(reading):
    """Swing that the detector's reading stands for, on its transfer without mismatch."""
    if not np.isfinite(reading):
        raise measure.MeasureError(f"detector reading {reading} is not finite")
    return DETECTOR_SWING + (reading - DETECTOR_READING) / DETECTOR_SLOPE


def crest_amplitude(time, value):
    """Mean of the half-cycle crests about the waveform's own mean."""
    time, value = measure.check_waveform(time, value)
    _, peaks = measure.half_cycle_peaks(time, value, value.mean())
    if peaks.size < 4:
        raise measure.MeasureError(f"{peaks.size} half cycles in the window")
    return float(peaks.mean())


def read_operating_points(folder):
    path = folder / "mc_op.txt"
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != len(OP_COLUMNS) or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns")
    return {name: table[:, index] for index, name in enumerate(OP_COLUMNS)}


def loop(folder):
    """Operating points at each code, resonance and conductance where the loop has one, and the threshold.

    A code far below the threshold can grow too fast for the susceptance to
    cross zero in the sweep; it is noted and left out.
    """
    state = read_operating_points(folder)
    codes = state["code"]
    if codes[0] != 0:
        raise measure.MeasureError(f"the codes start at {codes[0]:g}, not at the start code 0")
    read, resonances, conductances, notes = [], [], [], []
    for index, code in enumerate(codes):
        frequency, wave = read_columns(folder / f"mc_ac_{int(code)}.txt", ["yre", "yim"])
        if max(abs(state["hold1"][index]), abs(state["hold2"][index])) >= LOST_HOLD:
            notes.append(f"code {int(code)}: no operating point near mid")
            continue
        try:
            found = resonance(frequency, wave["yre"], wave["yim"])
        except measure.MeasureError as error:
            notes.append(f"code {int(code)}: {error}")
            continue
        read.append(code)
        resonances.append(found[0])
        conductances.append(found[1])
    state["read"] = np.array(read)
    state["f_res"] = np.array(resonances)
    state["g"] = np.array(conductances)
    try:
        state["th"] = crossing_code(state["read"], state["g"])
    except measure.MeasureError as error:
        state["th"] = None
        notes.append(f"threshold: {error}")
    state["notes"] = notes
    return state


def mismatch(folder):
    """Figures of one seed and the reasons for any that could not be read."""
    state = loop(folder)
    codes, read, conductance = state["code"], state["read"], state["g"]
    reasons = list(state["notes"])
    figures = {}
    if state["th"] is not None:
        figures["th_code"] = state["th"]
        figures["margin_lsb"] = growth.margin_lsb(state["th"])
        for code, value in zip(read, conductance):
            figures[f"g_code{int(code)}_pct"] = 100 * R2 * value
        figures["f_th_mhz"] = resonance_at(state, state["th"]) / 1e6
    figures["idd_op_ma"] = 1e3 * state["idd"][0]
    figures["hold_max_uv"] = 1e6 * max(np.abs(state["hold1"]).max(), np.abs(state["hold2"]).max())

    time, wave = read_columns(folder / "mc_wave.txt", ["dv1", "dv2", "dxa", "mid", "held", "idd"])
    deck = read_figures(folder / "run.log", TIMES + ["decay_code"])
    t = {name: deck[name] for name in TIMES}
    if np.any(np.diff([t[name] for name in TIMES]) <= 0):
        raise measure.MeasureError("the step times do not increase")
    if time[-1] < t["t_stop"] - 1e-9:
        raise measure.MeasureError(f"the run ends at {time[-1]:g} s, before {t['t_stop']:g} s")

    # code-0 start and settled swing
    _, started, _ = growth.envelope(time, wave["dv2"], t["t_enable"], t["t_step"])
    figures["starts"] = int(started[-1] >= growth.STARTED)
    if not figures["starts"]:
        reasons.append(f"v2 is below {1e3 * growth.STARTED:g} mV at the end of code 0")
    t_set, v2_set = measure.window(time, wave["dv2"], t["t_settle"], t["t_step"])
    try:
        swing = crest_amplitude(t_set, v2_set)
        figures["amp_code0_mv"] = 1e3 * swing
        figures["f_code0_mhz"] = measure.frequency(t_set, v2_set) / 1e6
        _, held = measure.window(time, wave["held"], t["t_settle"], t["t_step"])
        figures["det_err_mv"] = 1e3 * (detector_amplitude(held.mean()) - swing)
        shifts = [measure.window(time, wave[name], t["t_settle"], t["t_step"])[1].mean() - state[name][0]
                  for name in ("mid", "dv1", "dv2", "dxa")]
        figures["op_code0_shift_mv"] = 1e3 * measure.worst_magnitude(shifts)
    except measure.MeasureError as error:
        reasons.append(f"code-0 window: {error}")

    # the code the calibration would reach, and the frequency there
    if "amp_code0_mv" in figures and state["th"] is not None:
        try:
            cal = growth.calibrated_code(state["th"], figures["amp_code0_mv"] / 1e3)
            figures["cal_code"] = cal
            figures["cal_margin_lsb"] = growth.margin_lsb(cal)
            f_cal = resonance_at(state, cal)
            figures["f_cal_mhz"] = f_cal / 1e6
            figures["f_code0_err_pct"] = 100 * (figures["f_code0_mhz"] * 1e6 / f_cal - 1)
        except measure.MeasureError as error:
            reasons.append(f"calibrated code: {error}")

    # decay from the code-0 state
    stepped = int(deck["decay_code"])
    figures["decay_code"] = stepped
    if state["th"] is None:
        reasons.append("no threshold, so the decay is not read")
        return figures, reasons
    expected = decay_code(state["th"])
    if abs(stepped - expected) > 1:
        reasons.append(f"the run stepped to code {stepped}, not to {expected}, three above the threshold")
    else:
        _, decayed, frequency = growth.envelope(time, wave["dv2"], t["t_stop"] - DECAY_WINDOW, t["t_stop"])
        figures["amp_decay_mv"] = 1e3 * decayed[-1]

        # the operating point at the decay code against the state that the run rests in
        if decayed[-1] < RESTING:
            span = math.floor(DECAY_WINDOW * frequency) / frequency
            errors = []
            for name in ("mid", "dv1", "dv2", "dxa"):
                _, rest = measure.window(time, wave[name], t["t_stop"] - span, t["t_stop"])
                errors.append(np.interp(stepped, codes, state[name]) - rest.mean())
            figures["op_state_err_mv"] = 1e3 * measure.worst_magnitude(errors)
            if abs(figures["op_state_err_mv"]) > 1e3 * STATE_TOLERANCE:
                reasons.append(f"the operating point is {figures['op_state_err_mv']:.3g} mV from the state "
                               f"the run rests in at code {stepped}, so no figure of the loop stands")
                for name in list(figures):
                    if name in LOOP_FIGURES or name.startswith("g_code"):
                        del figures[name]
    return figures, reasons


def main(argv):
    return growth.report("mismatch", mismatch)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
