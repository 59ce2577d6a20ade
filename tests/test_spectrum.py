# ------------------------------------------------------------------
# test_spectrum.py -- known answers for the FFT figures
# ------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import spectrum  # noqa: E402

RECORD = 10e-6
STEP = 1e-9


def record(components, start=0.0, stop=RECORD, step=STEP):
    t = np.arange(start, stop + step / 2, step)
    v = np.zeros_like(t)
    for amplitude, frequency, phase in components:
        v += amplitude * np.cos(2 * math.pi * frequency * t + phase)
    return t, v


def two_tone(im3_low_db, im3_high_db, tone=0.2):
    low = tone * 10 ** (im3_low_db / 20)
    high = tone * 10 ** (im3_high_db / 20)
    return record([(tone, 0.8e6, 0.3), (tone, 0.9e6, 1.1),
                   (low, 0.7e6, 0.5), (high, 1.0e6, 2.0)])


# ------------------------------------------------------------------
# IM3
# ------------------------------------------------------------------

def test_im3_known_pair():
    t, v = two_tone(-65.0, -65.0)
    signal = spectrum.uniform(t, v, 0.0, RECORD)
    assert spectrum.im3_dbc(signal, 0.8e6, 0.9e6) == pytest.approx(-65.0, abs=0.05)


def test_im3_tones_swapped():
    t, v = two_tone(-62.0, -70.0)
    signal = spectrum.uniform(t, v, 0.0, RECORD)
    forward = spectrum.im3_dbc(signal, 0.8e6, 0.9e6)
    reverse = spectrum.im3_dbc(signal, 0.9e6, 0.8e6)
    assert forward == pytest.approx(-62.0, abs=0.05)
    assert reverse == pytest.approx(forward, abs=1e-9)


@pytest.mark.parametrize("low, high", [(-61.0, -68.0), (-68.0, -61.0)])
def test_im3_worst_product_both_orders(low, high):
    t, v = two_tone(low, high)
    signal = spectrum.uniform(t, v, 0.0, RECORD)
    assert spectrum.im3_dbc(signal, 0.8e6, 0.9e6) == pytest.approx(-61.0, abs=0.05)


def test_im3_scales_with_amplitude():
    # a product 6 dB higher must read 6 dB higher, not a factor of 2 in power
    t, v = two_tone(-70.0, -70.0)
    t2, v2 = two_tone(-64.0, -64.0)
    a = spectrum.im3_dbc(spectrum.uniform(t, v, 0.0, RECORD), 0.8e6, 0.9e6)
    b = spectrum.im3_dbc(spectrum.uniform(t2, v2, 0.0, RECORD), 0.8e6, 0.9e6)
    assert b - a == pytest.approx(6.0, abs=0.05)


def test_im3_garbled_record_fails():
    t, v = two_tone(-65.0, -65.0)
    v = v.copy()
    v[1234] = np.nan
    with pytest.raises(spectrum.RecordError):
        spectrum.uniform(t, v, 0.0, RECORD)


def test_im3_time_running_backwards_fails():
    t, v = two_tone(-65.0, -65.0)
    t = t.copy()
    t[500], t[501] = t[501], t[500]
    with pytest.raises(spectrum.RecordError):
        spectrum.uniform(t, v, 0.0, RECORD)


def test_repeated_time_points_are_dropped():
    t, v = two_tone(-65.0, -65.0)
    t = np.insert(t, 700, t[700])
    v = np.insert(v, 700, v[700] + 0.5)
    signal = spectrum.uniform(t, v, 0.0, RECORD)
    assert spectrum.im3_dbc(signal, 0.8e6, 0.9e6) == pytest.approx(-65.0, abs=0.05)


def test_im3_short_record_fails():
    t, v = two_tone(-65.0, -65.0)
    with pytest.raises(spectrum.RecordError):
        spectrum.uniform(t[: len(t) // 2], v[: len(v) // 2], 0.0, RECORD)


def test_im3_missing_tones_fail():
    t, v = record([(1e-4, 0.7e6, 0.0)])
    signal = spectrum.uniform(t, v, 0.0, RECORD)
    with pytest.raises(spectrum.RecordError):
        spectrum.im3_dbc(signal, 0.8e6, 0.9e6)


def test_im3_off_bin_tone_fails():
    t, v = two_tone(-65.0, -65.0)
    signal = spectrum.uniform(t, v, 0.0, RECORD)
    with pytest.raises(spectrum.RecordError):
        spectrum.im3_dbc(signal, 0.85e6, 0.9e6)


def test_im3_garbled_file_fails(tmp_path):
    (tmp_path / "im3_keys.txt").write_text("f1 = 800000\nf2 = 900000\nrecord_stop = 1e-5\n")
    (tmp_path / "im3_out.txt").write_text("0 0.1\n1e-9 garbage\n")
    assert spectrum.main(["spectrum.py", "im3", str(tmp_path)]) == 1


# ------------------------------------------------------------------
# calibrated response
# ------------------------------------------------------------------

def butterworth_db(frequency, cutoff, gain_db=0.0):
    return gain_db - 10 * math.log10(1 + (frequency / cutoff) ** 4)


TONES = [0.2e6, 1.0e6, 1.7e6, 1.8e6, 1.9e6, 2.0e6, 2.1e6, 2.2e6, 2.3e6, 8.0e6]


@pytest.mark.parametrize("cutoff", [1.87e6, 2.0e6, 2.13e6])
def test_cutoff_of_known_response(cutoff):
    gains = [butterworth_db(f, cutoff) for f in TONES]
    assert spectrum.cutoff_hz(TONES, gains, gains[0]) == pytest.approx(cutoff, rel=2e-3)


def test_cutoff_order_of_tones_does_not_matter():
    gains = [butterworth_db(f, 2.05e6) for f in TONES]
    forward = spectrum.cutoff_hz(TONES, gains, gains[0])
    reverse = spectrum.cutoff_hz(TONES[::-1], gains[::-1], gains[0])
    assert reverse == pytest.approx(forward, rel=1e-12)


def test_cutoff_without_crossing_fails():
    gains = [0.0 for _ in TONES]
    with pytest.raises(spectrum.RecordError):
        spectrum.cutoff_hz(TONES, gains, 0.0)


def test_gains_from_records():
    amplitudes = {f: 0.01 for f in TONES}
    t, stimulus = record([(amplitudes[f], f, 0.1 * i) for i, f in enumerate(TONES)])
    _, output = record([(amplitudes[f] * 10 ** (butterworth_db(f, 2e6, 6.0) / 20), f, 0.1 * i)
                        for i, f in enumerate(TONES)])
    gains = spectrum.gains_db(spectrum.uniform(t, output, 0, RECORD),
                              spectrum.uniform(t, stimulus, 0, RECORD), TONES)
    expected = [butterworth_db(f, 2e6, 6.0) for f in TONES]
    assert np.allclose(gains, expected, atol=0.01)


def test_mask_margin_of_known_response():
    gains = [butterworth_db(f, 2.0e6) for f in TONES]
    # 8 MHz sits 24.1 dB down; 1 MHz at -0.26 dB; 0.2 MHz at 0 dB
    assert spectrum.mask_margin_db(TONES, gains, 0.0) == pytest.approx(1.0, abs=1e-3)
    low_cutoff = [butterworth_db(f, 1.0e6) for f in TONES]
    assert spectrum.mask_margin_db(TONES, low_cutoff, 0.0) == pytest.approx(-1.0103, abs=1e-3)


def test_mask_margin_sign_of_gain_error():
    gains = [butterworth_db(f, 2.0e6) for f in TONES]
    high = spectrum.mask_margin_db(TONES, [g + 1.5 for g in gains], 0.0)
    low = spectrum.mask_margin_db(TONES, [g - 1.5 for g in gains], 0.0)
    assert high == pytest.approx(-0.5, abs=1e-3)
    assert low == pytest.approx(-0.5, abs=1e-3)


def test_settle_time_of_known_tail():
    t = np.linspace(0, 20e-6, 20001)
    v = 0.1 * (1 + 0.05 * np.exp(-t / 3e-6))
    # 5% decays to 1% after 3 us * ln 5
    expected = 3e-6 * math.log(5)
    assert spectrum.settle_time(t, v, 0.0, 0.1) == pytest.approx(expected, abs=2e-9)


def test_settle_time_of_zero_output_fails():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(spectrum.RecordError):
        spectrum.settle_time(t, np.zeros_like(t), 0.0, 0.0)


def test_keys_with_garbled_line_fail(tmp_path):
    path = tmp_path / "keys.txt"
    path.write_text("t_enable = 5e-7\nready at 7us\n")
    with pytest.raises(spectrum.RecordError):
        spectrum.load_keys(str(path))


# ------------------------------------------------------------------
# settling at the ADC's sampling instants
# ------------------------------------------------------------------

PERIOD = 31.25e-9
PHASE = 15.625e-9


def kicked_tail(kick_at):
    """A 5% tail on 0.1 V plus a 20% kick, 4 ns wide, once a clock period,
    starting kick_at after each period's start."""
    t = np.arange(0, 20e-6, 0.25e-9)
    v = 0.1 * (1 + 0.05 * np.exp(-t / 3e-6))
    inside = (np.mod(t, PERIOD) >= kick_at) & (np.mod(t, PERIOD) < kick_at + 4e-9)
    v[inside] -= 0.02
    return t, v


def test_sample_points_fall_on_the_phase():
    t = np.arange(0, 1e-6, 1e-10)
    instants, values = spectrum.sample_points(t, t, 0.0, 1e-6, PERIOD, PHASE)
    assert instants[0] == pytest.approx(PHASE)
    assert np.allclose(np.diff(instants), PERIOD, rtol=0, atol=1e-15)
    assert np.allclose(values, instants, rtol=0, atol=1e-15)


def test_kick_between_samples_is_not_judged():
    t, v = kicked_tail(kick_at=20e-9)
    instants, samples = spectrum.sample_points(t, v, 0.0, 20e-6, PERIOD, PHASE)
    settled = spectrum.settle_time(instants, samples, 0.0, 0.1)
    assert settled == pytest.approx(3e-6 * math.log(5), abs=PERIOD)


def test_kick_at_the_sampling_instant_is_judged():
    t, v = kicked_tail(kick_at=14e-9)
    instants, samples = spectrum.sample_points(t, v, 0.0, 20e-6, PERIOD, PHASE)
    assert spectrum.settle_time(instants, samples, 0.0, 0.1) > 19e-6


def test_raw_record_sees_the_kick():
    t, v = kicked_tail(kick_at=20e-9)
    assert spectrum.settle_time(t, v, 0.0, 0.1) > 19e-6


@pytest.mark.parametrize("period, phase", [(2 * PERIOD, PHASE), (PERIOD, PHASE + 8e-9)])
def test_wrong_period_or_phase_moves_the_samples(period, phase):
    t, v = kicked_tail(kick_at=20e-9)
    instants, samples = spectrum.sample_points(t, v, 0.0, 20e-6, period, phase)
    right, _ = spectrum.sample_points(t, v, 0.0, 20e-6, PERIOD, PHASE)
    assert len(instants) != len(right) or not np.allclose(instants, right, rtol=0, atol=1e-12)
    if period == PERIOD:
        assert spectrum.settle_time(instants, samples, 0.0, 0.1) > 19e-6


def test_sample_points_outside_the_record_fail():
    t = np.arange(0, 1e-6, 1e-10)
    with pytest.raises(spectrum.RecordError):
        spectrum.sample_points(t, t, 0.0, 2e-6, PERIOD, PHASE)


@pytest.mark.parametrize("period", [0.0, -PERIOD])
def test_sample_points_bad_period_fails(period):
    t = np.arange(0, 1e-6, 1e-10)
    with pytest.raises(spectrum.RecordError):
        spectrum.sample_points(t, t, 0.0, 1e-6, period, PHASE)


def test_cal_without_sampling_keys_fails(tmp_path):
    t = np.arange(0, 25e-6, 1e-9)
    np.savetxt(tmp_path / "cal_out.txt", np.column_stack((t, 0.1 + 0 * t)))
    np.savetxt(tmp_path / "cal_in.txt", np.column_stack((t, 0.1 + 0 * t)))
    (tmp_path / "cal_keys.txt").write_text(
        "t_enable = 5e-7\nt_ready = 7e-6\nsettled_start = 12e-6\n"
        "settled_stop = 13e-6\nrecord_stop = 24e-6\nsetting_db = 0\n")
    assert spectrum.main(["spectrum.py", "cal", str(tmp_path)]) == 1


# whole cal record on the multitone's own bin
# ------------------------------------------------------------------

CAL_TONES = [0.2e6, 1.0e6, 1.6e6, 1.8e6, 2.0e6, 2.2e6, 2.4e6, 8.0e6]
CAL_KEYS = ("t_enable = 5e-7\nt_ready = 3e-6\nsettled_start = 12.5e-6\n"
            "settled_stop = 13.5e-6\nrecord_stop = 19.5e-6\n"
            "sample_period = 31.25e-9\nsample_phase = 15.625e-9\n"
            "setting_db = 0\n")


def write_cal(folder, cutoff, tones=CAL_TONES, bin_line="bin_hz = 2e5\n"):
    t = np.arange(0, 19.5e-6 + 0.5e-9, 1e-9)
    tones_on = t >= 13.5e-6
    stimulus = np.where(tones_on, 0.0, 0.1)
    output = np.where(tones_on, 0.0, 0.1 * (1 - np.exp(-np.maximum(t - 0.5e-6, 0) / 1e-6)))
    for i, frequency in enumerate(tones):
        phase = 0.3 * i
        gain = 10 ** (butterworth_db(frequency, cutoff) / 20)
        stimulus += np.where(tones_on, 0.02 * np.cos(2 * math.pi * frequency * t + phase), 0)
        output += np.where(tones_on, 0.02 * gain * np.cos(2 * math.pi * frequency * t + phase), 0)
    np.savetxt(folder / "cal_out.txt", np.column_stack((t, output)))
    np.savetxt(folder / "cal_in.txt", np.column_stack((t, stimulus)))
    tone_lines = "".join(f"tone{i + 1:02d} = {f}\n" for i, f in enumerate(tones))
    (folder / "cal_keys.txt").write_text(CAL_KEYS + bin_line + tone_lines)


def figures(text):
    return {name.strip(): float(value) for name, _, value in
            (line.partition("=") for line in text.splitlines() if "=" in line)}


@pytest.mark.parametrize("cutoff", [1.9e6, 2.08e6])
def test_cal_record_on_a_coarse_bin(tmp_path, capsys, cutoff):
    write_cal(tmp_path, cutoff)
    assert spectrum.main(["spectrum.py", "cal", str(tmp_path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["fc_mhz"] == pytest.approx(cutoff / 1e6, rel=2e-3)
    # ready at 2.5 us after enable; the 1 us tail reaches 1% after ln(100) us
    assert printed["wake_us"] == pytest.approx(math.log(100), abs=0.05)


def test_cal_tone_off_its_bin_fails(tmp_path):
    write_cal(tmp_path, 2.0e6, tones=CAL_TONES[:-1] + [1.9e6])
    assert spectrum.main(["spectrum.py", "cal", str(tmp_path)]) == 1


def test_cal_without_its_bin_fails(tmp_path):
    write_cal(tmp_path, 2.0e6, bin_line="")
    assert spectrum.main(["spectrum.py", "cal", str(tmp_path)]) == 1


def test_cal_bin_finer_than_the_grid_fails(tmp_path):
    write_cal(tmp_path, 2.0e6, bin_line="bin_hz = 5e4\n")
    assert spectrum.main(["spectrum.py", "cal", str(tmp_path)]) == 1
