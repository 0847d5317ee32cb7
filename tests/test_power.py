"""Known-answer tests of the power script's VCD and report readers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import power  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCOPE = "tb_logic/model/dut"


def read(name):
    return (CASES / name).read_text()


def activity(name):
    nets, span = power.vcd_activity(read(name), SCOPE, 8.0)
    return {net: (rate, duty) for net, rate, duty in nets}, span


def test_toggles_and_duty_of_a_known_dump():
    nets, span = activity("power_track.vcd")
    assert span == 16.0
    # 16 ns are two 8 ns cycles; div_clk toggles four times and is high half the time
    assert nets["div_clk"] == (pytest.approx(2.0), pytest.approx(0.5))
    # step_q goes 000, 001, 011, 010 at 0, 4, 8, 16 ns: bit 0 toggles twice and is high 12 ns
    assert nets["u_filter.step_q[0]"] == (pytest.approx(1.0), pytest.approx(0.75))
    assert nets["u_filter.step_q[1]"] == (pytest.approx(0.5), pytest.approx(0.5))
    assert nets["u_filter.step_q[2]"] == (pytest.approx(0.0), pytest.approx(0.0))
    assert nets["state[1]"] == (pytest.approx(0.0), pytest.approx(1.0))


def test_real_variables_and_other_scopes_are_left_out():
    nets, _ = activity("power_track.vcd")
    assert "u_filter.phase" not in nets
    # declared in the model's scope after the logic's closes
    assert "outside" not in nets
    assert all(not name.startswith("tb_logic") for name in nets)


def test_dump_without_its_definitions_end_fails():
    with pytest.raises(power.PowerError, match="end of definitions"):
        power.vcd_activity(read("power_unfinished.vcd"), SCOPE, 8.0)


def test_garbled_variable_fails():
    with pytest.raises(power.PowerError, match="cannot be parsed"):
        power.vcd_activity(read("power_garbled.vcd"), SCOPE, 8.0)


def test_power_report_in_milliwatts():
    groups, figures, annotation = power.parse_power(read("power_report.log"))
    assert groups["total"] == pytest.approx(2.240342)
    assert groups["sequential"] == pytest.approx(1.646788)
    assert figures == {"annotated_pins": 1932, "unmatched_nets": 4545, "flops": 2325, "gated_clock_pins": 1916}
    assert annotation["input"] == 1902


def test_power_report_without_a_total_fails():
    with pytest.raises(power.PowerError, match="no total"):
        power.parse_power(read("power_no_total.log"))


def test_power_report_with_no_annotation_fails():
    text = read("power_report.log").replace("figure annotated_pins 1932", "figure annotated_pins 0")
    with pytest.raises(power.PowerError, match="no pin took its activity"):
        power.parse_power(text)
