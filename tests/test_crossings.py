from pathlib import Path

import pytest

from tools import crossings

CASES = Path(__file__).parent / "cases"


def body_row(text, name):
    return [line.split() for line in text.splitlines() if line.split()[:1] == [name]]


def test_figures_land_under_their_crossing():
    runs, rows = crossings.parse((CASES / "crossings_sim.log").read_text())
    text = crossings.render(runs, rows)
    assert body_row(text, "dnl_max_lsb") == [["dnl_max_lsb", "0.029023", "0.40771"]]
    assert body_row(text, "monotonic") == [["monotonic", "1", "0"]]


def test_solver_stop_is_reported_with_time_and_node():
    runs, rows = crossings.parse((CASES / "crossings_sim.log").read_text())
    text = crossings.render(runs, rows)
    assert "solver stop: timestep too small at 8.00 us, node vdd" in text
    assert body_row(text, "t90_us") == [["t90_us", "4.7686"]]


def test_rows_keep_their_verdict():
    runs, rows = crossings.parse((CASES / "crossings_sim.log").read_text())
    assert rows[0] == ("r4dac_dnl", "met on the schematic: 0.40771 LSB (at most 0.5) at hot_low; "
                                    "2 values from 0.029023 to 0.40771")
    assert rows[1][1].startswith("not measured")


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        crossings.parse("r4dac cold_high: r0_ohm=1878, dnl max 0.3\n")


def test_empty_log_fails():
    with pytest.raises(ValueError):
        crossings.parse("Not a sign-off.\n")


def test_shortened_figures_are_read_from_the_run_folder(tmp_path):
    run = tmp_path / "conveyor" / "cold_high"
    run.mkdir(parents=True)
    (run / "run.log").write_text("gain_yx = 0.9985\nnoise line\n")
    (run / "post.log").write_text("rx_ohm = 5.26\ngain_xz_err_pct = 1.2187\n")
    runs, _ = crossings.parse("conveyor cold_high: gain_xz_err_pct=1.2187 and 2 more\n", tmp_path)
    assert runs[("conveyor", "cold_high")] == {"gain_xz_err_pct": "1.2187", "gain_yx": "0.9985", "rx_ohm": "5.26"}


def test_shortened_figures_without_a_folder_fail():
    with pytest.raises(ValueError):
        crossings.parse("conveyor cold_high: gain_xz_err_pct=1.2187 and 2 more\n")


def test_shortened_figures_with_an_empty_folder_fail(tmp_path):
    with pytest.raises(ValueError):
        crossings.parse("conveyor cold_high: gain_xz_err_pct=1.2187 and 2 more\n", tmp_path)
