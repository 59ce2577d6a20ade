#!/usr/bin/env python3
# ------------------------------------------------------------------
# model_sweeps.py -- cutoff, IM3 and gain-step sweeps on the model
# ------------------------------------------------------------------
"""Sweeps outside CI, on the model alone. Every figure comes from the model."""

import math
import os
import shutil
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench  # noqa: E402
import spectrum  # noqa: E402

IM3_LEVELS_VPPD = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6)
IM3_WINDOWS = 4
STEP_LEVEL = 5e-3


def read_parameters(path):
    values = {}
    for line in open(path).read().splitlines():
        fields = line.replace(";", "").split()
        if len(fields) == 5 and fields[0] == "localparam" and fields[1] == "real":
            values[fields[2]] = float(fields[4])
    for name in ("R2", "R3", "C_FIXED", "C_UNIT"):
        if name not in values:
            raise model_bench.BenchError(f"{path} has no {name}")
    return values


def build(root, parameters_file, folder):
    os.makedirs(folder, exist_ok=True)
    shutil.copyfile(parameters_file, os.path.join(folder, "model_params.svh"))
    return model_bench.build_model(root, folder)


# ------------------------------------------------------------------
# sweeps
# ------------------------------------------------------------------

def cutoff_sweep(binary, folder, values, out):
    out.write("code  C (pF)   fc, equations (MHz)  fc, transient (MHz)\n")
    for code in range(32):
        fc, fc_equations, _ = model_bench.model_cutoff(
            binary, folder, model_bench.expected_cutoff(values, code), code=code, name="cutoff")
        capacitance = (values["C_FIXED"] + code * values["C_UNIT"]) * 1e12
        out.write(f"{code:4d}  {capacitance:6.4f}   {fc_equations / 1e6:8.4f}"
                  f"             {fc / 1e6:8.4f}\n")
        out.flush()


def gain_sweep(binary, folder, out):
    out.write("code  gain 0 dB (dB)  step 6 (dB)  step 12 (dB)  step 18 (dB)\n")
    tone = [(200e3, STEP_LEVEL, 0.0)]
    for code in range(32):
        gains = []
        for setting in range(4):
            signal, _ = model_bench.run_model(binary, folder, tone, "step", code=code,
                                              gain=setting, settle_ns=3000.0)
            amplitude = abs(spectrum.tone_amplitudes(signal, [200e3])[0])
            gains.append(20 * math.log10(amplitude / STEP_LEVEL))
        out.write(f"{code:4d}  {gains[0]:14.4f}  {gains[1] - gains[0]:11.4f}"
                  f"  {gains[2] - gains[0]:12.4f}  {gains[3] - gains[0]:12.4f}\n")
        out.flush()


def im3_sweep(binary, folder, out, code=16):
    out.write("tones (Vppd each)  IM3 per 10 us window (dBc)           worst (dBc)\n")
    window = 1.0 / spectrum.BIN_HZ
    for level in IM3_LEVELS_VPPD:
        tones = [(0.8e6, level / 2, 0.3), (0.9e6, level / 2, 1.1)]
        record_ns = IM3_WINDOWS * window * 1e9
        signal_all, _ = model_bench.run_model(binary, folder, tones, "im3", code=code,
                                              gain=0, settle_ns=10000.0,
                                              record_ns=record_ns)
        per_window = len(signal_all) // IM3_WINDOWS
        figures = []
        for k in range(IM3_WINDOWS):
            part = signal_all[k * per_window:(k + 1) * per_window]
            figures.append(spectrum.im3_dbc(part, 0.8e6, 0.9e6))
        listed = "  ".join(f"{value:7.2f}" for value in figures)
        out.write(f"{level:17.2f}  {listed}  {max(figures):9.2f}\n")
        out.flush()


def main(argv):
    if len(argv) != 3:
        print("usage: model_sweeps.py BENCH_FOLDER OUT_FOLDER")
        return 2
    root = os.getcwd()
    bench, folder = argv[1], argv[2]
    quiet_file = os.path.join(bench, "model_params.svh")
    noisy_file = os.path.join(bench, "model_params_noise.svh")
    values = read_parameters(quiet_file)

    quiet = build(root, quiet_file, os.path.join(folder, "quiet"))
    noisy = build(root, noisy_file, os.path.join(folder, "noisy"))

    with open(os.path.join(folder, "cutoff.txt"), "w") as out:
        cutoff_sweep(quiet, os.path.join(folder, "quiet"), values, out)
    # IM3 is taken with the noise off, as in the transistor transients, and
    # again with it on, where the noise floor of a 0.1 MHz bin shows.
    with open(os.path.join(folder, "im3.txt"), "w") as out:
        im3_sweep(quiet, os.path.join(folder, "quiet"), out)
    with open(os.path.join(folder, "im3_noise.txt"), "w") as out:
        im3_sweep(noisy, os.path.join(folder, "noisy"), out)
    with open(os.path.join(folder, "gain_steps.txt"), "w") as out:
        gain_sweep(quiet, os.path.join(folder, "quiet"), out)
    for name in ("cutoff.txt", "im3.txt", "im3_noise.txt", "gain_steps.txt"):
        print(f"# {name}")
        print(open(os.path.join(folder, name)).read())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (model_bench.BenchError, spectrum.RecordError, OSError) as error:
        print(f"error: {error}")
        sys.exit(1)
