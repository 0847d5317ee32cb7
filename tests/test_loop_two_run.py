"""Known-answer tests of the loop bench's two-run helpers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop_bench  # noqa: E402

NS = 1e-9
PS = 1e-12


def test_reference_lands_the_start_error_after_the_lock_point():
    first = loop_bench.reference_after(8 * NS, 8 * NS, 16 * NS, 70 * PS, 289 * PS)
    # the first Stop at or after 18 ns plus the lock point and error is the one at 24 ns
    assert first == pytest.approx(24 * NS - 359 * PS)
    stop = 24 * NS
    assert stop - first - 289 * PS == pytest.approx(70 * PS)


def test_negative_start_error_puts_the_reference_later():
    late = loop_bench.reference_after(8 * NS, 8 * NS, 16 * NS, -70 * PS, 289 * PS)
    early = loop_bench.reference_after(8 * NS, 8 * NS, 16 * NS, 70 * PS, 289 * PS)
    assert late - early == pytest.approx(140 * PS)


def test_settle_blocks_name_every_logic_input():
    class Corner:
        vdd = 1.2
    text = loop_bench.settle_blocks(Corner(), Path("model.vvp"), tdc_on_transistors=False)
    for node in ["coarse9", "coarse0", "slow_level", "fine_count9", "edge", "sat", "done", "div_clk"]:
        assert f" {node}" in text
    assert "Xtdc" not in text
    text = loop_bench.settle_blocks(Corner(), Path("model.vvp"), tdc_on_transistors=True)
    assert "Xtdc ref div_clk en_slow14" in text


def test_a_run_holds_the_whole_pulse_of_its_last_reference_edge():
    edges = [90 * NS + index * loop_bench.REF_PERIOD for index in range(60)]
    for last in (19, 33, 57):
        text = loop_bench.reference(edges, 1.2, loop_bench.run_end(edges[last]))
        fields = text[text.index("pwl(") + 4:text.index(")")].split()
        points = [(float(time.rstrip("p")) * PS, float(level)) for time, level in zip(fields[::2], fields[1::2])]
        rises = [(before[0] + after[0]) / 2 for before, after in zip(points, points[1:])
                 if before[1] == 0 and after[1] > 0]
        assert len(rises) == last + 1
        assert rises[-1] == pytest.approx(edges[last])
