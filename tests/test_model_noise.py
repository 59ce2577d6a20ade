# ------------------------------------------------------------------
# test_model_noise.py -- known answers for the model's noise density
# ------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_noise  # noqa: E402
from model_bench import BenchError  # noqa: E402
from spectrum import RecordError  # noqa: E402

SAMPLE_HZ = 40e6
SEGMENT = 2000

VALUES = {
    "R_SOURCE": 1.0e3, "R_IN_0DB": 31.0e3, "R_IN_6DB": 15.04e3, "R_IN_12DB": 7.04e3,
    "R_IN_18DB": 3.03e3, "R2": 32.0e3, "R3": 32.0e3, "RQ": 22.6e3,
    "C_FIXED": 1.79e-12, "C_UNIT": 48.25e-15,
    "OTA1_GAIN": 388.7, "OTA1_POLE_HZ": 1.634e6,
    "OTA2_GAIN": 435.9, "OTA2_POLE_HZ": 1.570e6,
    "OTA_NOISE": 7.58e-9, "TEMP_C": 27.0,
}


# ------------------------------------------------------------------
# Welch density
# ------------------------------------------------------------------

def white(density, samples, seed=3):
    sigma = density * math.sqrt(SAMPLE_HZ / 2)
    return np.random.default_rng(seed).normal(0.0, sigma, samples)


def test_white_noise_of_known_density():
    frequencies, power = model_noise.welch_density(white(20e-9, 200 * SEGMENT),
                                                   SAMPLE_HZ, SEGMENT)
    density = model_noise.band_density(frequencies, power, 400e3, 600e3)
    assert density == pytest.approx(20e-9, rel=0.04)


def test_sine_power_is_kept():
    t = np.arange(8 * SEGMENT) / SAMPLE_HZ
    frequencies, power = model_noise.welch_density(0.1 * np.sin(2 * math.pi * 500e3 * t),
                                                   SAMPLE_HZ, SEGMENT)
    step = frequencies[1] - frequencies[0]
    assert np.sum(power) * step == pytest.approx(0.1 ** 2 / 2, rel=0.01)


def test_short_record_fails():
    with pytest.raises(RecordError):
        model_noise.welch_density(white(20e-9, SEGMENT), SAMPLE_HZ, SEGMENT)


def test_record_with_nan_fails():
    signal = white(20e-9, 4 * SEGMENT)
    signal[100] = np.nan
    with pytest.raises(RecordError):
        model_noise.welch_density(signal, SAMPLE_HZ, SEGMENT)


def test_band_without_bins_fails():
    frequencies, power = model_noise.welch_density(white(20e-9, 4 * SEGMENT),
                                                   SAMPLE_HZ, SEGMENT)
    with pytest.raises(RecordError):
        model_noise.band_density(frequencies, power, 500e3, 500e3)


# ------------------------------------------------------------------
# the model's equations
# ------------------------------------------------------------------

def ideal(values):
    return dict(values, OTA1_GAIN=1e9, OTA2_GAIN=1e9, OTA1_POLE_HZ=1e9, OTA2_POLE_HZ=1e9)


def test_passband_gain_and_sign():
    values = ideal(VALUES)
    gain = model_noise.transfers(values, 13, 3, 1.0)[0]
    assert gain.real == pytest.approx(32.0e3 / 4.03e3, rel=1e-4)
    assert abs(gain.imag) < 1e-4


def test_transfer_follows_the_model_response():
    # |H| as the model's response function writes it, with finite OTAs
    values = VALUES
    w = 2 * math.pi * 2e6
    rt = values["R_SOURCE"] + values["R_IN_0DB"]
    c = values["C_FIXED"] + 16 * values["C_UNIT"]
    a1 = (1 + 1j * 2e6 / values["OTA1_POLE_HZ"]) / values["OTA1_GAIN"]
    a2 = (1 + 1j * 2e6 / values["OTA2_POLE_HZ"]) / values["OTA2_GAIN"]
    m = a2 + 1j * w * c * values["R2"] * (1 + a2)
    n = a1 * (1 / rt + 1 / values["R3"]) + (1 + a1) * (1 / values["RQ"] + 1j * w * c)
    expected = (1 / rt) / abs(1 / values["R3"] + m * n)
    assert abs(model_noise.transfers(values, 16, 0, 2e6)[0]) == pytest.approx(expected,
                                                                             rel=1e-9)


def test_resistor_noise_near_dc():
    values = dict(ideal(VALUES), OTA_NOISE=0.0)
    density, shares = model_noise.equations_density(values, 13, 3, 1e3)
    rt = 4.03e3
    four_kt = 8 * model_noise.BOLTZMANN * 300.15
    expected = math.sqrt(four_kt * (3.03e3 + 22.6e3 * (rt / 22.6e3) ** 2
                                    + 32e3 * (rt / 32e3) ** 2
                                    + 32e3 * (rt / 22.6e3) ** 2))
    assert density == pytest.approx(expected, rel=1e-3)
    assert shares["e_in"] > shares["e_3"]
    assert shares["n_1"] == 0.0


def test_ota_noise_adds():
    quiet, _ = model_noise.equations_density(dict(VALUES, OTA_NOISE=0.0), 13, 3, 500e3)
    noisy, _ = model_noise.equations_density(VALUES, 13, 3, 500e3)
    assert noisy > quiet * 1.1


# ------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------

def test_search_code_read(tmp_path):
    (tmp_path / "core.log").write_text("trial 16\ncode = 13\ncore_gain_db = -0.03\n")
    assert model_noise.search_code(str(tmp_path)) == 13


def test_missing_core_log_fails(tmp_path):
    with pytest.raises(BenchError):
        model_noise.search_code(str(tmp_path))


@pytest.mark.parametrize("line", ["code = \n", "code = 40\n", "code = 12.5\n"])
def test_garbled_code_fails(tmp_path, line):
    (tmp_path / "core.log").write_text(line)
    with pytest.raises(BenchError):
        model_noise.search_code(str(tmp_path))


def test_short_record_file_fails(tmp_path):
    path = tmp_path / "noise.rec"
    path.write_text("".join(f"{k * 2.5e-9:.6e} 0.0\n" for k in range(10)))
    with pytest.raises(RecordError):
        model_noise.read_record(str(path), 2.5, 100.0)


def test_record_file_read(tmp_path):
    path = tmp_path / "noise.rec"
    path.write_text("".join(f"{k * 2.5e-9:.6e} {k}e-6\n" for k in range(41)))
    values = model_noise.read_record(str(path), 2.5, 100.0)
    assert values[40] == pytest.approx(40e-6)
