"""The tdc bench's Start, Stop and TDC instance, loaded as the loop loads them."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import tdc_bench  # noqa: E402
from cosim import bridges  # noqa: E402


def test_wire_loads_come_from_the_loop_netlist():
    assert tdc_bench.loop_wire("Cw_ref") == "10f"
    assert tdc_bench.loop_wire("Cw_div") == "25f"
    assert "Cw_ref start vss 10f" in tdc_bench.reference_source([1e-9], 4e-9, 1.2)
    assert "Cw_div stop vss 25f" in tdc_bench.divider_source([1e-9], 4e-9, 1.2)


def test_wire_load_of_another_netlist(tmp_path):
    netlist = tmp_path / "analog.spice"
    netlist.write_text("* top\nCw_div div_clk vss 31.5f $ a wire\nCw_ref ref vss 8f\n")
    assert tdc_bench.loop_wire("Cw_div", netlist) == "31.5f"
    assert tdc_bench.loop_wire("Cw_ref", netlist) == "8f"


def test_missing_or_garbled_wire_load_fails(tmp_path):
    with pytest.raises(tdc_bench.BenchError, match="cannot read"):
        tdc_bench.loop_wire("Cw_div", tmp_path / "missing.spice")
    netlist = tmp_path / "analog.spice"
    for text in ("Cw_ref ref vss 10f\n", "Cw_div div_clk vss 25p\n", "Cw_div div_clk vss about 25f\n",
                 "Cw_div div_clk vss 25f\nCw_div div_clk vss 5f\n"):
        netlist.write_text(text)
        with pytest.raises(tdc_bench.BenchError, match="not one"):
            tdc_bench.loop_wire("Cw_div", netlist)


def test_enables_reach_the_tdc_through_the_logic_drivers():
    text = tdc_bench.tdc_instance()
    resistors = [line.split() for line in text.splitlines() if line.startswith("R")]
    assert len(resistors) == 30
    assert ["Ren_slow14", "en_slow14", "en_slow14_pin", f"{bridges.DRIVER_OHMS:g}"] in resistors
    assert ["Ren_fast0", "en_fast0", "en_fast0_pin", f"{bridges.DRIVER_OHMS:g}"] in resistors
    instance = text.split("\nR")[0].split()
    assert instance[:3] == ["Xtdc", "start", "stop"]
    assert " en_slow0_pin\n" in text and " en_fast0_pin\n" in text
    assert instance[-3:] == ["vdd", "vss", "tdc"]
