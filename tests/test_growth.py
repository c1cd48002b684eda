import math

import numpy as np
import pytest

from quadosc import growth, measure

F_SMALL = 4.1e6


def uneven_time(stop, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5e-9, 2e-9, int(stop / 0.9e-9))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - 0.1e-9], stop)


# known answers

def test_envelope_of_an_offset_sine():
    time = uneven_time(6e-6)
    rate = -4e5
    value = 0.02 + 5e-3 * np.exp(rate * time) * np.sin(2 * math.pi * 3.7e6 * time)
    centres, amplitudes, frequency = growth.envelope(time, value, 0.5e-6, 5.5e-6)
    assert frequency == pytest.approx(3.7e6, rel=1e-3)
    assert amplitudes == pytest.approx(5e-3 * np.exp(rate * centres), rel=0.02)


def test_envelope_of_less_than_a_period_fails():
    time = uneven_time(2e-6)
    with pytest.raises(measure.MeasureError):
        growth.envelope(time, 1e-3 * np.sin(2 * math.pi * F_SMALL * time), 1e-6, 1.2e-6)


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
