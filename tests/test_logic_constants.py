"""The lock point as the benches read it from the logic's package."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from nvpll import logic_constants  # noqa: E402

PS = 1e-12


def package(tmp_path, line):
    source = tmp_path / "pll_pkg.sv"
    source.write_text(f"package pll_pkg;\n  // LockHalfSteps = 99 in a comment\n{line}\nendpackage\n")
    return source


def test_known_value_from_the_package():
    assert logic_constants.lock_half_steps() == 12


def test_benches_share_the_package_value():
    import loop_beh
    import loop_bench
    import tdc_bench
    assert loop_bench.LOCK_HALF_STEPS == 12
    assert tdc_bench.LOCK_FINE == 6.0
    assert loop_beh.LOCK_POINT == pytest.approx(240 * PS + 6.0 * 7.5 * PS)


def test_other_values_and_forms(tmp_path):
    assert logic_constants.lock_half_steps(package(tmp_path, "  localparam int unsigned LockHalfSteps = 11;")) == 11
    assert logic_constants.lock_half_steps(package(tmp_path, "localparam LockHalfSteps=9 ;")) == 9


def test_missing_file_fails(tmp_path):
    with pytest.raises(logic_constants.ConstantError, match="cannot read LockHalfSteps"):
        logic_constants.lock_half_steps(tmp_path / "missing.sv")


def test_missing_value_fails(tmp_path):
    with pytest.raises(logic_constants.ConstantError, match="declares no localparam LockHalfSteps"):
        logic_constants.lock_half_steps(package(tmp_path, "  localparam int unsigned LockSteps = 13;"))


def test_garbled_value_fails(tmp_path):
    for line in ("  localparam int unsigned LockHalfSteps = 1_3;",
                 "  localparam int unsigned LockHalfSteps = 13 + Extra;",
                 "  localparam int unsigned LockHalfSteps = ;",
                 "  localparam int unsigned LockHalfSteps = 6.5;"):
        with pytest.raises(logic_constants.ConstantError, match="not a decimal number"):
            logic_constants.lock_half_steps(package(tmp_path, line))


def test_twice_declared_fails(tmp_path):
    source = package(tmp_path, "  localparam int unsigned LockHalfSteps = 13;\n  localparam int LockHalfSteps = 12;")
    with pytest.raises(logic_constants.ConstantError, match="2 times"):
        logic_constants.lock_half_steps(source)


def test_lock_point_outside_the_fine_window_fails(tmp_path):
    for value in (0, 24, 130):
        source = package(tmp_path, f"  localparam int unsigned LockHalfSteps = {value};")
        with pytest.raises(logic_constants.ConstantError, match="outside the 12-step fine window"):
            logic_constants.lock_half_steps(source)
