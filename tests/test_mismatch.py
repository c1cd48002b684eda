import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from quadosc import measure, mismatch

CASES = Path(__file__).parent / "cases"
CODES = [0, 4, 8, 12, 16, 20, 24, 28, 31]
TIMES = {"t_enable": 3e-6, "t_settle": 11e-6, "t_step": 15e-6, "t_stop": 30e-6}
C2 = 20e-12
MID = 1.7
REST = {"mid": MID, "dv1": -0.03, "dv2": -0.002, "dxa": -0.012}


def uneven_time(stop, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5e-9, 2e-9, int(stop / 0.9e-9))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - 0.1e-9], stop)


def admittance(frequency, conductance, resonance):
    omega, omega0 = 2 * math.pi * frequency, 2 * math.pi * resonance
    return conductance + 1j * (omega * C2 - omega0 ** 2 * C2 / omega)


def write_loop(folder, threshold=13.0, step_pct=1.0, resonance=3.9e6, codes=CODES, offsets=None, unread=(),
               lost=()):
    offsets = offsets or {}
    frequency = np.linspace(2e6, 8e6, 241)
    rows = []
    for code in codes:
        conductance = step_pct / 100 / mismatch.R2 * (code - threshold)
        y = admittance(frequency, conductance, resonance)
        if code in unread:
            y = conductance + 1j * (1e-5 + 0 * frequency)
        np.savetxt(folder / f"mc_ac_{code}.txt", np.column_stack([frequency, y.real, frequency, y.imag]))
        state = {name: value + offsets.get(name, 0.0) for name, value in REST.items()}
        hold = (1.0, 1.0) if code in lost else (1e-7, -2e-7)
        rows.append([code, state["mid"], state["dv1"], state["dv2"], state["dxa"], 2.36e-3, *hold])
    np.savetxt(folder / "mc_op.txt", np.array(rows))


def envelope_of_run(time, swing, rate):
    grow = np.clip((time - TIMES["t_enable"]) / 5e-6, 0, 1)
    decay = np.exp(-rate * np.clip(time - TIMES["t_step"], 0, None))
    return swing * grow * decay


def write_run(folder, swing=0.3, rate=3e5, frequency=3.8e6, detector=-12e-3, decay_code=16, log=None):
    time = uneven_time(TIMES["t_stop"])
    amplitude = envelope_of_run(time, swing, rate)
    phase = 2 * math.pi * frequency * time
    dv2 = REST["dv2"] + amplitude * np.sin(phase)
    dv1 = REST["dv1"] + amplitude * np.cos(phase)
    dxa = REST["dxa"] - amplitude * np.sin(phase)
    mid = MID + 0 * time
    reading = mismatch.DETECTOR_READING + mismatch.DETECTOR_SLOPE * (swing + detector - mismatch.DETECTOR_SWING)
    held = np.where(time > TIMES["t_settle"] - 2e-6, reading, 0.0)
    idd = 2.36e-3 + 0 * time
    columns = [time, dv1, time, dv2, time, dxa, time, mid, time, held, time, idd]
    np.savetxt(folder / "mc_wave.txt", np.column_stack(columns))
    if log is None:
        log = "".join(f"{name} = {value:g}\n" for name, value in TIMES.items()) + f"decay_code = {decay_code}\n"
    (folder / "run.log").write_text(log)


def write_all(folder, threshold=13.0, **run):
    write_loop(folder, threshold=threshold)
    write_run(folder, decay_code=mismatch.decay_code(threshold), **run)


# resonance and conductance

def test_resonance_of_a_parallel_loop():
    frequency = np.linspace(2e6, 8e6, 241)
    y = admittance(frequency, -3e-5, 4.1e6)
    found, conductance = mismatch.resonance(frequency, y.real, y.imag)
    assert found == pytest.approx(4.1e6, rel=1e-3)
    assert conductance == pytest.approx(-3e-5, rel=1e-6)


def test_resonance_reads_the_conductance_where_the_susceptance_crosses():
    frequency = np.linspace(2e6, 8e6, 241)
    y = admittance(frequency, 0.0, 3.5e6)
    real = 1e-5 * (frequency - 3.5e6) / 1e6
    _, conductance = mismatch.resonance(frequency, real, y.imag)
    assert conductance == pytest.approx(0.0, abs=2e-8)


# of two rising crossings the one nearer the guess is taken, either way round
def test_resonance_picks_the_nearer_of_two_crossings():
    frequency = np.linspace(2e6, 8e6, 601)
    # susceptance rising through zero at 3 and 6 MHz, falling at 4.5 MHz
    imaginary = (frequency - 3e6) * (frequency - 4.5e6) * (frequency - 6e6)
    assert mismatch.resonance(frequency, 0 * frequency, imaginary, guess=3.2e6)[0] == pytest.approx(3e6)
    assert mismatch.resonance(frequency, 0 * frequency, imaginary, guess=5.7e6)[0] == pytest.approx(6e6)


def test_no_resonance_fails():
    frequency = np.linspace(2e6, 8e6, 241)
    with pytest.raises(measure.MeasureError):
        mismatch.resonance(frequency, 0 * frequency, -1e-3 + 0 * frequency)


def test_non_finite_admittance_fails():
    frequency = np.linspace(2e6, 8e6, 241)
    y = admittance(frequency, 0.0, 3.9e6)
    y[10] = np.nan
    with pytest.raises(measure.MeasureError):
        mismatch.resonance(frequency, y.real, y.imag)


# threshold code

def test_threshold_between_codes():
    g = [-2e-5, -1e-5, 0.5e-5, 2e-5]
    assert mismatch.crossing_code([0, 8, 16, 24], g) == pytest.approx(8 + 8 * 1e-5 / 1.5e-5)


@pytest.mark.parametrize("threshold", [-3.0, 0.0, 2.5, 13.0, 29.5, 34.0])
def test_threshold_inside_and_outside_the_range(threshold):
    codes = np.array(CODES, dtype=float)
    assert mismatch.crossing_code(codes, 5e-6 * (codes - threshold)) == pytest.approx(threshold)


def test_conductance_falling_with_the_code_fails():
    codes = np.array(CODES, dtype=float)
    with pytest.raises(measure.MeasureError):
        mismatch.crossing_code(codes, -5e-6 * (codes - 13))


@pytest.mark.parametrize("threshold, code", [(12.99, 16), (13.0, 16), (13.2, 17), (28.4, 31), (-5.0, 0)])
def test_decay_code(threshold, code):
    assert mismatch.decay_code(threshold) == code


# whole runs

def test_run_with_known_answers(tmp_path):
    write_all(tmp_path, threshold=13.0)
    figures, reasons = mismatch.mismatch(tmp_path)
    assert reasons == []
    assert figures["th_code"] == pytest.approx(13.0, abs=1e-3)
    assert figures["margin_lsb"] == pytest.approx(13.0, abs=1e-3)
    assert figures["g_code0_pct"] == pytest.approx(-13.0, rel=1e-3)
    assert figures["f_th_mhz"] == pytest.approx(3.9, rel=1e-3)
    assert figures["starts"] == 1
    assert figures["amp_code0_mv"] == pytest.approx(300, rel=0.005)
    assert figures["f_code0_mhz"] == pytest.approx(3.8, rel=1e-3)
    assert figures["det_err_mv"] == pytest.approx(-12, abs=1)
    assert figures["cal_code"] == pytest.approx(13 * 5 / 9, abs=0.05)
    assert figures["cal_margin_lsb"] == pytest.approx(13 * 5 / 9, abs=0.05)
    assert figures["f_code0_err_pct"] == pytest.approx(100 * (3.8 / 3.9 - 1), abs=0.05)
    assert figures["decay_code"] == 16
    assert figures["amp_decay_mv"] == pytest.approx(300 * math.exp(-3e5 * 14.75e-6), rel=0.05)
    assert figures["op_state_err_mv"] == pytest.approx(0, abs=0.05)


def test_code_without_a_resonance_is_left_out(tmp_path):
    write_loop(tmp_path, threshold=13.0, unread=(0,))
    write_run(tmp_path, decay_code=16)
    figures, reasons = mismatch.mismatch(tmp_path)
    assert "g_code0_pct" not in figures
    assert figures["g_code4_pct"] == pytest.approx(-9.0, rel=1e-3)
    assert figures["th_code"] == pytest.approx(13.0, abs=1e-3)
    assert any("code 0" in reason for reason in reasons)


def test_code_whose_operating_point_is_lost_is_left_out(tmp_path):
    write_loop(tmp_path, threshold=13.0, lost=(16,))
    write_run(tmp_path, decay_code=16)
    figures, reasons = mismatch.mismatch(tmp_path)
    assert "g_code16_pct" not in figures
    assert figures["g_code12_pct"] == pytest.approx(-1.0, rel=1e-3)
    assert figures["th_code"] == pytest.approx(13.0, abs=1e-3)
    assert any("code 16: no operating point" in reason for reason in reasons)


def test_fewer_than_two_codes_with_a_resonance_leave_no_threshold(tmp_path):
    write_loop(tmp_path, threshold=13.0, unread=tuple(CODES[1:]))
    write_run(tmp_path, decay_code=16)
    figures, reasons = mismatch.mismatch(tmp_path)
    for name in ("th_code", "margin_lsb", "cal_margin_lsb", "amp_decay_mv"):
        assert name not in figures
    assert figures["starts"] == 1
    assert figures["amp_code0_mv"] == pytest.approx(300, rel=0.005)
    assert any("fewer than two codes" in reason for reason in reasons)


@pytest.mark.parametrize("threshold, margin", [(2.6, 2.6), (27.0, 4.0)])
def test_run_near_either_end(tmp_path, threshold, margin):
    write_all(tmp_path, threshold=threshold)
    figures, _ = mismatch.mismatch(tmp_path)
    assert figures["th_code"] == pytest.approx(threshold, abs=1e-3)
    assert figures["margin_lsb"] == pytest.approx(margin, abs=1e-3)


def test_detector_reading_high(tmp_path):
    write_all(tmp_path, detector=25e-3)
    figures, _ = mismatch.mismatch(tmp_path)
    assert figures["det_err_mv"] == pytest.approx(25, abs=1)


@pytest.mark.parametrize("reading, swing", [(0.1705, 0.2693), (0.1705 + 0.0721, 0.3693), (0.1705 - 0.0721, 0.1693)])
def test_detector_amplitude_from_its_reading(reading, swing):
    assert mismatch.detector_amplitude(reading) == pytest.approx(swing, abs=1e-3)


def test_detector_reading_not_finite_fails():
    with pytest.raises(measure.MeasureError):
        mismatch.detector_amplitude(float("nan"))


def test_code0_frequency_above_the_calibrated_one(tmp_path):
    write_all(tmp_path, frequency=4.1e6)
    figures, _ = mismatch.mismatch(tmp_path)
    assert figures["f_code0_err_pct"] == pytest.approx(100 * (4.1 / 3.9 - 1), abs=0.05)


def test_swing_that_does_not_decay(tmp_path):
    write_all(tmp_path, rate=0.0, swing=0.55)
    figures, _ = mismatch.mismatch(tmp_path)
    assert figures["amp_code0_mv"] == pytest.approx(550, rel=0.005)
    assert figures["amp_decay_mv"] == pytest.approx(550, rel=0.01)
    assert "op_state_err_mv" not in figures


def test_run_that_never_starts(tmp_path):
    write_all(tmp_path, swing=1e-3)
    figures, reasons = mismatch.mismatch(tmp_path)
    assert figures["starts"] == 0
    assert any("code 0" in reason for reason in reasons)


def test_step_to_the_wrong_decay_code_leaves_no_decay(tmp_path):
    write_loop(tmp_path, threshold=13.0)
    write_run(tmp_path, decay_code=31)
    figures, reasons = mismatch.mismatch(tmp_path)
    assert "amp_decay_mv" not in figures
    assert any("code 31" in reason for reason in reasons)


# the state error is the largest of the nodes, sign kept, whichever node carries it
@pytest.mark.parametrize("offsets, worst", [({"mid": 3e-3, "dv2": -4e-3}, -4.0), ({"mid": -4e-3, "dv2": 3e-3}, -4.0),
                                            ({"dv1": 2e-3, "dxa": -1e-3}, 2.0), ({"dv1": -1e-3, "dxa": 2e-3}, 2.0)])
def test_state_error_picks_the_worst_node(tmp_path, offsets, worst):
    write_loop(tmp_path, threshold=13.0, offsets=offsets)
    write_run(tmp_path, decay_code=16)
    figures, _ = mismatch.mismatch(tmp_path)
    assert figures["op_state_err_mv"] == pytest.approx(worst, abs=0.05)


def test_operating_point_of_another_state_leaves_no_loop_figure(tmp_path):
    write_loop(tmp_path, threshold=13.0, offsets={"mid": 0.6})
    write_run(tmp_path, decay_code=16)
    figures, reasons = mismatch.mismatch(tmp_path)
    for name in ("th_code", "margin_lsb", "cal_code", "amp_decay_mv", "g_code0_pct"):
        assert name not in figures
    assert figures["starts"] == 1
    assert any("operating point" in reason for reason in reasons)


# bad input

def test_missing_operating_points_fail(tmp_path, monkeypatch):
    write_all(tmp_path)
    (tmp_path / "mc_op.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mismatch.main(["mismatch"]) == 1


def test_missing_admittance_of_one_code_fails(tmp_path, monkeypatch):
    write_all(tmp_path)
    (tmp_path / "mc_ac_16.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mismatch.main(["mismatch"]) == 1


def test_garbled_operating_points_fail(tmp_path, monkeypatch):
    write_all(tmp_path)
    (tmp_path / "mc_op.txt").write_text("0 1.7 -0.03 nan -0.01 0.00236 0 0\n4 1.7 -0.03\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mismatch.main(["mismatch"]) == 1


def test_garbled_wave_fails(tmp_path, monkeypatch):
    write_all(tmp_path)
    shutil.copy(CASES / "mc_garbled_wave.txt", tmp_path / "mc_wave.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mismatch.main(["mismatch"]) == 1


def test_log_without_the_decay_code_fails(tmp_path, monkeypatch):
    write_loop(tmp_path)
    write_run(tmp_path, log="".join(f"{name} = {value:g}\n" for name, value in TIMES.items()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mismatch.main(["mismatch"]) == 1


def test_missing_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    assert mismatch.main(["mismatch"]) == 1
