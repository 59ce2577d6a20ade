# ------------------------------------------------------------------
# test_model_bench.py -- known answers for the model bench's fits
# ------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402


# ------------------------------------------------------------------
# figures
# ------------------------------------------------------------------

def test_figures_read_from_a_log():
    log = "noise\nota1_gain_dc = 388.9\n fc_tr_hz            =  1.907787e+06\n"
    figures = model_bench.parse_figures(log, ["ota1_gain_dc", "fc_tr_hz"])
    assert figures["ota1_gain_dc"] == pytest.approx(388.9)
    assert figures["fc_tr_hz"] == pytest.approx(1.907787e6)


def test_missing_figure_fails():
    with pytest.raises(BenchError):
        model_bench.parse_figures("ota1_gain_dc = 388.9\n", ["ota2_gain_dc"])


def test_empty_figure_fails():
    # a failed analysis leaves "name = " with nothing after it
    with pytest.raises(BenchError):
        model_bench.parse_figures("ota_noise = \n", ["ota_noise"])


def test_figure_that_is_not_finite_fails():
    with pytest.raises(BenchError):
        model_bench.parse_figures("ota_noise = nan\n", ["ota_noise"])


def test_transfer_lines_read():
    text = "\n".join(f"transfer {0.02 * k} {0.02 * k / 400}" for k in range(10))
    vout, vx = model_bench.parse_transfer(text)
    assert len(vout) == 10
    assert vx[5] == pytest.approx(0.1 / 400)


def test_garbled_transfer_line_fails():
    text = "\n".join(f"transfer {0.02 * k} {0.02 * k / 400}" for k in range(10))
    with pytest.raises(BenchError):
        model_bench.parse_transfer(text + "\ntransfer 0.3\n")


def test_transfer_with_missed_points_fails():
    with pytest.raises(BenchError):
        model_bench.parse_transfer("transfer 0 0\ntransfer 0.02 5e-5\n")


# ------------------------------------------------------------------
# capacitor map
# ------------------------------------------------------------------

def test_capacitor_map_of_known_array():
    values = [1.79e-12 + k * 48.25e-15 for k in range(32)]
    fixed, unit, deviation = model_bench.capacitor_map(values)
    assert fixed == pytest.approx(1.79e-12, rel=1e-9)
    assert unit == pytest.approx(48.25e-15, rel=1e-9)
    assert deviation == pytest.approx(0.0, abs=1e-9)


def test_capacitor_map_sees_a_doubled_unit():
    values = [1.79e-12 + k * 96.5e-15 for k in range(32)]
    _, unit, _ = model_bench.capacitor_map(values)
    assert unit == pytest.approx(96.5e-15, rel=1e-9)


def test_capacitor_map_reports_a_missing_bit():
    # bit 3 open: every code with it set lacks eight units
    values = [1.79e-12 + (k & ~8) * 48.25e-15 for k in range(32)]
    _, _, deviation = model_bench.capacitor_map(values)
    assert deviation > 5


def test_capacitor_map_falling_with_code_fails():
    values = [1.79e-12 + (31 - k) * 48.25e-15 for k in range(32)]
    with pytest.raises(BenchError):
        model_bench.capacitor_map(values)


def test_capacitor_map_short_list_fails():
    with pytest.raises(BenchError):
        model_bench.capacitor_map([1e-12] * 31)


# ------------------------------------------------------------------
# OTA pole and cubic term
# ------------------------------------------------------------------

def test_single_pole_of_known_gain():
    gain, pole = 400.0, 1.6e6
    high = gain / math.sqrt(1 + (2e6 / pole) ** 2)
    assert model_bench.single_pole(gain, high, 2e6) == pytest.approx(pole, rel=1e-9)


def test_single_pole_with_gains_swapped_fails():
    high = 400.0 / math.sqrt(1 + (2e6 / 1.6e6) ** 2)
    with pytest.raises(BenchError):
        model_bench.single_pole(high, 400.0, 2e6)


def transfer(k3, gain, low, high, offset=0.0, points=51):
    vout = np.linspace(low, high, points)
    return vout, (vout + k3 * vout ** 3) / gain + offset


@pytest.mark.parametrize("k3", [0.3, -0.3, 0.6])
def test_cubic_term_of_known_transfer(k3):
    k3_fit, gain = model_bench.cubic_term(*transfer(k3, 436.0, 0.0, 0.5))
    assert k3_fit == pytest.approx(k3, rel=1e-6)
    assert gain == pytest.approx(436.0, rel=1e-6)


@pytest.mark.parametrize("low, high", [(0.0, 0.5), (-0.5, 0.0), (-0.5, 0.5)])
def test_cubic_term_either_side_and_offset(low, high):
    k3_fit, _ = model_bench.cubic_term(*transfer(0.3, 436.0, low, high, offset=2e-4))
    assert k3_fit == pytest.approx(0.3, rel=1e-6)


def test_cubic_term_short_sweep_fails():
    with pytest.raises(BenchError):
        model_bench.cubic_term(*transfer(0.3, 436.0, 0.0, 0.2))


def test_cubic_term_with_nan_fails():
    vout, vx = transfer(0.3, 436.0, 0.0, 0.5)
    vx[7] = np.nan
    with pytest.raises(BenchError):
        model_bench.cubic_term(vout, vx)


def test_cubic_term_inverted_gain_fails():
    vout, vx = transfer(0.3, 436.0, 0.0, 0.5)
    with pytest.raises(BenchError):
        model_bench.cubic_term(vout, -vx)


# ------------------------------------------------------------------
# set-up
# ------------------------------------------------------------------

def test_header_without_model_library_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(BenchError):
        model_bench.spiceinit(str(header))


def test_header_of_an_absent_kit_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib /nokit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n")
    with pytest.raises(BenchError):
        model_bench.spiceinit(str(header))


def test_cutoff_tones_lie_on_the_bin_and_span_the_cutoff():
    tones = model_bench.cutoff_tones(1.93e6)
    frequencies = [f for f, _, _ in tones]
    assert frequencies[0] == pytest.approx(200e3)
    assert min(frequencies[1:]) <= 0.8 * 1.93e6
    assert max(frequencies) >= 1.25 * 1.93e6
    assert all(abs(f / 100e3 - round(f / 100e3)) < 1e-9 for f in frequencies)


# ------------------------------------------------------------------
# core operating point
# ------------------------------------------------------------------

PARAMETERS = {"R3": 32.14e3, "R_IN_0DB": 31.15e3}


def test_core_on_its_common_mode_passes():
    model_bench.check_core({"core_output_cm_offset": -0.004, "core_gain_db": -0.02},
                           PARAMETERS)


@pytest.mark.parametrize("offset", [0.2, -0.2])
def test_core_off_its_common_mode_fails(offset):
    with pytest.raises(BenchError):
        model_bench.check_core({"core_output_cm_offset": offset, "core_gain_db": -0.02},
                               PARAMETERS)


@pytest.mark.parametrize("gain", [-7.73, 6.0])
def test_core_with_a_wrong_gain_fails(gain):
    with pytest.raises(BenchError):
        model_bench.check_core({"core_output_cm_offset": 0.0, "core_gain_db": gain},
                               PARAMETERS)
