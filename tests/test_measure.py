import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from quadosc import measure, post

CASES = Path(__file__).parent / "cases"
F0 = 3.98e6
MID = 1.65


def uneven_time(stop, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5e-9, 2e-9, int(stop / 1e-9))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def sine(time, amplitude=0.2, phase_deg=0.0, third=0.0, second=0.0):
    w = 2 * math.pi * F0 * time
    shift = math.radians(phase_deg)
    return (MID + amplitude * np.sin(w + shift) + amplitude * second * np.sin(2 * w)
            + amplitude * third * np.sin(3 * w))


# known answers

def test_frequency_of_a_known_sine():
    time = uneven_time(10e-6)
    assert measure.frequency(time, sine(time)) == pytest.approx(F0, rel=1e-4)


def test_frequency_catches_half_rate():
    time = uneven_time(10e-6)
    slow = MID + 0.2 * np.sin(math.pi * F0 * time)
    assert measure.frequency(time, slow) == pytest.approx(F0 / 2, rel=1e-3)


def test_amplitude_of_a_known_sine():
    time = uneven_time(5e-6)
    assert measure.amplitude(time, sine(time, amplitude=0.21)) == pytest.approx(0.21, rel=2e-3)


def test_thd_of_known_harmonics():
    time = uneven_time(8e-6)
    expected = 10 * math.log10(0.01 ** 2 + 0.005 ** 2)
    assert measure.thd_dbc(time, sine(time, third=0.01, second=0.005)) == pytest.approx(expected, abs=0.1)


def test_thd_of_a_clean_sine_is_low():
    time = uneven_time(8e-6)
    assert measure.thd_dbc(time, sine(time)) < -70


def test_quadrature_of_sine_and_cosine():
    time = uneven_time(8e-6)
    errors = measure.phase_errors(time, sine(time, phase_deg=90), sine(time))
    assert np.max(np.abs(errors)) < 0.05


def test_phase_error_keeps_its_sign():
    time = uneven_time(8e-6)
    late = measure.phase_errors(time, sine(time, phase_deg=87), sine(time))
    early = measure.phase_errors(time, sine(time, phase_deg=93), sine(time))
    assert np.mean(late) == pytest.approx(-3, abs=0.05)
    assert np.mean(early) == pytest.approx(3, abs=0.05)


def test_inverted_or_swapped_pair_is_far_off():
    time = uneven_time(8e-6)
    inverted = measure.phase_errors(time, sine(time, phase_deg=-90), sine(time))
    swapped = measure.phase_errors(time, sine(time), sine(time, phase_deg=90))
    assert np.all(np.abs(inverted) > 179)
    assert np.all(np.abs(swapped) > 179)


# worst pick

@pytest.mark.parametrize("values, worst", [([1.0, -3.0, 2.0], -3.0), ([-3.0, 2.0, 1.0], -3.0),
                                           ([2.0, -1.0], 2.0), ([-1.0, 2.0], 2.0)])
def test_worst_magnitude_in_either_order(values, worst):
    assert measure.worst_magnitude(values) == worst


def test_negative_error_beyond_a_limit_stays_large():
    time = uneven_time(8e-6)
    errors = measure.phase_errors(time, sine(time, phase_deg=82), sine(time))
    assert abs(measure.worst_magnitude(errors)) > 5


# bad input

@pytest.mark.parametrize("time, value", [([], []), ([0, 1, 2], [0, 1]), (np.arange(50.0), np.full(50, np.nan)),
                                         (np.arange(50.0)[::-1], np.zeros(50))])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, value)


def test_flat_waveform_fails():
    time = uneven_time(2e-6)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.full(time.size, MID))
    with pytest.raises(measure.MeasureError):
        measure.amplitude(time, np.full(time.size, MID))


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_magnitude([])


# post script on a synthetic run

def write_run(folder, stop=60e-6, done_at=10e-6, r=2000.0, c_pf=20.0, log=None, code=9):
    time = uneven_time(stop, seed=3)
    v1 = sine(time, phase_deg=90, third=0.003)
    v2 = sine(time)
    done = np.where(time > done_at, 1.2, 0.0)
    columns = np.column_stack([time, v1, time, v2, time, done])
    np.savetxt(folder / "cal_wave.txt", columns)
    text = log if log is not None else f"r_replica_ohm = {r}\nc_replica_pf = {c_pf}\ncode = {code}\n"
    (folder / "run.log").write_text(text)


def test_post_figures_of_a_synthetic_run(tmp_path):
    r, c_pf = 2000.0, 1.05 / (2 * math.pi * F0 * 2000.0) * 1e12
    write_run(tmp_path, r=r, c_pf=c_pf)
    figures = post.calibration(tmp_path)
    assert figures["amp_mv"] == pytest.approx(200, abs=1)
    assert figures["freq_err_signed_pct"] == pytest.approx(5, abs=0.05)
    assert figures["freq_err_pct"] == pytest.approx(5, abs=0.05)
    assert figures["thd_dbc"] == pytest.approx(20 * math.log10(0.003), abs=0.2)
    assert figures["quad_err_deg"] < 0.1


def test_post_reports_a_low_frequency_as_a_magnitude(tmp_path):
    r, c_pf = 2000.0, 0.91 / (2 * math.pi * F0 * 2000.0) * 1e12
    write_run(tmp_path, r=r, c_pf=c_pf)
    figures = post.calibration(tmp_path)
    assert figures["freq_err_signed_pct"] == pytest.approx(-9, abs=0.05)
    assert figures["freq_err_pct"] == pytest.approx(9, abs=0.05)


def test_post_takes_the_later_of_two_samples_at_one_time(tmp_path):
    write_run(tmp_path)
    data = np.loadtxt(tmp_path / "cal_wave.txt")
    repeated = np.insert(data, 1000, data[1000] + [0, 5, 0, 5, 0, 0], axis=0)
    np.savetxt(tmp_path / "cal_wave.txt", repeated)
    time, wave = post.read_columns(tmp_path / "cal_wave.txt", ["v1", "v2", "done"])
    assert time.size == data.shape[0]
    assert wave["v1"][1000] == pytest.approx(data[1000, 1])
    assert post.calibration(tmp_path)["amp_mv"] == pytest.approx(200, abs=1)


def test_post_fails_when_time_runs_backwards(tmp_path):
    write_run(tmp_path)
    data = np.loadtxt(tmp_path / "cal_wave.txt")
    data[[1000, 1001]] = data[[1001, 1000]]
    np.savetxt(tmp_path / "cal_wave.txt", data)
    with pytest.raises(measure.MeasureError):
        post.read_columns(tmp_path / "cal_wave.txt", ["v1", "v2", "done"])


def test_post_fails_without_the_replica_capacitance(tmp_path):
    write_run(tmp_path, log=(CASES / "run_without_c.log").read_text())
    with pytest.raises(measure.MeasureError):
        post.calibration(tmp_path)


def test_post_fails_on_a_garbled_wave_file(tmp_path):
    write_run(tmp_path)
    shutil.copy(CASES / "garbled_wave.txt", tmp_path / "cal_wave.txt")
    with pytest.raises((measure.MeasureError, ValueError)):
        post.calibration(tmp_path)


def test_post_fails_when_done_never_rises(tmp_path):
    write_run(tmp_path, done_at=1.0)
    with pytest.raises(measure.MeasureError):
        post.calibration(tmp_path)


def test_post_fails_when_the_run_ends_early(tmp_path):
    write_run(tmp_path, stop=40e-6, done_at=10e-6)
    with pytest.raises(measure.MeasureError):
        post.calibration(tmp_path)


@pytest.mark.parametrize("code, margin", [(3, 3), (28, 3), (29, 2), (0, 0), (31, 0)])
def test_code_margin_from_either_end(tmp_path, code, margin):
    write_run(tmp_path, code=code)
    assert post.calibration(tmp_path)["code_margin_lsb"] == margin


@pytest.mark.parametrize("code", [-1, 32, 7.5])
def test_code_margin_of_an_impossible_code_fails(code):
    with pytest.raises(measure.MeasureError):
        post.code_margin(code)


def test_post_fails_without_the_code(tmp_path):
    write_run(tmp_path, log="r_replica_ohm = 2000\nc_replica_pf = 20\n")
    with pytest.raises(measure.MeasureError):
        post.calibration(tmp_path)


def test_post_exits_non_zero_on_a_missing_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    assert post.main(["post", "cal"]) == 1


# envelope growth

def test_growth_and_decay_rates_keep_their_sign():
    time = uneven_time(10e-6)
    w = 2 * math.pi * F0 * time
    growing = MID + 1e-3 * np.exp(3e5 * time) * np.sin(w)
    decaying = MID + 50e-3 * np.exp(-4e5 * time) * np.sin(w)
    assert measure.envelope_rate(time, growing, MID, 1e-3, 20e-3) == pytest.approx(3e5, rel=0.02)
    assert measure.envelope_rate(time, decaying, MID, 1e-3, 20e-3) == pytest.approx(-4e5, rel=0.02)


def test_envelope_outside_the_band_fails():
    time = uneven_time(5e-6)
    with pytest.raises(measure.MeasureError):
        measure.envelope_rate(time, sine(time, amplitude=0.3), MID, 1e-3, 20e-3)
