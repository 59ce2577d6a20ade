#!/usr/bin/env python3
# ------------------------------------------------------------------
# datasheet_figures.py -- generator of the datasheet's PNG curves
# ------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy as np

CODES = 32
GAIN_SETTINGS_DB = (0, 6, 12, 18)
CUTOFF_LIMITS_MHZ = (1.9, 2.1)
IM3_LIMIT_DBC = -60.0
IM3_STRETCH_DBC = -66.0
NOISE_LIMIT_NV = 25.0
NOISE_SPOT_HZ = 500e3
WAKE_COLUMNS = ("time_ns", "en", "pd", "pd_tune", "rst_rep", "strobe", "cmp", "code",
                "ready", "vout")
NOISE_COLUMNS = ("frequency", "vin", "vout")


class FigureError(Exception):
    """An input can't give its curve."""


# ------------------------------------------------------------------
# tables
# ------------------------------------------------------------------

def read_lines(path):
    try:
        with open(path) as handle:
            return [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from error


def read_table(path, header_start, columns):
    """Rows of numbers under a header line that starts with header_start."""
    lines = read_lines(path)
    if not lines or not lines[0].startswith(header_start):
        raise FigureError(f"{path}: no header starting {header_start!r}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != columns:
            raise FigureError(f"{path}:{number}: expected {columns} numbers: {line.strip()}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise FigureError(f"{path}:{number}: unparsed line: {line.strip()}") from error
        if not all(math.isfinite(value) for value in row):
            raise FigureError(f"{path}:{number}: value not finite: {line.strip()}")
        rows.append(row)
    if not rows:
        raise FigureError(f"{path}: no rows")
    return np.array(rows)


def check_codes(path, codes):
    if len(codes) != CODES or list(codes) != list(range(CODES)):
        raise FigureError(f"{path}: codes are not 0 to {CODES - 1} in order")


# ------------------------------------------------------------------
# model sweeps
# ------------------------------------------------------------------

def read_cutoff(path):
    """Code, cutoff from the equations and from the transient, in MHz."""
    table = read_table(path, "code  C (pF)", 4)
    check_codes(path, table[:, 0])
    return table[:, 0].astype(int), table[:, 2], table[:, 3]


def read_gain_steps(path):
    """Code and the 200 kHz gain at each setting, in dB."""
    table = read_table(path, "code  gain 0 dB", 5)
    check_codes(path, table[:, 0])
    gains = np.column_stack([table[:, 1]] + [table[:, 1] + table[:, k] for k in (2, 3, 4)])
    return table[:, 0].astype(int), gains


def read_im3(path):
    """Tone level (Vppd each) and the worst IM3 of its windows (dBc)."""
    lines = read_lines(path)
    if not lines or not lines[0].startswith("tones (Vppd each)"):
        raise FigureError(f"{path}: no header starting 'tones (Vppd each)'")
    levels, worst = [], []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError as error:
            raise FigureError(f"{path}:{number}: unparsed line: {line.strip()}") from error
        if len(values) < 3 or not all(math.isfinite(value) for value in values):
            raise FigureError(f"{path}:{number}: needs a level, windows and a worst: "
                              f"{line.strip()}")
        windows = values[1:-1]
        if abs(max(windows) - values[-1]) > 0.006:
            raise FigureError(f"{path}:{number}: worst {values[-1]} is not the largest window")
        levels.append(values[0])
        worst.append(worst_im3(windows))
    if len(levels) < 2:
        raise FigureError(f"{path}: fewer than two levels")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise FigureError(f"{path}: levels do not rise")
    return np.array(levels), np.array(worst)


def worst_im3(windows):
    return max(windows)


def im3_slope(levels, im3_dbc):
    """Least-squares slope of IM3 (dBc) against tone level (dB)."""
    if len(levels) < 2:
        raise FigureError("a slope needs two levels")
    slope, _ = np.polyfit(20 * np.log10(levels), im3_dbc, 1)
    return slope


# ------------------------------------------------------------------
# noise density
# ------------------------------------------------------------------

def read_noise_density(path):
    """Frequency (Hz) and the input- and output-referred densities (nV/rtHz)."""
    lines = read_lines(path)
    if not lines or tuple(lines[0].split()) != NOISE_COLUMNS:
        raise FigureError(f"{path}: header is not {' '.join(NOISE_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise FigureError(f"{path}:{number}: unparsed line: {line.strip()}") from error
        if len(row) != len(NOISE_COLUMNS) or not all(math.isfinite(value) for value in row):
            raise FigureError(f"{path}:{number}: expected three finite numbers: {line.strip()}")
        if row[0] <= 0 or row[1] <= 0 or row[2] <= 0:
            raise FigureError(f"{path}:{number}: frequency and densities must be positive")
        rows.append(row)
    if len(rows) < 2:
        raise FigureError(f"{path}: fewer than two frequencies")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise FigureError(f"{path}: frequencies do not rise")
    return table[:, 0], table[:, 1], table[:, 2]


def density_at(frequencies, densities, frequency):
    """Density at one frequency, interpolated on log scales."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise FigureError(f"{frequency:g} Hz is outside the sweep")
    return float(np.exp(np.interp(np.log(frequency), np.log(frequencies), np.log(densities))))


# ------------------------------------------------------------------
# wake-up trace
# ------------------------------------------------------------------

def read_wake_trace(path):
    """Columns of the logic bench's wake-up trace, by name."""
    lines = read_lines(path)
    if not lines or tuple(lines[0].split()) != WAKE_COLUMNS:
        raise FigureError(f"{path}: header is not {' '.join(WAKE_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(WAKE_COLUMNS):
            raise FigureError(f"{path}:{number}: expected {len(WAKE_COLUMNS)} fields: "
                              f"{line.strip()}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise FigureError(f"{path}:{number}: unparsed line: {line.strip()}") from error
    if len(rows) < 2:
        raise FigureError(f"{path}: fewer than two samples")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise FigureError(f"{path}: time does not rise")
    trace = {name: table[:, k] for k, name in enumerate(WAKE_COLUMNS)}
    for name in WAKE_COLUMNS[1:-2]:
        if name != "code" and not np.all(np.isin(trace[name], (0.0, 1.0))):
            raise FigureError(f"{path}: {name} is not 0 or 1 throughout")
    return trace


def first_rise(trace, name, after_ns=-math.inf):
    time, level = trace["time_ns"], trace[name]
    for k in range(1, len(time)):
        if time[k] > after_ns and level[k - 1] == 0 and level[k] == 1:
            return time[k]
    raise FigureError(f"{name} never rises")


def wake_events(trace):
    """en rise, ready rise (ns), the code at every strobe and the final code."""
    en_ns = first_rise(trace, "en")
    ready_ns = first_rise(trace, "ready", en_ns)
    time, strobe = trace["time_ns"], trace["strobe"]
    trials = [int(trace["code"][k]) for k in range(1, len(time))
              if en_ns < time[k] < ready_ns and strobe[k - 1] == 0 and strobe[k] == 1]
    final = int(trace["code"][np.searchsorted(time, ready_ns)])
    return en_ns, ready_ns, trials, final


# ------------------------------------------------------------------
# figures
# ------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3,
                         "savefig.dpi": 110})
    return plt


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def draw_response(cutoff_path, gain_path, path):
    codes, fc_equations, fc_transient = read_cutoff(cutoff_path)
    gain_codes, gains = read_gain_steps(gain_path)
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True)
    top.axhspan(*CUTOFF_LIMITS_MHZ, color="tab:green", alpha=0.15, label="1.9 to 2.1 MHz")
    top.plot(codes, fc_equations, "-", color="tab:blue", label="equations")
    top.plot(codes, fc_transient, "o", color="tab:blue", markersize=3, label="transient")
    top.set_ylabel("cutoff at 0 dB (MHz)")
    top.legend(loc="upper right")
    for column, setting in enumerate(GAIN_SETTINGS_DB):
        bottom.plot(gain_codes, gains[:, column] - setting, "o-", markersize=2.5,
                    label=f"{setting} dB")
    bottom.set_ylabel("gain at 200 kHz\nless setting (dB)")
    bottom.set_xlabel("capacitor code")
    bottom.set_xlim(-0.5, CODES - 0.5)
    bottom.legend(loc="upper right", ncol=4)
    save(plt, figure, path)


def draw_im3(im3_path, path):
    levels, im3 = read_im3(im3_path)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.0, 3.4))
    axes.semilogx(levels, im3, "o-", color="tab:blue",
                  label=f"model, noise off (slope {im3_slope(levels, im3):.2f} dB/dB)")
    axes.axhline(IM3_LIMIT_DBC, color="tab:red", linewidth=1, label="limit")
    axes.axhline(IM3_STRETCH_DBC, color="tab:red", linewidth=1, linestyle=":",
                 label="stretch goal")
    axes.set_xlabel("amplitude of each tone (Vppd)")
    axes.set_ylabel("worst IM3 (dBc)")
    axes.set_xticks(levels)
    axes.set_xticklabels([f"{level:g}" for level in levels])
    axes.minorticks_off()
    axes.legend(loc="lower right")
    save(plt, figure, path)


def draw_noise(density_path, path):
    frequencies, input_density, output_density = read_noise_density(density_path)
    spot = density_at(frequencies, input_density, NOISE_SPOT_HZ)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.0, 3.4))
    axes.loglog(frequencies, input_density, "-", color="tab:blue", label="input-referred")
    axes.loglog(frequencies, output_density, "--", color="tab:gray", label="at the output")
    axes.plot([NOISE_SPOT_HZ], [NOISE_LIMIT_NV], "v", color="tab:red",
              label="limit at 500 kHz")
    axes.plot([NOISE_SPOT_HZ], [spot], "o", color="tab:blue", markersize=4,
              label=f"{spot:.1f} nV/rtHz at 500 kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/rtHz)")
    axes.legend(loc="upper left")
    save(plt, figure, path)


def draw_wake(trace_path, path):
    trace = read_wake_trace(trace_path)
    en_ns, ready_ns, trials, final = wake_events(trace)
    time_us = (trace["time_ns"] - en_ns) / 1e3
    digital = ("en", "pd", "pd_tune", "rst_rep", "strobe", "cmp", "ready")
    plt = pyplot()
    figure, (logic, codes, output) = plt.subplots(
        3, 1, figsize=(6.5, 5.0), sharex=True, gridspec_kw={"height_ratios": [3.2, 1, 1]})
    for row, name in enumerate(digital):
        offset = 1.5 * (len(digital) - 1 - row)
        logic.step(time_us, trace[name] + offset, where="post", linewidth=1)
        logic.text(time_us[0] - 0.15, offset + 0.4, name, ha="right", va="center")
    logic.set_yticks([])
    logic.grid(False, axis="y")
    logic.set_title(f"ready {(ready_ns - en_ns) / 1e3:.3f} us after en, "
                    f"trials {', '.join(str(code) for code in trials)}, code {final}",
                    fontsize=8)
    codes.step(time_us, trace["code"], where="post", color="tab:purple", linewidth=1)
    codes.set_ylabel("code")
    codes.set_ylim(-1, 32)
    codes.set_yticks([0, 8, 16, 24, 31])
    output.plot(time_us, trace["vout"] * 1e3, color="tab:blue", linewidth=1)
    output.set_ylabel("vout (mV)")
    output.set_xlabel("time after en rises (us)")
    output.set_xlim(time_us[0], time_us[-1])
    save(plt, figure, path)


# ------------------------------------------------------------------
# main
# ------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="PNG curves of the datasheet")
    parser.add_argument("--sweeps", required=True, help="folder of make model-sweeps")
    parser.add_argument("--noise", required=True, help="noise_density.txt of the noise bench")
    parser.add_argument("--wake", required=True, help="wake_trace.txt of make wake-trace")
    parser.add_argument("--out", required=True, help="folder for the PNGs")
    options = parser.parse_args(argv)
    try:
        draw_response(os.path.join(options.sweeps, "cutoff.txt"),
                      os.path.join(options.sweeps, "gain_steps.txt"),
                      os.path.join(options.out, "response_codes.png"))
        draw_im3(os.path.join(options.sweeps, "im3.txt"),
                 os.path.join(options.out, "im3_amplitude.png"))
        draw_noise(options.noise, os.path.join(options.out, "noise_density.png"))
        draw_wake(options.wake, os.path.join(options.out, "wake_sequence.png"))
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
