# ------------------------------------------------------------------
# test_flow_figures.py -- tests of the flow's figures
# ------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import flow_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def run(capsys, **changed):
    files = {
        "route-metrics": "route.json",
        "slack": "slack.rpt",
        "def": "final.def",
        "liberty": "cells.lib",
        "netlist": "logic.spice",
    }
    files.update(changed)
    argv = []
    for option, name in files.items():
        argv += [f"--{option}", str(CASES / name)]
    status = flow_figures.main(argv)
    return status, capsys.readouterr()


def printed(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


# ---------------------------------------------------------------- known answers

def test_known_figures(capsys):
    status, output = run(capsys)
    assert status == 0
    assert printed(output.out) == pytest.approx({
        "drc_violations": 3,
        "setup_slack_ns": 19.2758,
        "hold_slack_ns": -0.0906,
        "leakage_nw": 0.95,
    })


def test_worst_corner_either_order():
    first = flow_figures.corner_slacks(CASES / "slack.rpt")
    second = flow_figures.corner_slacks(CASES / "slack_swapped.rpt")
    assert first[("fast", "hold")] == second[("slow", "hold")] == -0.0906
    for slacks in (first, second):
        assert flow_figures.worst_slack(slacks, "setup") == 19.2758
        assert flow_figures.worst_slack(slacks, "hold") == -0.0906


def test_leakage_parts_and_unit():
    leakage = flow_figures.liberty_leakage_nw(CASES / "cells.lib")
    logic = flow_figures.def_cells(CASES / "final.def")
    buffers = flow_figures.interface_cells(CASES / "logic.spice")
    assert dict(buffers) == {"sg13g2_buf_1": 2, "sg13g2_inv_1": 1}
    assert flow_figures.total_leakage_nw(logic, leakage, "") == pytest.approx(0.70)
    assert flow_figures.total_leakage_nw(buffers, leakage, "") == pytest.approx(0.25)

    in_nw = flow_figures.liberty_leakage_nw(CASES / "cells_nw.lib")
    assert in_nw["sg13g2_buf_1"] == pytest.approx(100.0)


# ---------------------------------------------------------------- missing or garbled reports

@pytest.mark.parametrize("changed", [
    {"route-metrics": "route_no_count.json"},
    {"route-metrics": "slack.rpt"},
    {"slack": "slack_no_fast.rpt"},
    {"slack": "slack_no_paths.rpt"},
    {"slack": "route.json"},
    {"def": "final_count.def"},
    {"def": "logic.spice"},
    {"liberty": "cells_no_flop.lib"},
    {"liberty": "final.def"},
    {"netlist": "logic_no_subckt.spice"},
    {"netlist": "logic_bare.spice"},
    {"netlist": "absent.spice"},
    {"slack": "absent.rpt"},
])
def test_bad_input_fails(capsys, changed):
    status, output = run(capsys, **changed)
    assert status != 0
    assert output.out == ""
    assert "flow_figures:" in output.err
