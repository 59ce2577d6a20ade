# ------------------------------------------------------------------
# flow_figures.py -- DRC, slack and leakage of the routed logic
# ------------------------------------------------------------------

import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

LEAKAGE_UNITS = {"pw": 1e-3, "nw": 1.0, "uw": 1e3, "mw": 1e6, "w": 1e9}


class FlowReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}")


# ---------------------------------------------------------------- detailed-route DRC

def drc_violations(metrics_path):
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{metrics_path}: not JSON ({error})")

    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowReportError(f"{metrics_path}: no detailed-route DRC count")
    return count


# ---------------------------------------------------------------- slack by corner

def corner_slacks(report_path):
    slacks = {}
    section = None
    for number, line in enumerate(read_text(report_path).splitlines(), 1):
        words = line.split()
        if not words or set(line.strip()) == {"-"} or words == ["Group", "Slack"]:
            continue

        if len(words) == 2 and words[0] in CORNERS and words[1] in CHECKS:
            section = (words[0], words[1])
            if section in slacks:
                raise FlowReportError(f"{report_path}:{number}: {line.strip()} repeated")
            slacks[section] = []
            continue

        if section is None or len(words) != 2:
            raise FlowReportError(f"{report_path}:{number}: unexpected line: {line.strip()}")
        try:
            slacks[section].append(float(words[1]))
        except ValueError:
            raise FlowReportError(f"{report_path}:{number}: unexpected line: {line.strip()}")

    for corner in CORNERS:
        for check in CHECKS:
            if not slacks.get((corner, check)):
                raise FlowReportError(f"{report_path}: no {check} slack at the {corner} corner")
    return {key: min(values) for key, values in slacks.items()}


def worst_slack(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


# ---------------------------------------------------------------- cells

def def_cells(def_path):
    text = read_text(def_path)
    match = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS", text, re.M | re.S)
    if not match:
        raise FlowReportError(f"{def_path}: no COMPONENTS section")

    entries = [entry.strip() for entry in match.group(2).split(";") if entry.strip()]
    cells = Counter()
    for entry in entries:
        words = entry.split()
        if len(words) < 3 or words[0] != "-":
            raise FlowReportError(f"{def_path}: unreadable component: {entry}")
        cells[words[2]] += 1

    if sum(cells.values()) != int(match.group(1)):
        raise FlowReportError(
            f"{def_path}: {sum(cells.values())} components listed, {match.group(1)} declared")
    return cells


def interface_cells(netlist_path, subcircuit="vigla_logic"):
    text = read_text(netlist_path)
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        line = re.split(r"\s\$\s", line)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = Counter()
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == subcircuit:
            inside = True
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword.startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if not names:
                raise FlowReportError(f"{netlist_path}: instance without a subcircuit: {line}")
            if names[-1].startswith("sg13g2_"):
                cells[names[-1]] += 1

    if not inside:
        raise FlowReportError(f"{netlist_path}: no subcircuit {subcircuit}")
    if not cells:
        raise FlowReportError(f"{netlist_path}: no kit cells in {subcircuit}")
    return cells


# ---------------------------------------------------------------- Liberty leakage

def liberty_leakage_nw(liberty_path):
    text = read_text(liberty_path)
    unit = re.search(r'leakage_power_unit\s*:\s*"?\s*([\d.]*)\s*([a-zA-Z]+)\s*"?\s*;', text)
    if not unit or unit.group(2).lower() not in LEAKAGE_UNITS:
        raise FlowReportError(f"{liberty_path}: no leakage_power_unit")
    scale = float(unit.group(1) or 1) * LEAKAGE_UNITS[unit.group(2).lower()]

    leakage = {}
    starts = list(re.finditer(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', text, re.M))
    for index, start in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        value = re.search(r"^\s*cell_leakage_power\s*:\s*([-+0-9.eE]+)\s*;",
                          text[start.end():end], re.M)
        if value:
            leakage[start.group(1)] = float(value.group(1)) * scale

    if not leakage:
        raise FlowReportError(f"{liberty_path}: no cell_leakage_power")
    return leakage


def total_leakage_nw(cells, leakage, source):
    total = 0.0
    for master, count in cells.items():
        if master not in leakage:
            raise FlowReportError(f"{source}: {master} has no leakage in the Liberty")
        total += count * leakage[master]
    return total


# ---------------------------------------------------------------- main

def figures(route_metrics, slack_report, final_def, liberty, netlist):
    slacks = corner_slacks(slack_report)
    leakage = liberty_leakage_nw(liberty)
    logic = total_leakage_nw(def_cells(final_def), leakage, final_def)
    buffers = total_leakage_nw(interface_cells(netlist), leakage, netlist)
    return {
        "drc_violations": drc_violations(route_metrics),
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
        "leakage_nw": logic + buffers,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the routed logic")
    parser.add_argument("--route-metrics", required=True, help="5_2_route.json")
    parser.add_argument("--slack", required=True, help="slack report by corner")
    parser.add_argument("--def", dest="final_def", required=True, help="6_final.def")
    parser.add_argument("--liberty", required=True, help="typical Liberty")
    parser.add_argument("--netlist", required=True, help="SPICE netlist with vigla_logic")
    args = parser.parse_args(argv)

    try:
        values = figures(args.route_metrics, args.slack, args.final_def,
                         args.liberty, args.netlist)
    except FlowReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"drc_violations = {values['drc_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"leakage_nw = {values['leakage_nw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
