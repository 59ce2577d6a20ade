# ------------------------------------------------------------------
# test_datasheet_figures.py -- parsing of the datasheet's curve inputs
# ------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import datasheet_figures  # noqa: E402
from datasheet_figures import FigureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


# ------------------------------------------------------------------
# model sweeps
# ------------------------------------------------------------------

def test_cutoff_read():
    codes, equations, transient = datasheet_figures.read_cutoff(CASES / "cutoff.txt")
    assert list(codes) == list(range(32))
    assert equations[14] == pytest.approx(2.24)
    assert transient[14] == pytest.approx(2.23)


def test_cutoff_with_a_missing_code_fails():
    with pytest.raises(FigureError):
        datasheet_figures.read_cutoff(CASES / "cutoff_short.txt")


def test_missing_sweep_fails():
    with pytest.raises(FigureError):
        datasheet_figures.read_cutoff(CASES / "no_such_file.txt")


def test_cutoff_is_not_a_gain_table():
    with pytest.raises(FigureError):
        datasheet_figures.read_cutoff(CASES / "gain_steps.txt")


def test_gain_settings_add_their_steps():
    codes, gains = datasheet_figures.read_gain_steps(CASES / "gain_steps.txt")
    assert len(codes) == 32
    assert gains[3] == pytest.approx([-0.5, 5.6, 11.7, 17.8])


def test_im3_read():
    levels, worst = datasheet_figures.read_im3(CASES / "im3.txt")
    assert list(levels) == pytest.approx([0.1, 0.2, 0.4])
    assert list(worst) == pytest.approx([-80.0, -66.0, -54.0])


def test_worst_im3_in_both_orders():
    assert datasheet_figures.worst_im3([-60.0, -70.0]) == -60.0
    assert datasheet_figures.worst_im3([-70.0, -60.0]) == -60.0


def test_im3_with_a_wrong_worst_fails():
    with pytest.raises(FigureError):
        datasheet_figures.read_im3(CASES / "im3_wrong_worst.txt")


def test_garbled_im3_fails():
    with pytest.raises(FigureError):
        datasheet_figures.read_im3(CASES / "im3_garbled.txt")


def test_im3_of_a_cubic_rises_two_db_per_db():
    levels = np.array([0.1, 0.2, 0.4, 0.8])
    im3 = -70.0 + 40.0 * np.log10(levels / 0.1)
    assert datasheet_figures.im3_slope(levels, im3) == pytest.approx(2.0)


# ------------------------------------------------------------------
# noise density
# ------------------------------------------------------------------

def test_noise_density_read():
    frequencies, input_density, output_density = datasheet_figures.read_noise_density(
        CASES / "noise_density.txt")
    assert list(frequencies) == pytest.approx([1e5, 1e6, 1e7])
    assert input_density[1] == pytest.approx(40.0)
    assert output_density[2] == pytest.approx(30.0)


def test_density_interpolated_on_log_scales():
    frequencies, input_density, _ = datasheet_figures.read_noise_density(
        CASES / "noise_density.txt")
    expected = 10.0 * 4.0 ** math.log10(5.0)
    assert datasheet_figures.density_at(frequencies, input_density, 500e3) == \
        pytest.approx(expected, rel=1e-9)


def test_density_outside_the_sweep_fails():
    frequencies, input_density, _ = datasheet_figures.read_noise_density(
        CASES / "noise_density.txt")
    with pytest.raises(FigureError):
        datasheet_figures.density_at(frequencies, input_density, 20e6)


def test_noise_density_with_nan_fails():
    with pytest.raises(FigureError):
        datasheet_figures.read_noise_density(CASES / "noise_density_nan.txt")


def test_noise_density_with_other_columns_fails():
    with pytest.raises(FigureError):
        datasheet_figures.read_noise_density(CASES / "noise_density_complex.txt")


# ------------------------------------------------------------------
# wake-up trace
# ------------------------------------------------------------------

def test_wake_events():
    trace = datasheet_figures.read_wake_trace(CASES / "wake_trace.txt")
    en_ns, ready_ns, trials, final = datasheet_figures.wake_events(trace)
    assert en_ns == pytest.approx(150.0)
    assert ready_ns - en_ns == pytest.approx(250.0)
    assert trials == [16, 24]
    assert final == 20


def test_wake_trace_with_a_short_row_fails():
    with pytest.raises(FigureError):
        datasheet_figures.read_wake_trace(CASES / "wake_trace_short_row.txt")


def test_wake_without_ready_fails():
    trace = datasheet_figures.read_wake_trace(CASES / "wake_trace_never_ready.txt")
    with pytest.raises(FigureError):
        datasheet_figures.wake_events(trace)


def test_missing_inputs_end_the_run(tmp_path, capsys):
    status = datasheet_figures.main(["--sweeps", str(tmp_path), "--noise",
                                     str(CASES / "noise_density.txt"), "--wake",
                                     str(CASES / "wake_trace.txt"), "--out", str(tmp_path)])
    assert status == 1
    assert "cutoff.txt" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))
