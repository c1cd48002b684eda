import math

import numpy as np
import pytest

from quadosc import measure, stability

FREQUENCY = np.logspace(5, math.log10(2e9), 170)
UNITY = 25e6


def delayed_integrator(delay, unity=UNITY):
    """Loop gain unity/(j f) with a pure delay: it crosses 1 at unity with a margin of 90 - 360 unity delay."""
    return unity / (1j * FREQUENCY) * np.exp(-2j * math.pi * FREQUENCY * delay)


def write_loop(path, gain):
    np.savetxt(path, np.column_stack([FREQUENCY, gain.real, FREQUENCY, gain.imag]))


def write_run(folder, margins):
    for loop in stability.LOOPS:
        for code in stability.CODES:
            delay = (90 - margins[loop][code]) / (360 * UNITY)
            write_loop(folder / f"stab_{loop}_code{code}.txt", delayed_integrator(delay))


# known answers

def test_margin_and_crossover_of_a_delayed_integrator():
    crossover, margin = stability.phase_margin(FREQUENCY, delayed_integrator(2.5e-9))
    assert crossover == pytest.approx(UNITY, rel=2e-3)
    assert margin == pytest.approx(67.5, abs=0.3)


def test_a_large_delay_gives_a_negative_margin_not_a_turn_away():
    _, margin = stability.phase_margin(FREQUENCY, delayed_integrator(120 / (360 * UNITY)))
    assert margin == pytest.approx(-30, abs=0.3)


def test_a_swapped_sign_moves_the_margin_by_half_a_turn():
    _, margin = stability.phase_margin(FREQUENCY, -delayed_integrator(2.5e-9))
    assert margin == pytest.approx(67.5 - 180, abs=0.3)


def test_the_rising_crossing_of_the_outer_loop_is_left_out():
    ratio = (FREQUENCY / 4e6) ** 2
    gain = 3 * ratio / (1 + ratio) * delayed_integrator(2.5e-9, unity=UNITY / 3)
    assert abs(gain[0]) < 0.2
    crossings = stability.phase_margins(FREQUENCY, gain)
    assert len(crossings) == 1
    # |gain| = x / (1 + x^2) * UNITY / 4 MHz with x = f / 4 MHz, which is 1 at the larger root
    ratio = UNITY / 4e6
    x = (ratio + math.sqrt(ratio * ratio - 4)) / 2
    assert crossings[0][0] == pytest.approx(4e6 * x, rel=2e-3)


def test_fold():
    assert stability.fold(424.45) == pytest.approx(64.45)
    assert stability.fold(-200) == pytest.approx(160)
    assert stability.fold(10) == pytest.approx(10)


# worst of the two codes, either order

@pytest.mark.parametrize("first, second", [(63.0, 58.0), (58.0, 63.0)])
def test_the_worse_code_is_printed(tmp_path, first, second):
    write_run(tmp_path, {loop: {0: first, 31: second} for loop in stability.LOOPS})
    figures = stability.stability(tmp_path)
    for loop in stability.LOOPS:
        assert figures[f"pm_{loop}_deg"] == pytest.approx(58.0, abs=0.3)
        assert figures[f"pm_{loop}_code0_deg"] == pytest.approx(first, abs=0.3)
        assert figures[f"pm_{loop}_code31_deg"] == pytest.approx(second, abs=0.3)
        assert figures[f"fu_{loop}_code0_mhz"] == pytest.approx(25.0, rel=2e-3)


# inputs that must fail

def test_no_crossing_fails():
    with pytest.raises(measure.MeasureError):
        stability.phase_margin(FREQUENCY, 0.5 * np.ones(FREQUENCY.size, dtype=complex))


def test_a_missing_code_fails(tmp_path):
    write_run(tmp_path, {loop: {0: 60.0, 31: 60.0} for loop in stability.LOOPS})
    (tmp_path / "stab_b_code31.txt").unlink()
    with pytest.raises(measure.MeasureError):
        stability.stability(tmp_path)


def test_a_garbled_file_fails(tmp_path):
    write_run(tmp_path, {loop: {0: 60.0, 31: 60.0} for loop in stability.LOOPS})
    (tmp_path / "stab_a_code0.txt").write_text("1e5 0.1 1e5 nan\nnot numbers\n")
    with pytest.raises((measure.MeasureError, ValueError)):
        stability.stability(tmp_path)


def test_a_non_finite_gain_fails(tmp_path):
    gain = delayed_integrator(2.5e-9)
    gain[40] = np.nan
    write_loop(tmp_path / "loop.txt", gain)
    with pytest.raises(measure.MeasureError):
        stability.read_loop(tmp_path / "loop.txt")


def test_main_exits_non_zero_on_an_empty_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main(["stability"]) == 1
    assert "pm_a_deg" not in capsys.readouterr().out
