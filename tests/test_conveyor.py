import numpy as np
import pytest

from quadosc import conveyor, measure

SWEEP = np.arange(-0.9, 0.9001, 5e-3)


def write_swing(folder, yx=lambda y: -y, xz=lambda i: -i, soft=lambda y: -y, y_soft_scale=1.0, load=2e3):
    y = SWEEP.copy()
    x = yx(y)
    ix = x / load
    iz = xz(ix)
    y_soft = y_soft_scale * SWEEP
    x_soft = soft(y_soft)
    columns = []
    for column in (y, x, ix, iz, y_soft, x_soft):
        columns += [SWEEP, column]
    np.savetxt(folder / "conveyor_swing.txt", np.column_stack(columns))


def write_rx(folder, name, rx, gain=-1.0, y_per_amp=0.0):
    injected = np.arange(-100e-6, 100.1e-6, 2e-6)
    current_out = -0.8 * injected
    y = y_per_amp * current_out
    x = gain * y - rx * current_out + 3e-3
    np.savetxt(folder / name, np.column_stack([injected, current_out, injected, x, injected, y]))


def write_run(folder, rx=4.0, soft_rx=6.0, **swing):
    write_swing(folder, **swing)
    write_rx(folder, "conveyor_rx.txt", rx)
    write_rx(folder, "conveyor_rx_soft.txt", soft_rx, y_per_amp=-100.0)


# known answers

def test_ideal_inverting_conveyor(tmp_path):
    write_run(tmp_path)
    figures = conveyor.conveyor(tmp_path)
    assert figures["gain_yx"] == pytest.approx(1.0, abs=1e-6)
    assert figures["gain_xz"] == pytest.approx(1.0, abs=1e-6)
    assert figures["soft_gain_yx"] == pytest.approx(1.0, abs=1e-6)
    for name in ("gain_yx_err_pct", "gain_xz_err_pct", "soft_gain_yx_err_pct"):
        assert figures[name] == pytest.approx(0.0, abs=1e-6)


def test_cubic_error_at_the_swing_edge(tmp_path):
    # x = -0.98 (y + c y^3): the slope at 0.45 V is 1 + 3 c 0.45^2 times that at zero
    c = 0.1
    write_run(tmp_path, yx=lambda y: -0.98 * (y + c * y ** 3), xz=lambda i: -0.995 * i)
    figures = conveyor.conveyor(tmp_path)
    assert figures["gain_yx"] == pytest.approx(0.98, rel=1e-4)
    assert figures["gain_yx_err_pct"] == pytest.approx(100 * 3 * c * 0.45 ** 2, rel=0.01)
    assert figures["gain_xz"] == pytest.approx(0.995, rel=1e-6)


def test_only_the_swing_counts(tmp_path):
    # clipping beyond 0.5 V lies outside the +-0.45 V window
    write_run(tmp_path, yx=lambda y: -np.clip(y, -0.5, 0.5))
    assert conveyor.conveyor(tmp_path)["gain_yx_err_pct"] == pytest.approx(0.0, abs=0.5)


@pytest.mark.parametrize("low, high", [(0.95, 1.02), (1.02, 0.95)])
def test_the_larger_deviation_wins_in_either_order(tmp_path, low, high):
    gain = lambda y: np.where(y < 0, 1 + (low - 1) * (y / 0.45) ** 2, 1 + (high - 1) * (y / 0.45) ** 2)
    abscissa = SWEEP
    _, error = conveyor.gain_over_swing(abscissa, gain(abscissa))
    assert error == pytest.approx(5.0, rel=1e-6)


def test_soft_swing_scaled_by_its_source(tmp_path):
    write_run(tmp_path, soft=lambda y: -1.01 * y, y_soft_scale=0.7)
    assert conveyor.conveyor(tmp_path)["soft_gain_yx"] == pytest.approx(1.01, rel=1e-6)


def test_x_resistance_with_y_pulled_by_the_z_current(tmp_path):
    write_run(tmp_path, rx=4.0, soft_rx=6.0)
    figures = conveyor.conveyor(tmp_path)
    assert figures["rx_ohm"] == pytest.approx(4.0, rel=1e-6)
    assert figures["soft_rx_ohm"] == pytest.approx(6.0, rel=1e-6)


def test_a_negative_x_resistance_keeps_its_sign(tmp_path):
    write_run(tmp_path, rx=-4.0)
    assert conveyor.conveyor(tmp_path)["rx_ohm"] == pytest.approx(-4.0, rel=1e-6)


# inputs that must fail

def test_a_short_sweep_fails(tmp_path):
    write_run(tmp_path, y_soft_scale=0.4)
    with pytest.raises(measure.MeasureError):
        conveyor.conveyor(tmp_path)


def test_a_falling_abscissa_fails():
    with pytest.raises(measure.MeasureError):
        conveyor.gain_over_swing(-SWEEP, np.ones(SWEEP.size))


def test_a_missing_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "conveyor_rx_soft.txt").unlink()
    with pytest.raises(measure.MeasureError):
        conveyor.conveyor(tmp_path)


def test_a_garbled_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "conveyor_swing.txt").write_text("-0.9 -0.9 -0.9 nan\nnot numbers\n")
    with pytest.raises((measure.MeasureError, ValueError)):
        conveyor.conveyor(tmp_path)


def test_main_exits_non_zero_on_an_empty_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert conveyor.main(["conveyor"]) == 1
    assert "rx_ohm" not in capsys.readouterr().out
