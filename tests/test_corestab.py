import math

import numpy as np
import pytest

from quadosc import corestab, measure, stability

FREQUENCY = np.logspace(5, math.log10(2e9), 170)
UNITY = 25e6


def write_run(folder, margins):
    """Delayed integrators that cross 1 at UNITY with the given margins."""
    for loop in stability.LOOPS:
        for code in stability.CODES:
            delay = (90 - margins[loop, code]) / (360 * UNITY)
            gain = UNITY / (1j * FREQUENCY) * np.exp(-2j * math.pi * FREQUENCY * delay)
            np.savetxt(folder / f"stab_{loop}_code{code}.txt",
                       np.column_stack([FREQUENCY, gain.real, FREQUENCY, gain.imag]))


def test_the_worst_loop_and_code_is_printed(tmp_path):
    margins = {(loop, code): 70.0 for loop in stability.LOOPS for code in stability.CODES}
    margins["b", 31] = 57.0
    margins["c", 0] = 61.0
    write_run(tmp_path, margins)
    figures = corestab.core_stability(tmp_path)
    assert figures["pm_min_deg"] == pytest.approx(57.0, abs=0.3)
    assert figures["pm_c_deg"] == pytest.approx(61.0, abs=0.3)
    assert figures["pm_a_code31_deg"] == pytest.approx(70.0, abs=0.3)


def test_a_missing_loop_fails(tmp_path):
    write_run(tmp_path, {(loop, code): 60.0 for loop in stability.LOOPS for code in stability.CODES})
    (tmp_path / "stab_c_code0.txt").unlink()
    with pytest.raises(measure.MeasureError):
        corestab.core_stability(tmp_path)


def test_main_exits_non_zero_on_a_garbled_file(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, {(loop, code): 60.0 for loop in stability.LOOPS for code in stability.CODES})
    (tmp_path / "stab_a_code31.txt").write_text("1e5 0.1 1e5\nnot numbers\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert corestab.main(["corestab"]) == 1
    assert "pm_min_deg" not in capsys.readouterr().out
