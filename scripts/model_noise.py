#!/usr/bin/env python3
# ------------------------------------------------------------------
# model_noise.py -- input-referred noise density of the model
# ------------------------------------------------------------------
"""The model's noise at the noise bench's setting, outside CI."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench  # noqa: E402
import model_sweeps  # noqa: E402
import spectrum  # noqa: E402

NOISE_HZ = 500e3
BAND_HZ = (400e3, 600e3)
GAIN_SETTING = 3
SAMPLE_NS = 2.5
SETTLE_NS = 10000.0
RECORD_NS = 1.0e6
SEGMENT_NS = 50000.0
TONE_LEVEL = 5e-3
BOLTZMANN = 1.380649e-23
SOURCES = ("vin", "e_in", "e_q", "e_2", "e_3", "n_1", "n_2")


# ------------------------------------------------------------------
# spectra
# ------------------------------------------------------------------

def welch_density(signal, sample_hz, segment):
    """One-sided power density (V^2/Hz) by Welch's method: Hann window,
    half-overlapped segments, each with its mean removed."""
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or not np.all(np.isfinite(signal)):
        raise spectrum.RecordError("the noise record holds a value that is not finite")
    if segment < 16 or len(signal) < 2 * segment:
        raise spectrum.RecordError(
            f"the noise record has {len(signal)} samples, needs two segments of {segment}")
    window = np.hanning(segment)
    scale = sample_hz * np.sum(window ** 2)
    hop = segment // 2
    starts = range(0, len(signal) - segment + 1, hop)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        part = signal[start:start + segment]
        power += np.abs(np.fft.rfft((part - np.mean(part)) * window)) ** 2
    power /= len(starts) * scale
    power[1:-1] *= 2.0
    return np.fft.rfftfreq(segment, 1.0 / sample_hz), power


def band_density(frequencies, power, low, high):
    """Root of the mean power density over [low, high], V/rtHz."""
    inside = (frequencies >= low) & (frequencies <= high)
    if np.count_nonzero(inside) < 2:
        raise spectrum.RecordError(f"fewer than two bins between {low:g} and {high:g} Hz")
    return math.sqrt(np.mean(power[inside]))


# ------------------------------------------------------------------
# the model's own equations, linearised
# ------------------------------------------------------------------

def source_densities(values, gain):
    """White densities of the model's sources, V/rtHz, in SOURCES order."""
    kelvin = values["TEMP_C"] + 273.15

    def thermal(resistance):
        return math.sqrt(8.0 * BOLTZMANN * kelvin * resistance)

    input_resistance = values[("R_IN_0DB", "R_IN_6DB", "R_IN_12DB", "R_IN_18DB")[gain]]
    return np.array([0.0, thermal(input_resistance), thermal(values["RQ"]),
                     thermal(values["R2"]), thermal(values["R3"]),
                     values["OTA_NOISE"], values["OTA_NOISE"]])


def transfers(values, code, gain, frequency):
    """vout per volt of each source of SOURCES, from the state equations of
    vigla_filter with the cubic term dropped. States q1, q2, u1, u2."""
    input_resistance = values[("R_IN_0DB", "R_IN_6DB", "R_IN_12DB", "R_IN_18DB")[gain]]
    rt = values["R_SOURCE"] + input_resistance
    r2, r3, rq = values["R2"], values["R3"], values["RQ"]
    c = values["C_FIXED"] + code * values["C_UNIT"]
    a1, a2 = values["OTA1_GAIN"], values["OTA2_GAIN"]
    w1 = 2 * math.pi * values["OTA1_POLE_HZ"]
    w2 = 2 * math.pi * values["OTA2_POLE_HZ"]

    states = np.array([
        [-(1 / rt + 1 / r3 + 1 / rq) / c, 0.0, (1 / rt + 1 / r3) / c, 1 / (r3 * c)],
        [0.0, -1 / (r2 * c), -1 / (r2 * c), 1 / (r2 * c)],
        [w1 * a1, 0.0, -w1 * (a1 + 1), 0.0],
        [0.0, w2 * a2, 0.0, -w2 * (a2 + 1)],
    ])
    drive = np.zeros((4, len(SOURCES)))
    drive[0, 0] = drive[0, 1] = -1 / (rt * c)
    drive[0, 2] = -1 / (rq * c)
    drive[0, 4] = -1 / (r3 * c)
    drive[1, 3] = -1 / (r2 * c)
    drive[2, 5] = -w1 * a1
    drive[3, 6] = -w2 * a2

    response = np.linalg.solve(2j * math.pi * frequency * np.eye(4) - states, drive)
    return response[3]


def equations_density(values, code, gain, frequency):
    """Input-referred density of the model's equations, V/rtHz, and the
    share of each source in the power."""
    transfer = transfers(values, code, gain, frequency)
    powers = (np.abs(transfer) * source_densities(values, gain)) ** 2
    total = math.sqrt(np.sum(powers)) / abs(transfer[0])
    return total, dict(zip(SOURCES[1:], powers[1:] / np.sum(powers)))


# ------------------------------------------------------------------
# model runs
# ------------------------------------------------------------------

def search_code(bench):
    """Code of the core deck's replica search, as the noise bench finds it."""
    log = os.path.join(bench, "core.log")
    try:
        text = open(log).read()
    except OSError as error:
        raise model_bench.BenchError(f"{log}: {error}") from error
    code = model_bench.parse_figures(text, ["code"])["code"]
    if code != round(code) or not 0 <= code <= 31:
        raise model_bench.BenchError(f"{log} gives code {code}")
    return int(code)


def read_record(path, sample_ns, record_ns):
    t, v = spectrum.load_record(path)
    expected = int(round(record_ns / sample_ns)) + 1
    if len(v) != expected:
        raise spectrum.RecordError(f"{path} has {len(v)} samples, expected {expected}")
    if np.max(np.abs(np.diff(t) - sample_ns * 1e-9)) > 1e-3 * sample_ns * 1e-9:
        raise spectrum.RecordError(f"{path} is not evenly sampled")
    return v


def noise_record(binary, folder, name, code, gain, average, record_ns=RECORD_NS):
    _, record = model_bench.launch_model(
        binary, folder, [], name,
        {"code": code, "gain": gain, "settle_ns": SETTLE_NS, "record_ns": record_ns,
         "sample_ns": SAMPLE_NS, "average": 1 if average else 0},
        timeout=3600)
    return read_record(record, SAMPLE_NS, record_ns)


def model_gain(binary, folder, code, gain):
    """|vout / vin| at NOISE_HZ from a noiseless coherent tone run."""
    signal, _ = model_bench.run_model(binary, folder, [(NOISE_HZ, TONE_LEVEL, 0.0)],
                                      "gain", code=code, gain=gain, settle_ns=SETTLE_NS)
    return abs(spectrum.tone_amplitudes(signal, [NOISE_HZ])[0]) / TONE_LEVEL


def input_density(signal, gain):
    segment = int(round(SEGMENT_NS / SAMPLE_NS))
    frequencies, power = welch_density(signal, 1e9 / SAMPLE_NS, segment)
    return band_density(frequencies, power, *BAND_HZ) / gain


def main(argv):
    if len(argv) != 3:
        print("usage: model_noise.py BENCH_FOLDER OUT_FOLDER")
        return 2
    root = os.getcwd()
    bench, folder = argv[1], argv[2]
    quiet_file = os.path.join(bench, "model_params.svh")
    noisy_file = os.path.join(bench, "model_params_noise.svh")
    values = model_sweeps.read_parameters(noisy_file)
    code = search_code(bench)

    quiet = model_sweeps.build(root, quiet_file, os.path.join(folder, "quiet"))
    noisy = model_sweeps.build(root, noisy_file, os.path.join(folder, "noisy"))
    gain = model_gain(quiet, os.path.join(folder, "quiet"), code, GAIN_SETTING)

    # The averaged record is the figure. The point-sampled one, as the IM3
    # sweep records, shows what folds into the band without the average.
    averaged = noise_record(noisy, os.path.join(folder, "noisy"), "noise_average",
                            code, GAIN_SETTING, True)
    sampled = noise_record(noisy, os.path.join(folder, "noisy"), "noise_point",
                           code, GAIN_SETTING, False)
    density, shares = equations_density(values, code, GAIN_SETTING, NOISE_HZ)

    lines = [f"code = {code}",
             f"gain_db = {20 * math.log10(gain):.4f}",
             f"vn_nv = {input_density(averaged, gain) * 1e9:.3f}",
             f"vn_point_sampled_nv = {input_density(sampled, gain) * 1e9:.3f}",
             f"vn_equations_nv = {density * 1e9:.3f}"]
    lines += [f"share_{name}_pct = {share * 100:.1f}" for name, share in shares.items()]
    with open(os.path.join(folder, "noise.txt"), "w") as out:
        out.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (model_bench.BenchError, spectrum.RecordError, OSError, KeyError) as error:
        print(f"error: {error}")
        sys.exit(1)
