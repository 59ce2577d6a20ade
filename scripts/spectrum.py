#!/usr/bin/env python3
# ------------------------------------------------------------------
# spectrum.py -- FFT figures of the cal and im3 benches
# ------------------------------------------------------------------
"""Coherent FFT measurements on ngspice transient records.

Each bench writes its differential output with `wrdata` (time, value) and a
small key = value file with its timing. The records are resampled onto a
uniform grid that spans a whole number of periods of the record's bin (0.1 MHz
for IM3, named by the deck for the cal multitone), so every tone falls on a
bin and no window is needed.
"""

import math
import sys

import numpy as np

BIN_HZ = 100e3
SAMPLES = 4000


class RecordError(Exception):
    """The record can't give a figure."""


# ------------------------------------------------------------------
# records
# ------------------------------------------------------------------

def load_record(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise RecordError(f"{path}: needs two columns and more than one row")
    return data[:, 0], data[:, 1]


def load_keys(path):
    keys = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error}") from error
    for line in lines:
        if not line.strip():
            continue
        name, sep, value = line.partition("=")
        if not sep:
            raise RecordError(f"{path}: unparsed line {line!r}")
        try:
            keys[name.strip()] = float(value)
        except ValueError as error:
            raise RecordError(f"{path}: unparsed line {line!r}") from error
    return keys


def check_record(t, v):
    """Finite values and time that never runs backwards; returns the record
    without the repeated points that ngspice writes at breakpoints."""
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise RecordError("record holds a value that is not finite")
    step = np.diff(t)
    if np.any(step < 0):
        raise RecordError("time runs backwards in the record")
    keep = np.concatenate((step > 0, [True]))
    return t[keep], v[keep]


def uniform(t, v, start, stop, samples=SAMPLES):
    """Resample [start, stop) onto `samples` equal steps."""
    t, v = check_record(t, v)
    if start < t[0] or stop > t[-1]:
        raise RecordError(
            f"record spans {t[0]:.4g} to {t[-1]:.4g} s, "
            f"needs {start:.4g} to {stop:.4g} s")

    # The largest step must resolve the highest tone used here (8 MHz).
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < samples / 4:
        raise RecordError("too few simulated points in the window")
    if np.max(np.diff(t[inside])) > 5e-9:
        raise RecordError("a simulator step in the window is longer than 5 ns")

    grid = start + (stop - start) * np.arange(samples) / samples
    return np.interp(grid, t, v)


def tone_amplitudes(signal, frequencies, bin_hz=BIN_HZ):
    """Peak amplitude and phase of each tone of a coherent record."""
    spectrum = np.fft.rfft(signal) / len(signal)
    result = []
    for frequency in frequencies:
        index = frequency / bin_hz
        if abs(index - round(index)) > 1e-6 or round(index) <= 0:
            raise RecordError(f"{frequency} Hz is not on a {bin_hz} Hz bin")
        index = int(round(index))
        if index >= len(spectrum) - 1:
            raise RecordError(f"{frequency} Hz is above the record's band")
        result.append(2.0 * spectrum[index])
    return np.array(result)


def coherent_window(keys, bin_hz=BIN_HZ):
    """Record window: the last 1/bin_hz before stop."""
    stop = keys["record_stop"]
    return stop - 1.0 / bin_hz, stop


# ------------------------------------------------------------------
# IM3
# ------------------------------------------------------------------

def im3_dbc(signal, f1, f2, bin_hz=BIN_HZ):
    """Worst third-order product against the weaker tone, in dBc."""
    low, high = sorted((f1, f2))
    products = (2 * low - high, 2 * high - low)
    tones = np.abs(tone_amplitudes(signal, (low, high), bin_hz))
    spurs = np.abs(tone_amplitudes(signal, products, bin_hz))

    # Tones must stand clear of everything else in the record.
    floor = np.sqrt(np.mean(np.abs(np.fft.rfft(signal) / len(signal)) ** 2)) * 2
    if min(tones) < 10 * floor or min(tones) < 1e-6:
        raise RecordError("the two tones are not in the record")
    if max(tones) > 2 * min(tones):
        raise RecordError("the two tones differ by more than 6 dB")
    return 20 * math.log10(max(spurs) / min(tones))


# ------------------------------------------------------------------
# calibrated response
# ------------------------------------------------------------------

MASK = (
    # frequency, lowest and highest gain against the setting, dB
    (0.2e6, -1.0, 1.0),
    (1.0e6, -2.0, 1.0),
    (8.0e6, None, -20.0),
)


def gains_db(output, stimulus, frequencies, bin_hz=BIN_HZ):
    out = tone_amplitudes(output, frequencies, bin_hz)
    inp = tone_amplitudes(stimulus, frequencies, bin_hz)
    if np.any(np.abs(inp) < 1e-6):
        raise RecordError("a stimulus tone is missing")
    return 20 * np.log10(np.abs(out) / np.abs(inp))


def cutoff_hz(frequencies, gains, reference_db):
    """-3 dB point against the 200 kHz gain, from a quadratic through the
    three tones nearest the crossing."""
    frequencies = np.asarray(frequencies, dtype=float)
    relative = np.asarray(gains, dtype=float) - reference_db
    order = np.argsort(frequencies)
    frequencies, relative = frequencies[order], relative[order]

    below = np.nonzero(relative[:-1] >= -3.0)[0]
    crossings = [i for i in below if relative[i + 1] < -3.0]
    if len(crossings) != 1:
        raise RecordError("the response does not cross -3 dB exactly once")
    i = crossings[0]
    pick = [max(0, min(i - 1, len(frequencies) - 3)) + k for k in range(3)]
    fit = np.polyfit(frequencies[pick] / 1e6, relative[pick] + 3.0, 2)
    roots = [r.real for r in np.roots(fit) if abs(r.imag) < 1e-9
             and frequencies[i] / 1e6 <= r.real <= frequencies[i + 1] / 1e6]
    if len(roots) != 1:
        raise RecordError("no single -3 dB root between the tones")
    return roots[0] * 1e6


def mask_margin_db(frequencies, gains, setting_db):
    """Least margin to the response mask, dB (negative when outside)."""
    lookup = dict(zip(np.round(np.asarray(frequencies) / 1e3), gains))
    margins = []
    for frequency, low, high in MASK:
        key = round(frequency / 1e3)
        if key not in lookup:
            raise RecordError(f"no tone at {frequency} Hz for the mask")
        gain = lookup[key] - setting_db
        if low is not None:
            margins.append(gain - low)
        margins.append(high - gain)
    return min(margins)


def settle_time(t, v, start, final, tolerance=0.01):
    """Last time after start that v lies outside final * (1 +- tolerance)."""
    t, v = check_record(t, v)
    if abs(final) < 1e-4:
        raise RecordError("the settled output is too small to judge 1%")
    after = t >= start
    outside = np.abs(v[after] - final) > tolerance * abs(final)
    if not np.any(outside):
        return start
    last = np.nonzero(outside)[0][-1]
    times = t[after]
    return times[min(last + 1, len(times) - 1)]


def sample_points(t, v, start, stop, period, phase):
    """The output at the ADC's sampling instants phase + k * period that lie
    in [start, stop]."""
    t, v = check_record(t, v)
    if period <= 0:
        raise RecordError("the sampling period must be positive")
    first = math.ceil((start - phase) / period)
    last = math.floor((stop - phase) / period)
    if last - first < 1:
        raise RecordError("fewer than two sampling instants in the window")
    instants = phase + period * np.arange(first, last + 1)
    if instants[0] < t[0] or instants[-1] > t[-1]:
        raise RecordError("sampling instants lie outside the record")
    return instants, np.interp(instants, t, v)


# ------------------------------------------------------------------
# bench entry points
# ------------------------------------------------------------------

def run_im3(folder):
    keys = load_keys(f"{folder}/im3_keys.txt")
    t, v = load_record(f"{folder}/im3_out.txt")
    start, stop = coherent_window(keys)
    signal = uniform(t, v, start, stop)
    print(f"im3_dbc = {im3_dbc(signal, keys['f1'], keys['f2']):.2f}")


def run_cal(folder):
    keys = load_keys(f"{folder}/cal_keys.txt")
    t, v = load_record(f"{folder}/cal_out.txt")
    ts, vs = load_record(f"{folder}/cal_in.txt")

    # wake-up: enable to ready and the output within 1% of its settled value
    # The output is judged where the ADC samples it. The reset of the ADC's
    # hold capacitors kicks the output in every hold phase, and that kick has
    # decayed by the next sampling instant.
    enable, ready = keys["t_enable"], keys["t_ready"]
    hold_start, hold_stop = keys["settled_start"], keys["settled_stop"]
    period, phase = keys["sample_period"], keys["sample_phase"]
    _, held = sample_points(t, v, hold_start, hold_stop, period, phase)
    if len(held) < 10:
        raise RecordError("too few samples in the settled window")
    final = float(np.mean(held))
    instants, samples = sample_points(t, v, enable, hold_stop, period, phase)
    settled = settle_time(instants, samples, enable, final)
    wake = max(ready, settled) - enable
    print(f"wake_us = {wake * 1e6:.3f}")
    print(f"dc_final_mv = {final * 1e3:.3f}")

    # response from the multitone
    # Its tones lie on a coarser bin than the IM3 record's, so the deck
    # names it.
    bin_hz = keys["bin_hz"]
    if bin_hz < BIN_HZ:
        raise RecordError(f"a bin of {bin_hz} Hz is finer than {BIN_HZ} Hz")
    frequencies = [keys[name] for name in sorted(keys) if name.startswith("tone")]
    start, stop = coherent_window(keys, bin_hz)
    output = uniform(t, v, start, stop)
    stimulus = uniform(ts, vs, start, stop)
    gains = gains_db(output, stimulus, frequencies, bin_hz)
    reference = gains[int(np.argmin(np.abs(np.array(frequencies) - 0.2e6)))]
    print(f"fc_mhz = {cutoff_hz(frequencies, gains, reference) / 1e6:.4f}")
    print(f"mask_margin_db = {mask_margin_db(frequencies, gains, keys['setting_db']):.3f}")
    for frequency, gain in zip(frequencies, gains):
        print(f"gain_{frequency / 1e3:.0f}k_db = {gain:.3f}")


def main(argv):
    if len(argv) != 3 or argv[1] not in ("im3", "cal"):
        print("usage: spectrum.py im3|cal FOLDER", file=sys.stderr)
        return 2
    try:
        (run_im3 if argv[1] == "im3" else run_cal)(argv[2])
    except (RecordError, KeyError) as error:
        print(f"spectrum.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
