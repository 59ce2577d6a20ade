#!/usr/bin/env python3
# ------------------------------------------------------------------
# model_bench.py -- block runs, model parameters and model cutoff
# ------------------------------------------------------------------
"""Command bench `model`: the model's cutoff against vigla_core's."""

import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402

CODE = 16
GAIN = 0
CUBIC_SPAN = 0.4
TONE_LEVEL = 5e-3
SETTLE_NS = 5000.0
RECORD_NS = 10000.0
DECK_MINUTES = 10
DECKS = ("passives", "ota1", "ota2", "ota_noise", "wake", "core")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    """A block run or a fit can't give a figure."""


# ------------------------------------------------------------------
# figures printed by the decks
# ------------------------------------------------------------------

def parse_figures(text, required):
    """name = value lines; every required name must carry a finite number."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures[match.group(1)] = value
    missing = [name for name in required if name not in figures]
    if missing:
        raise BenchError("no figure for " + ", ".join(missing))
    for name in required:
        if not math.isfinite(figures[name]):
            raise BenchError(f"{name} is not finite")
    return figures


def parse_transfer(text):
    """'transfer vout vx' lines of the OTA's static sweep."""
    points = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "transfer":
            continue
        if len(fields) != 3:
            raise BenchError(f"unparsed transfer line {line!r}")
        try:
            points.append((float(fields[1]), float(fields[2])))
        except ValueError as error:
            raise BenchError(f"unparsed transfer line {line!r}") from error
    if len(points) < 8:
        raise BenchError("the static sweep has fewer than 8 points")
    data = np.array(points)
    return data[:, 0], data[:, 1]


# ------------------------------------------------------------------
# fits
# ------------------------------------------------------------------

def capacitor_map(capacitances):
    """C(code) = C_FIXED + code * C_UNIT by least squares over every code;
    returns both and the largest deviation in percent."""
    codes = np.arange(len(capacitances), dtype=float)
    values = np.asarray(capacitances, dtype=float)
    if len(values) != 32 or np.any(values <= 0):
        raise BenchError("the capacitor map needs 32 positive values")
    unit, fixed = np.polyfit(codes, values, 1)
    if unit <= 0:
        raise BenchError("capacitance does not rise with the code")
    deviation = np.max(np.abs(fixed + unit * codes - values) / values) * 100
    return fixed, unit, deviation


def single_pole(gain_dc, gain_high, frequency):
    """Pole of A0 / (1 + j f / fp) through |A| near DC and at `frequency`."""
    if gain_dc <= 1 or gain_high <= 0:
        raise BenchError("OTA gain is not above 1")
    ratio = gain_dc / gain_high
    if ratio <= 1.0 + 1e-6:
        raise BenchError("OTA gain does not fall between DC and the cutoff")
    return frequency / math.sqrt(ratio * ratio - 1.0)


def cubic_term(vout, vx, span=CUBIC_SPAN):
    """k3 of v = u - k3 u^3 from the static transfer, vx = (v + k3 v^3) / A0.
    The input offset is removed first, and only odd terms are fitted."""
    vout = np.asarray(vout, dtype=float)
    vx = np.asarray(vx, dtype=float)
    if vout.shape != vx.shape or not np.all(np.isfinite(vout)) \
            or not np.all(np.isfinite(vx)):
        raise BenchError("the static sweep holds a value that is not finite")
    zero = np.argmin(np.abs(vout))
    vout = vout - vout[zero]
    vx = vx - vx[zero]
    inside = np.abs(vout) <= span * 1.001
    if np.max(np.abs(vout[inside])) < 0.9 * span:
        raise BenchError(f"the static sweep does not reach {span} V")
    basis = np.vstack((vout[inside], vout[inside] ** 3)).T
    (linear, cubic), *_ = np.linalg.lstsq(basis, vx[inside], rcond=None)
    if linear <= 0:
        raise BenchError("the static sweep has no gain")
    return cubic / linear, 1.0 / linear


# ------------------------------------------------------------------
# block runs
# ------------------------------------------------------------------

def spiceinit(header):
    """ngspice start-up lines with the kit's OSDI models, found beside the
    model libraries that the header names."""
    models = None
    for line in open(header).read().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".lib":
            models = os.path.dirname(fields[1])
            break
    if models is None:
        raise BenchError(f"{header} names no model library")
    osdi = os.path.join(os.path.dirname(models), "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = os.path.join(osdi, name)
        if not os.path.isfile(path):
            raise BenchError(f"no {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def run_deck(name, root, folder, header, netlist):
    text = open(os.path.join(root, "benches", "model", name + ".sp")).read()
    text = text.replace("$SIGNOFF_HEADER", header)
    text = text.replace("$SIGNOFF_NETLIST", netlist)
    text = text.replace("$ROOT", root)
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    environment = dict(os.environ, ROOT=root)
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                capture_output=True, text=True,
                                timeout=DECK_MINUTES * 60)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: ngspice ran past {DECK_MINUTES} minutes") from error
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if "simulated successfully" in line or "Simulation interrupted" in line \
                or "no such vector" in line or "measure" in line and "failed" in line:
            raise BenchError(f"{name}: {line.strip()}")
    return log


def block_parameters(logs, temperature):
    passives = parse_figures(logs["passives"], [f"c_code_{k}" for k in range(32)]
                             + [f"r_in_{k}" for k in range(4)] + ["r2", "r3", "rq"])
    fixed, unit, deviation = capacitor_map([passives[f"c_code_{k}"] for k in range(32)])
    ota1 = parse_figures(logs["ota1"], ["ota1_gain_dc", "ota1_gain_2mhz"])
    ota2 = parse_figures(logs["ota2"], ["ota2_gain_dc", "ota2_gain_2mhz"])
    noise = parse_figures(logs["ota_noise"], ["ota_noise"])
    wake = parse_figures(logs["wake"], ["start_ns"])
    cubic, static_gain = cubic_term(*parse_transfer(logs["ota2"]))
    return {
        "R_IN_0DB": passives["r_in_0"],
        "R_IN_6DB": passives["r_in_1"],
        "R_IN_12DB": passives["r_in_2"],
        "R_IN_18DB": passives["r_in_3"],
        "R2": passives["r2"],
        "R3": passives["r3"],
        "RQ": passives["rq"],
        "C_FIXED": fixed,
        "C_UNIT": unit,
        "OTA1_GAIN": ota1["ota1_gain_dc"],
        "OTA1_POLE_HZ": single_pole(ota1["ota1_gain_dc"], ota1["ota1_gain_2mhz"], 2e6),
        "OTA2_GAIN": ota2["ota2_gain_dc"],
        "OTA2_POLE_HZ": single_pole(ota2["ota2_gain_dc"], ota2["ota2_gain_2mhz"], 2e6),
        "OTA_CUBIC": cubic,
        "OTA_NOISE": noise["ota_noise"],
        "TEMP_C": temperature,
        "START_NS": max(wake["start_ns"], 0.0),
    }, {"c_map_dev_pct": deviation, "ota2_static_gain": static_gain}


def check_core(core, parameters):
    """The core's operating point must sit on the common mode and give the
    0 dB gain, within 150 mV and 1 dB. The CMFB sits about 55 mV below vcm
    at tt."""
    expected_db = 20 * math.log10(parameters["R3"] / (1e3 + parameters["R_IN_0DB"]))
    if abs(core["core_output_cm_offset"]) > 0.15:
        raise BenchError(f"core output common mode is {core['core_output_cm_offset']:.3f} V "
                         "off vcm, operating point not trusted")
    if abs(core["core_gain_db"] - expected_db) > 1.0:
        raise BenchError(f"core gain at 200 kHz is {core['core_gain_db']:.2f} dB against "
                         f"{expected_db:.2f} dB, operating point not trusted")


# ------------------------------------------------------------------
# model runs
# ------------------------------------------------------------------

def write_parameters(path, parameters, noise_on=True, seed=1):
    lines = [f"localparam real R_SOURCE     = 1.0e3;"]
    for name, value in parameters.items():
        lines.append(f"localparam real {name:<12} = {value:.9e};")
    lines.append(f"localparam bit  NOISE_ON     = 1'b{1 if noise_on else 0};")
    lines.append(f"localparam int  NOISE_SEED   = {seed};")
    lines.append("localparam real STEP_NS      = 0.01;")
    with open(path, "w") as handle:
        handle.write("// model parameters, written by scripts/model_bench.py\n")
        handle.write("\n".join(lines) + "\n")


def build_model(root, folder):
    """Verilator binary of the model testbench, with the parameters in folder."""
    folder = os.path.abspath(folder)
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-ZERODLY",
               "-O2", "--top-module", "model_tb", "-I" + folder,
               "--Mdir", os.path.join(folder, "obj_model"), "-o", "model_tb",
               os.path.join(root, "model", "vigla_filter.sv"),
               os.path.join(root, "benches", "model", "model_tb.sv")]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, MAKEFLAGS="-j1"))
    with open(os.path.join(folder, "verilator.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    binary = os.path.join(folder, "obj_model", "model_tb")
    if result.returncode != 0 or not os.path.isfile(binary):
        raise BenchError("Verilator did not build the model testbench")
    return binary


def launch_model(binary, folder, tones, name, options, timeout=600):
    """Runs the model testbench on a multitone; returns its output and record."""
    folder = os.path.abspath(folder)
    stimulus = os.path.join(folder, name + ".stim")
    record = os.path.join(folder, name + ".rec")
    with open(stimulus, "w") as handle:
        for frequency, amplitude, phase in tones:
            handle.write(f"{frequency:.6e} {amplitude:.6e} {phase:.6f}\n")
    command = [binary, f"+stimulus={stimulus}", f"+record={record}"]
    command += [f"+{key}={value}" for key, value in options.items()]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                            timeout=timeout)
    if result.returncode != 0:
        raise BenchError(f"model run {name} failed: {result.stdout[-500:]}")
    return result.stdout, record


def run_model(binary, folder, tones, name, code=CODE, gain=GAIN,
              settle_ns=SETTLE_NS, record_ns=RECORD_NS):
    """One model run with a coherent multitone; returns the record's window."""
    output, record = launch_model(binary, folder, tones, name,
                                  {"code": code, "gain": gain, "settle_ns": settle_ns,
                                   "record_ns": record_ns})
    figures = parse_figures(output, ["fc_hz"])
    t, v = spectrum.load_record(record)
    start = t[0]
    if abs(start - settle_ns * 1e-9) > 1e-12:
        raise BenchError(f"model run {name} starts its record at {start} s")
    stop = min(start + record_ns * 1e-9, t[-1])
    return spectrum.uniform(t, v, start, stop), figures["fc_hz"]


def cutoff_tones(expected_hz, level=TONE_LEVEL, bin_hz=spectrum.BIN_HZ):
    """200 kHz and every 0.1 MHz bin from 0.8 to 1.25 times the expected
    cutoff, with quadratic phases to keep the crest factor low."""
    first = int(math.floor(0.8 * expected_hz / bin_hz))
    last = int(math.ceil(1.25 * expected_hz / bin_hz))
    if first <= 2:
        raise BenchError("expected cutoff is too low for the tone grid")
    frequencies = [2 * bin_hz] + [k * bin_hz for k in range(first, last + 1)]
    count = len(frequencies)
    return [(f, level, math.pi * k * k / count) for k, f in enumerate(frequencies)]


def expected_cutoff(parameters, code):
    """Ideal Tow-Thomas cutoff at a code, for placing the tones."""
    capacitance = parameters["C_FIXED"] + code * parameters["C_UNIT"]
    resistance = math.sqrt(parameters["R2"] * parameters["R3"])
    return 1.0 / (2 * math.pi * resistance * capacitance)


def model_cutoff(binary, folder, expected_hz, code=CODE, gain=GAIN, name="cutoff"):
    tones = cutoff_tones(expected_hz)
    signal, fc_equations = run_model(binary, folder, tones, name, code, gain)
    frequencies = [f for f, _, _ in tones]
    gains = 20 * np.log10(np.abs(spectrum.tone_amplitudes(signal, frequencies))
                          / TONE_LEVEL)
    return spectrum.cutoff_hz(frequencies[1:], gains[1:], gains[0]), fc_equations, gains[0]


# ------------------------------------------------------------------
# bench
# ------------------------------------------------------------------

def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temperature = float(os.environ["SIGNOFF_TEMP"])

    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit(header))
    logs = {name: run_deck(name, root, folder, header, netlist) for name in DECKS}

    parameters, extra = block_parameters(logs, temperature)
    core = parse_figures(logs["core"], ["code", "core_cutoff_hz", "core_gain_db",
                                        "core_output_cm_offset"])
    code = int(round(core["code"]))
    if not 0 <= code <= 31:
        raise BenchError(f"the core's replica search ended at code {code}")
    check_core(core, parameters)

    # Noise is left out of the cutoff run, because the 5 mV tones would
    # carry it into their gains. The parameters file keeps it on for others.
    write_parameters(os.path.join(folder, "model_params.svh"), parameters, noise_on=False)
    write_parameters(os.path.join(folder, "model_params_noise.svh"), parameters)
    binary = build_model(root, folder)
    fc_model, fc_equations, gain_db = model_cutoff(binary, folder,
                                                   expected_cutoff(parameters, code), code)

    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.6g}")
    print(f"c_map_dev_pct = {extra['c_map_dev_pct']:.4f}")
    print(f"ota2_static_gain = {extra['ota2_static_gain']:.6g}")
    print(f"model_gain_db = {gain_db:.4f}")
    print(f"core_code = {code}")
    print(f"core_gain_db = {core['core_gain_db']:.4f}")
    print(f"fc_equations_mhz = {fc_equations / 1e6:.5f}")
    print(f"fc_model_mhz = {fc_model / 1e6:.5f}")
    print(f"fc_core_mhz = {core['core_cutoff_hz'] / 1e6:.5f}")
    print(f"fc_err_pct = {(fc_model / core['core_cutoff_hz'] - 1) * 100:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spectrum.RecordError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}")
        sys.exit(1)
