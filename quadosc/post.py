"""Figures of a calibration run from the waveforms that its deck wrote."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from quadosc import measure

AMPLITUDE_AFTER_DONE = 40e-6
AMPLITUDE_SPAN = 2e-6
SETTLE_AFTER_DONE = 5e-6
SETTLED_CYCLES = 20
TOP_CODE = 31


def read_columns(path, names):
    """wrdata output: a time column before each vector."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names) or data.shape[0] < 16:
        raise measure.MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows")
    time = data[:, 0]

    # ngspice may write a breakpoint twice; the later sample stands
    step = np.diff(time)
    if np.any(step < 0):
        raise measure.MeasureError(f"time runs backwards in {path}")
    keep = np.append(step > 0, True)
    return time[keep], {name: data[keep, 2 * i + 1] for i, name in enumerate(names)}


def read_figures(path, names):
    """name = number lines that the deck printed."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    text = path.read_text(errors="replace")
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if not found:
            raise measure.MeasureError(f"{name} is not in {path}")
        figures[name] = float(found[-1])
    return figures


def calibration(folder):
    time, wave = read_columns(folder / "cal_wave.txt", ["v1", "v2", "done"])
    deck = read_figures(folder / "run.log", ["r_replica_ohm", "c_replica_pf", "code"])

    done_level = 0.5 * wave["done"].max()
    rising = measure.rising_crossings(time, wave["done"], done_level)
    if rising.size == 0 or wave["done"].max() < 0.5:
        raise measure.MeasureError("done never rose")
    done_at = rising[0]
    if time[-1] < done_at + AMPLITUDE_AFTER_DONE + AMPLITUDE_SPAN / 2:
        raise measure.MeasureError("the run ends before the amplitude is read")

    t_amp, v2_amp = measure.window(time, wave["v2"], done_at + AMPLITUDE_AFTER_DONE - AMPLITUDE_SPAN / 2,
                                   done_at + AMPLITUDE_AFTER_DONE + AMPLITUDE_SPAN / 2)
    t_set, v2_set = measure.window(time, wave["v2"], done_at + SETTLE_AFTER_DONE, time[-1])
    _, v1_set = measure.window(time, wave["v1"], done_at + SETTLE_AFTER_DONE, time[-1])

    w0 = 1 / (deck["r_replica_ohm"] * deck["c_replica_pf"] * 1e-12)
    f0 = w0 / (2 * math.pi)
    f = measure.frequency(t_set, v2_set)
    freq_signed = 100 * (f / f0 - 1)
    errors = measure.phase_errors(t_set, v1_set, v2_set, SETTLED_CYCLES)

    return {
        "amp_mv": 1e3 * measure.amplitude(t_amp, v2_amp),
        "f_mhz": f / 1e6,
        "f0_mhz": f0 / 1e6,
        "freq_err_pct": abs(freq_signed),
        "freq_err_signed_pct": freq_signed,
        "thd_dbc": measure.thd_dbc(t_set, v1_set, SETTLED_CYCLES),
        "quad_err_deg": abs(measure.worst_magnitude(errors)),
        "quad_err_signed_deg": float(np.mean(errors)),
        "code_margin_lsb": code_margin(deck["code"]),
    }


def code_margin(code):
    """Distance of the calibrated code from the nearer end of the trim range."""
    if not (code == int(code) and 0 <= code <= TOP_CODE):
        raise measure.MeasureError(f"code {code} is not one of 0 to {TOP_CODE}")
    return float(min(code, TOP_CODE - code))


def report(label, figures_of):
    """Print the figures that figures_of reads from the run folder, or fail with the reason."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = figures_of(folder)
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    if len(argv) != 2 or argv[1] != "cal":
        print("usage: python3 -m quadosc.post cal", file=sys.stderr)
        return 2
    return report("post", calibration)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
