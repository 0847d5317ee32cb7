"""Known-answer tests of the DCO bench's device stress figure."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dco_bench  # noqa: E402
from nvpll import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
PORTS = ["tp", "tn", "vdd", "0"]


def case_devices():
    return dco_bench.mos_terminals((CASES / "stress_netlist.spice").read_text(), "dco", PORTS)


def test_walk_maps_ports_and_internal_nodes():
    devices = dict(case_devices())
    assert devices == {
        "xdco.xleft.xm1": ["tp", "tn", "xdco.xleft.mid", "0"],
        "xdco.xleft.xm2": ["xdco.xleft.mid", "tn", "vdd", "vdd"],
        "xdco.xright.xm1": ["tn", "tp", "xdco.xright.mid", "0"],
        "xdco.xright.xm2": ["xdco.xright.mid", "tp", "vdd", "vdd"],
        "xdco.xmt": ["tp", "tn", "0", "0"],
    }


def test_walk_fails_on_a_missing_subcircuit():
    with pytest.raises(spice.SpiceError, match="no subcircuit"):
        dco_bench.mos_terminals((CASES / "stress_netlist.spice").read_text(), "nokit_dco", PORTS)


def test_walk_fails_on_a_port_count_mismatch():
    with pytest.raises(spice.SpiceError, match="ports"):
        dco_bench.mos_terminals((CASES / "stress_netlist.spice").read_text(), "dco", PORTS[:3])


def sine(offset, amplitude, phase_deg, count=400):
    angle = np.linspace(0, 4 * math.pi, count) + math.radians(phase_deg)
    return offset + amplitude * np.sin(angle)


def test_stress_of_antiphase_gate_and_drain():
    # drain 1.2 + 0.45 sin, gate 0.8 - 0.3 sin: largest drain-to-gate is 0.4 + 0.75 = 1.15 V
    devices = [("x1", ["d", "g", "0", "0"])]
    waves = {"d": sine(1.2, 0.45, 0), "g": sine(0.8, 0.3, 180)}
    volts, where = dco_bench.device_stress(waves, devices)
    assert where == "x1"
    assert volts == pytest.approx(1.65, abs=2e-3)


def test_stress_counts_ground_terminals():
    # source and bulk at ground: the drain peak itself, 1.65 V, beats the 1.15 V drain-to-gate
    devices = [("x1", ["d", "g", "0", "0"])]
    waves = {"d": sine(1.2, 0.45, 0), "g": sine(1.0, 0.45, 0)}
    volts, _ = dco_bench.device_stress(waves, devices)
    assert volts == pytest.approx(1.65, abs=2e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_stress_picks_the_worst_device_in_either_order(order):
    low = ("xlow", ["a", "b", "0", "0"])
    high = ("xhigh", ["c", "a", "0", "0"])
    devices = [low, high] if order == 0 else [high, low]
    # xlow peaks at 0.8 V (a to ground), xhigh at 1.1 V (c to ground)
    waves = {"a": sine(0.6, 0.2, 0), "b": sine(0.6, 0.2, 180), "c": sine(0.6, 0.5, 180)}
    volts, where = dco_bench.device_stress(waves, devices)
    assert where == "xhigh"
    assert volts == pytest.approx(1.1, abs=2e-3)


def test_stress_fails_on_a_missing_node():
    with pytest.raises(spice.SpiceError, match="no waveform"):
        dco_bench.device_stress({"a": sine(0.6, 0.2, 0)}, [("x1", ["a", "b", "0", "0"])])


def test_stress_fails_on_a_garbled_sample():
    wave = sine(0.6, 0.2, 0)
    wave[7] = float("nan")
    with pytest.raises(spice.SpiceError, match="not a number"):
        dco_bench.device_stress({"a": wave, "b": sine(0.6, 0.2, 0)}, [("x1", ["a", "b", "0", "0"])])
