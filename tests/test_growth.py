import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from quadosc import growth, measure

CASES = Path(__file__).parent / "cases"
F_SMALL = 4.1e6
STEPS = {"t_enable": 10e-6, "t_decay1": 16e-6, "t_trial1": 21e-6, "t_decay2": 24e-6, "t_trial2": 26e-6,
         "t_stop": 29e-6}
TRIALS = {"trial1": 24, "trial2": 8}
SETTLED = 0.3


def uneven_time(stop, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5e-9, 2e-9, int(stop / 0.9e-9))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - 0.1e-9], stop)


def code_at(time):
    if time < STEPS["t_decay1"]:
        return 0
    if time < STEPS["t_trial1"]:
        return growth.TOP_CODE
    if time < STEPS["t_decay2"]:
        return TRIALS["trial1"]
    if time < STEPS["t_trial2"]:
        return growth.TOP_CODE
    return TRIALS["trial2"]


def envelope_of_run(time, threshold, per_code, kick, release):
    """Envelope that grows or decays at per_code * (threshold - code), held at the settled swing."""
    log_settled = math.log(SETTLED)
    level = math.log(release)
    levels = np.empty(time.size)
    previous_code = 0
    for index, now in enumerate(time):
        code = code_at(now) if now >= STEPS["t_enable"] else None
        if code is not None and index:
            if code != previous_code and code != growth.TOP_CODE:
                level = max(level, math.log(kick))
            level = min(level + per_code * (threshold - code) * (now - time[index - 1]), log_settled)
            previous_code = code
        levels[index] = level
    return np.exp(levels)


def write_run(folder, threshold=13.0, per_code=1e5, kick=3e-3, release=30e-3, offset=-14e-3, log=None,
              stop=None):
    time = uneven_time(STEPS["t_stop"] if stop is None else stop)
    amplitude = envelope_of_run(time, threshold, per_code, kick, release)
    drift = 2e-3 * np.sin(2 * math.pi * 50e3 * time)
    value = offset + drift + amplitude * np.sin(2 * math.pi * F_SMALL * time + 0.4)
    np.savetxt(folder / "mc_wave.txt", np.column_stack([time, value]))
    if log is None:
        log = "".join(f"{name} = {number:g}\n" for name, number in {**STEPS, **TRIALS}.items())
    (folder / "run.log").write_text(log)


# known answers

def test_envelope_of_an_offset_sine():
    time = uneven_time(6e-6)
    rate = -4e5
    value = 0.02 + 5e-3 * np.exp(rate * time) * np.sin(2 * math.pi * 3.7e6 * time)
    centres, amplitudes, frequency = growth.envelope(time, value, 0.5e-6, 5.5e-6)
    assert frequency == pytest.approx(3.7e6, rel=1e-3)
    assert amplitudes == pytest.approx(5e-3 * np.exp(rate * centres), rel=0.02)
    assert growth.small_signal_rate(centres, amplitudes) == pytest.approx(rate, rel=1e-3)


def test_small_signal_rate_of_growth_and_decay():
    centres = np.linspace(0, 4e-6, 33)
    assert growth.small_signal_rate(centres, 2e-3 * np.exp(6e5 * centres)) == pytest.approx(6e5, rel=1e-6)
    assert growth.small_signal_rate(centres, 15e-3 * np.exp(-9e5 * centres)) == pytest.approx(-9e5, rel=1e-6)


def test_small_signal_rate_ignores_the_compressed_part():
    centres = np.linspace(0, 6e-6, 49)
    amplitudes = np.minimum(2e-3 * np.exp(1e6 * centres), 0.05 + 0 * centres)
    assert growth.small_signal_rate(centres, amplitudes) == pytest.approx(1e6, rel=1e-6)


def test_small_signal_rate_needs_a_small_start_and_whole_periods():
    centres = np.linspace(0, 4e-6, 33)
    with pytest.raises(measure.MeasureError):
        growth.small_signal_rate(centres, 25e-3 * np.exp(-5e5 * centres))
    with pytest.raises(measure.MeasureError):
        growth.small_signal_rate(centres, 15e-3 * np.exp(2e6 * centres))


def test_envelope_of_less_than_a_period_fails():
    time = uneven_time(2e-6)
    with pytest.raises(measure.MeasureError):
        growth.envelope(time, 1e-3 * np.sin(2 * math.pi * F_SMALL * time), 1e-6, 1.2e-6)


def test_threshold_between_the_trial_codes():
    assert growth.threshold_code([8, 24], [5e5, -1.1e6]) == pytest.approx(13)
    assert growth.threshold_code([24, 8], [-1.1e6, 5e5]) == pytest.approx(13)


def test_threshold_outside_the_trial_codes():
    assert growth.threshold_code([8, 24], [-5e5, -2.1e6]) == pytest.approx(3)
    assert growth.threshold_code([8, 24], [2.8e6, 1.2e6]) == pytest.approx(36)


@pytest.mark.parametrize("threshold, margin", [(2.5, 2.5), (27.0, 4.0), (13.0, 13.0), (18.0, 13.0),
                                               (-1.0, -1.0), (33.0, -2.0)])
def test_margin_to_the_nearer_end(threshold, margin):
    assert growth.margin_lsb(threshold) == pytest.approx(margin)


# the calibrated code follows the square of the code-0 swing against the reference
@pytest.mark.parametrize("threshold, swing, code", [(13.0, 0.3, 13.0 * 5 / 9), (28.0, 0.25, 10.08),
                                                    (30.0, 0.6, 30.0 * 8 / 9), (-2.0, 0.05, -2.0)])
def test_calibrated_code(threshold, swing, code):
    assert growth.calibrated_code(threshold, swing) == pytest.approx(code, abs=1e-9)


def test_calibrated_code_below_the_reference_is_negative():
    assert growth.calibrated_code(3.0, 0.141) < 0
    assert growth.calibrated_code(3.0, 0.141) == pytest.approx(-3.04, abs=0.01)


@pytest.mark.parametrize("swing", [0.0, -0.2, math.nan])
def test_calibrated_code_without_a_swing_fails(swing):
    with pytest.raises(measure.MeasureError):
        growth.calibrated_code(13.0, swing)


# whole runs

def test_run_with_a_known_threshold(tmp_path):
    write_run(tmp_path, threshold=13.0, per_code=1e5)
    figures, reasons = growth.mismatch(tmp_path)
    assert reasons == []
    assert figures["starts"] == 1
    assert figures["rate_code8_per_us"] == pytest.approx(0.5, rel=0.03)
    assert figures["rate_code24_per_us"] == pytest.approx(-1.1, rel=0.03)
    assert figures["th_code"] == pytest.approx(13.0, abs=0.2)
    assert figures["margin_lsb"] == pytest.approx(13.0, abs=0.2)
    assert figures["cal_code"] == pytest.approx(13.0 * 5 / 9, abs=0.2)
    assert figures["cal_margin_lsb"] == pytest.approx(13.0 * 5 / 9, abs=0.2)


# the margin is taken to the nearer end of the range, whichever it is
@pytest.mark.parametrize("threshold, rate_code8, margin", [(3.0, -0.5, 3.0), (24.0, 1.6, 7.0)])
def test_run_near_either_end_of_the_range(tmp_path, threshold, rate_code8, margin):
    write_run(tmp_path, threshold=threshold, per_code=1e5)
    figures, reasons = growth.mismatch(tmp_path)
    assert reasons == []
    assert figures["rate_code8_per_us"] == pytest.approx(rate_code8, rel=0.03)
    assert figures["th_code"] == pytest.approx(threshold, abs=0.2)
    assert figures["margin_lsb"] == pytest.approx(margin, abs=0.2)


def test_run_that_never_starts(tmp_path):
    write_run(tmp_path, threshold=-2.0, per_code=1e5)
    figures, reasons = growth.mismatch(tmp_path)
    assert figures["starts"] == 0
    assert any("code 0" in reason for reason in reasons)


def test_release_transient_is_no_start(tmp_path):
    write_run(tmp_path, threshold=-2.0, per_code=1e5, release=150e-3)
    figures, _ = growth.mismatch(tmp_path)
    assert figures["starts"] == 0


def test_code_31_that_does_not_decay_fails(tmp_path):
    write_run(tmp_path, threshold=33.0, per_code=1e5)
    figures, reasons = growth.mismatch(tmp_path)
    assert figures["starts"] == 1
    assert figures["margin_lsb"] == -1
    assert "th_code" not in figures
    assert any("code 31" in reason for reason in reasons)


def test_window_opening_above_20_mv_fails(tmp_path):
    write_run(tmp_path, threshold=13.0, per_code=1e5, kick=30e-3)
    figures, reasons = growth.mismatch(tmp_path)
    assert figures["margin_lsb"] == -1
    assert any("opens at" in reason for reason in reasons)


def test_rate_rising_with_the_code_fails():
    with pytest.raises(measure.MeasureError):
        growth.threshold_code([8, 24], [-5e5, 1.1e6])


# bad input

def test_missing_wave_fails(tmp_path, monkeypatch):
    write_run(tmp_path)
    (tmp_path / "mc_wave.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert growth.main(["growth"]) == 1


def test_garbled_wave_fails(tmp_path, monkeypatch):
    write_run(tmp_path)
    shutil.copy(CASES / "mc_garbled_wave.txt", tmp_path / "mc_wave.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert growth.main(["growth"]) == 1


def test_log_without_a_trial_code_fails(tmp_path, monkeypatch):
    write_run(tmp_path, log=(CASES / "mc_run_without_trial2.log").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert growth.main(["growth"]) == 1


def test_run_that_ends_early_fails(tmp_path):
    write_run(tmp_path, stop=23e-6)
    with pytest.raises(measure.MeasureError):
        growth.mismatch(tmp_path)


def test_missing_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    assert growth.main(["growth"]) == 1
