"""Known-answer tests of the TDC bench's calibration and settling measurements."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import tdc_bench  # noqa: E402

PS = 1e-12


def ring(period, latency):
    return {"period": period, "latency": latency, "edges": 10}


# window counts

def test_window_counts_known_answer():
    found = {"slow": ring(250 * PS, 100 * PS), "fast": ring(200 * PS, 50 * PS)}
    assert tdc_bench.window_counts(found, 64e-9) == [256, 320]
    assert tdc_bench.window_counts(found, 32e-9) == [128, 160]


def test_window_counts_keep_the_ring_order_and_scale():
    found = {"slow": ring(200 * PS, 50 * PS), "fast": ring(500 * PS, 100 * PS)}
    assert tdc_bench.window_counts(found, 64e-9) == [320, 128]


def test_window_counts_reject_bad_rings():
    with pytest.raises(tdc_bench.BenchError, match="not a ring"):
        tdc_bench.window_counts({"slow": ring(0.0, 0.0), "fast": ring(200 * PS, 0.0)}, 64e-9)
    with pytest.raises(tdc_bench.BenchError, match="not a ring"):
        tdc_bench.window_counts({"slow": ring(250 * PS, -1 * PS), "fast": ring(200 * PS, 0.0)}, 64e-9)
    with pytest.raises(tdc_bench.BenchError, match="10-bit"):
        tdc_bench.window_counts({"slow": ring(250 * PS, 0.0), "fast": ring(60 * PS, 0.0)}, 64e-9)


def test_ring_times_in_femtoseconds_slow_ring_first():
    found = {"slow": ring(250 * PS, 100 * PS), "fast": ring(200 * PS, 50 * PS)}
    assert tdc_bench.ring_times(found) == [250000, 100000, 200000, 50000]
    found = {"slow": ring(200 * PS, 50 * PS), "fast": ring(250 * PS, 100 * PS)}
    assert tdc_bench.ring_times(found) == [200000, 50000, 250000, 100000]


def test_ring_times_reject_a_ring_that_overflows_the_longest_window():
    # 120 ps fits 64 ns (534 edges) but not the 128 ns final window (1067 edges)
    with pytest.raises(tdc_bench.BenchError, match="10-bit"):
        tdc_bench.ring_times({"slow": ring(250 * PS, 0.0), "fast": ring(120 * PS, 0.0)})


# replay output

def test_replay_need_line():
    answer = tdc_bench.parse_replay("need 1ce6 1cee count\nsome other line\n")
    assert answer == {"need": (0x1CE6, 0x1CEE), "phase": "count"}


def test_replay_toggle_line_names_its_base():
    answer = tdc_bench.parse_replay("need 5ee6 5eee toggles of 5ee7 5eef\n")
    assert answer == {"need": (0x5EE6, 0x5EEE), "phase": "toggles", "base": (0x5EE7, 0x5EEF)}
    with pytest.raises(tdc_bench.BenchError, match="no base"):
        tdc_bench.parse_replay("need 5ee6 5eee toggles\n")


def test_replay_final_lines():
    text = "chosen 3fee 7fee\nstored 4200 120\nfail 0\nwindows 24 cycles 310\n"
    answer = tdc_bench.parse_replay(text)
    assert answer["words"] == (0x3FEE, 0x7FEE)
    assert answer["ts_stored"] == pytest.approx(262.5 * PS)
    assert answer["tres_stored"] == pytest.approx(7.5 * PS)
    assert answer["fail"] is False
    assert answer["windows"] == 24


def test_replay_garbled_or_failed_output_fails():
    with pytest.raises(tdc_bench.BenchError, match="stored"):
        tdc_bench.parse_replay("chosen 3fee 7fee\nfail 0\nwindows 24 cycles 310\n")
    with pytest.raises(tdc_bench.BenchError, match="ERROR"):
        tdc_bench.parse_replay("ERROR garbled line in table\n")
    with pytest.raises(tdc_bench.BenchError):
        tdc_bench.parse_replay("")


def test_logic_defaults(tmp_path):
    assert tdc_bench.logic_defaults() == (0x1CE7, 0x1CEF)
    source = tmp_path / "logic.sv"
    source.write_text("  parameter logic [14:0] EnFastReset = 15'h0123,\n"
                      "  parameter logic [14:0] EnSlowReset = 15'h3210,\n")
    assert tdc_bench.logic_defaults(source) == (0x3210, 0x0123)
    source.write_text("  parameter logic [14:0] EnSlowReset = 15'h3210,\n")
    with pytest.raises(tdc_bench.BenchError, match="EnFastReset"):
        tdc_bench.logic_defaults(source)
    with pytest.raises(tdc_bench.BenchError, match="cannot read"):
        tdc_bench.logic_defaults(tmp_path / "missing.sv")


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_replay_asks_for_the_defaults_then_a_count_step(tmp_path):
    image = tdc_bench.build_replay(tmp_path)
    defaults = (0x1CE7, 0x1CEF)
    assert tdc_bench.replay(image, {}, defaults, tmp_path) == {"need": defaults, "phase": "count"}
    # a 213 ps ring is faster than 240 ps, so a buffer goes off in both rings
    answer = tdc_bench.replay(image, {defaults: [213000, 90000, 206000, 90000]}, defaults, tmp_path)
    assert answer["phase"] == "count"
    slow, fast = answer["need"]
    assert bin(slow).count("1") == 8 and bin(fast).count("1") == 9
    assert slow ^ defaults[0] == fast ^ defaults[1]
    # a 320 ps ring is slower, so a buffer comes on instead
    answer = tdc_bench.replay(image, {defaults: [320000, 90000, 305000, 90000]}, defaults, tmp_path)
    assert bin(answer["need"][0]).count("1") == 10
    # a ring with no period is a garbled table, never a count
    with pytest.raises(tdc_bench.BenchError, match="exited"):
        tdc_bench.replay(image, {defaults: [0, 90000, 206000, 90000]}, defaults, tmp_path)


# outputs between the rails

def test_unsettled_outputs():
    sample = {"fine0": 0.05, "fine1": 1.15, "sat": 0.6, "edge": 0.13}
    assert tdc_bench.unsettled(sample, 1.2) == ["sat", "edge"]
    assert tdc_bench.unsettled({"fine0": 0.11, "fine1": 1.09}, 1.2) == []


# enable words stepping through a batch

def test_enable_steps_follow_the_words():
    text = tdc_bench.enable_steps("en", [0b101, 0b011], [3e-9], 1.2)
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert len(lines) == 15
    assert lines["Ven2"].endswith("PWL(0.000000e+00 1.2 2.970000e-09 1.2 3.000000e-09 0.0)")
    assert lines["Ven1"].endswith("PWL(0.000000e+00 0.0 2.970000e-09 0.0 3.000000e-09 1.2)")
    assert lines["Ven0"].endswith("PWL(0.000000e+00 1.2 2.970000e-09 1.2 3.000000e-09 1.2)")
    assert lines["Ven14"].endswith("PWL(0.000000e+00 0.0 2.970000e-09 0.0 3.000000e-09 0.0)")
