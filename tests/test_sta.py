"""Known-answer tests of the static timing script's readers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import sta  # noqa: E402

CASES = ROOT / "tests" / "cases"


def read(name):
    return (CASES / name).read_text()


def test_timing_figures_and_paths():
    figures, paths = sta.parse_timing(read("sta_slow.log"))
    assert figures["setup_slack_ns"] == pytest.approx(-62.246778, abs=1e-5)
    assert figures["hold_slack_ns"] == pytest.approx(0.277018, abs=1e-5)
    assert figures["loop_slack_ns"] == pytest.approx(-15.257321, abs=1e-5)
    assert paths["loop"]["from"] == "saturated_q"
    assert paths["loop"]["to"] == "u_filter.step_q[3]"
    assert paths["setup"]["arrival"] == pytest.approx(68.415291, abs=1e-5)


def test_report_without_the_loop_path_fails():
    with pytest.raises(sta.FlowError, match="loop"):
        sta.parse_timing(read("sta_no_loop.log"))


def test_garbled_figure_fails():
    with pytest.raises(sta.FlowError, match="cannot be parsed"):
        sta.parse_timing(read("sta_garbled.log"))


def test_empty_report_fails():
    with pytest.raises(sta.FlowError, match="no setup_slack_ns"):
        sta.parse_timing("")


def test_tool_error_fails():
    with pytest.raises(sta.FlowError, match="OpenSTA"):
        sta.parse_timing("Error: sta_slow.tcl line 3, no liberty\n" + read("sta_slow.log"))


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(order):
    values = {"slow": -15.2, "fast": -2.8}
    results = {corner: ({"loop_slack_ns": values[corner]}, {}) for corner in order}
    assert sta.worst_corner(results, "loop_slack_ns") == ("slow", -15.2)


def test_no_corner_fails():
    with pytest.raises(sta.FlowError, match="no corner"):
        sta.worst_corner({}, "setup_slack_ns")


def test_stat_counts_flops():
    assert sta.parse_stat(read("sta_stat.txt")) == {"cells": 35482, "flops": 2389}


def test_stat_without_cells_fails():
    with pytest.raises(sta.FlowError, match="cell count"):
        sta.parse_stat("=== pll_logic ===\n")
