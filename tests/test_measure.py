"""Known-answer tests of the measurements the benches make."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nvpll import edges, lockcheck, power, spice, vcd  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12


def ramp_clock(first, period, count, rise=40e-12, step=5e-12, vdd=1.2):
    """Sampled clock, half high, with rising vdd/2 crossings at first + k * period."""
    time, values = [], []
    moment = 0.0
    while moment <= first + period * count - period / 4:
        phase = (moment - first + period / 4) % period - period / 4
        if phase < period / 4:
            level = vdd * min(1.0, max(0.0, 0.5 + phase / rise))
        else:
            level = vdd * min(1.0, max(0.0, 0.5 - (phase - period / 2) / rise))
        time.append(moment)
        values.append(level)
        moment += step
    return time, values


# edge times

def test_crossings_of_a_known_clock():
    time, values = ramp_clock(1e-9, 8e-9, 4)
    found = edges.crossings(time, values, 0.6)
    assert len(found) == 4
    for index, moment in enumerate(found):
        assert moment == pytest.approx(1e-9 + index * 8e-9, abs=0.01 * PS)


def test_falling_crossings_are_not_rising_ones():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.2, 0.0, 1.2]
    assert edges.crossings(time, values, 0.6, rising=True) == pytest.approx([0.5, 2.5])
    assert edges.crossings(time, values, 0.6, rising=False) == pytest.approx([1.5])


def test_phase_error_known_answer():
    starts = [1e-9 + 8e-9 * k for k in range(5)]
    stops = [start + 300 * PS for start in starts]
    result = edges.phase_errors(starts, stops, 285 * PS)
    assert len(result) == 5
    for (_, error) in result:
        assert error == pytest.approx(15 * PS, abs=1e-6 * PS)


def test_phase_error_catches_a_factor_of_two_and_a_sign():
    starts = [0.0, 8e-9]
    stops = [320 * PS, 8e-9 + 250 * PS]
    result = [error for _, error in edges.phase_errors(starts, stops, 285 * PS)]
    assert result == pytest.approx([35 * PS, -35 * PS], abs=1e-6 * PS)


def test_start_and_stop_swapped_give_another_answer():
    starts = [1e-9 + 8e-9 * k for k in range(4)]
    stops = [start + 300 * PS for start in starts]
    right = edges.phase_errors(starts, stops, 285 * PS)
    swapped = edges.phase_errors(stops, starts, 285 * PS)
    assert len(swapped) == 3
    for _, error in swapped:
        assert error == pytest.approx(8e-9 - 300 * PS - 285 * PS, abs=1e-6 * PS)
    assert all(abs(a[1] - b[1]) > 1e-9 for a, b in zip(right, swapped))


def test_wrap_folds_to_half_a_period():
    starts = [0.0]
    stops = [7.9e-9]
    (_, error), = edges.phase_errors(starts, stops, 285 * PS, wrap=8e-9)
    assert error == pytest.approx(7.9e-9 - 285 * PS - 8e-9)


def test_phase_error_from_a_waveform_file():
    data = spice.read_wrdata(CASES / "start_stop_300ps.wrdata", ["start", "stop"])
    starts = edges.crossings(data["time"], data["start"], 0.6)
    stops = edges.crossings(data["time"], data["stop"], 0.6)
    result = edges.phase_errors(starts, stops, 285 * PS)
    assert [round(start * 1e9) for start, _ in result] == [1, 9, 17, 25, 33]
    for _, error in result:
        assert error == pytest.approx(15 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("name", ["start_stop_garbled.wrdata", "start_stop_short_row.wrdata",
                                  "no_such_file.wrdata"])
def test_bad_waveform_files_fail(name):
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(CASES / name, ["start", "stop"])


def test_edges_reject_bad_input():
    with pytest.raises(edges.EdgeError):
        edges.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(edges.EdgeError):
        edges.crossings([0.0, 0.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(edges.EdgeError):
        edges.crossings([0.0, 1.0], [0.0, math.nan], 0.5)
    with pytest.raises(edges.EdgeError):
        edges.phase_errors([], [1.0], 0.0)
    with pytest.raises(edges.EdgeError):
        edges.phase_errors([2.0, 1.0], [3.0], 0.0)


# lock criterion

def test_worst_error_picks_the_largest_magnitude_in_both_orders():
    errors = [(k, value) for k, value in enumerate([3.0, -19.0, 12.0, 25.0])]
    assert lockcheck.worst_error(errors, 0, 3) == 19.0
    reversed_errors = [(k, value) for k, value in enumerate([12.0, -19.0, 3.0, 25.0])]
    assert lockcheck.worst_error(reversed_errors, 0, 3) == 19.0
    assert lockcheck.worst_error(errors, 1, 3) == 25.0


def test_worst_error_window_must_lie_in_the_run():
    errors = [(0, 1.0), (1, 2.0)]
    with pytest.raises(lockcheck.LockError):
        lockcheck.worst_error(errors, 1, 2)
    with pytest.raises(lockcheck.LockError):
        lockcheck.worst_error(errors, 0, 0)


def test_mean_error_keeps_the_sign_over_the_held_cycles():
    errors = [(k, value * PS) for k, value in enumerate([40.0, -10.8, -7.8, -10.2, -12.0])]
    assert lockcheck.mean_error(errors, 1, 4) == pytest.approx(-10.2 * PS)
    assert lockcheck.mean_error(errors, 0, 2) == pytest.approx(14.6 * PS)
    assert lockcheck.mean_error([(0, -3.0), (1, 3.0)], 0, 2) == 0.0


def test_mean_error_fails_on_a_bad_window_or_value():
    errors = [(0, 1.0), (1, 2.0)]
    with pytest.raises(lockcheck.LockError, match="not in the run"):
        lockcheck.mean_error(errors, 1, 2)
    with pytest.raises(lockcheck.LockError, match="at least one cycle"):
        lockcheck.mean_error(errors, 0, 0)
    for bad in (float("nan"), float("inf"), None, "3.0"):
        with pytest.raises(lockcheck.LockError, match="not a finite number"):
            lockcheck.mean_error([(0, 1.0), (1, bad)], 0, 2)


def test_first_locked_needs_the_whole_hold():
    values = [50, 30, 10, 5, -5, 25, 10, 5, 3, -2]
    errors = list(enumerate(values))
    assert lockcheck.first_locked(errors, 20, 3) == 2
    assert lockcheck.first_locked(errors, 20, 4) == 6
    assert lockcheck.first_locked(errors, 20, 5) is None


def test_corrections_must_oppose_the_error():
    assert lockcheck.corrections_agree([10.0, -10.0, 1.0], [2, -1, -1], deadband=7.5)
    assert not lockcheck.corrections_agree([10.0, -10.0], [2, 1], deadband=7.5)
    assert not lockcheck.corrections_agree([-10.0, 10.0], [1, 2], deadband=7.5)
    with pytest.raises(lockcheck.LockError):
        lockcheck.corrections_agree([1.0], [], deadband=1.0)


# power from supply currents

def test_power_of_a_constant_current():
    time = [0.0, 1e-9, 2e-9]
    assert power.average_power(time, [1.2] * 3, [-10e-3] * 3, 0.0, 2e-9) == pytest.approx(12e-3)


def test_power_of_a_square_current_over_a_part_window():
    time = [0.0, 1e-9, 1e-9 + 1e-15, 2e-9]
    amps = [-10e-3, -10e-3, -30e-3, -30e-3]
    mean = power.average_power(time, [1.2] * 4, amps, 0.5e-9, 2e-9)
    assert mean == pytest.approx(1.2 * (10e-3 * 0.5 + 30e-3 * 1.0) / 1.5, rel=1e-4)


def test_power_sign_follows_the_source_convention():
    time = [0.0, 1e-9]
    assert power.average_power(time, [1.2, 1.2], [5e-3, 5e-3], 0.0, 1e-9) < 0


def test_power_rejects_a_window_outside_the_run():
    with pytest.raises(power.PowerError):
        power.average_power([0.0, 1e-9], [1.2, 1.2], [0.0, 0.0], 0.0, 2e-9)
    with pytest.raises(power.PowerError):
        power.average_power([0.0, 1e-9], [1.2, 1.2], [0.0], 0.0, 1e-9)
    with pytest.raises(power.PowerError):
        power.average_power([0.0, 1e-9], [1.2, 1.2], [0.0, 0.0], 1e-9, 0.0)


# logic values from the co-simulation's VCD

def test_vcd_words_at_known_times():
    signals = vcd.read(CASES / "logic_debug.vcd")
    names = ["dl_fine2", "dl_fine1", "dl_fine0"]
    assert vcd.word_at(signals, names, 0.5e-9) == 0b010
    assert vcd.word_at(signals, names, 1.0e-9) == 0b011
    assert vcd.word_at(signals, names, 2.0e-9) == 0b011
    assert vcd.word_at(signals, names, 3.0e-9) == 0b101


def test_vcd_unknown_bit_gives_no_word():
    signals = vcd.read(CASES / "logic_debug.vcd")
    assert vcd.word_at(signals, ["dl_state0"], 0.5e-9) is None
    assert vcd.word_at(signals, ["dl_state0"], 1.5e-9) == 0


def test_vcd_missing_node_and_file_fail(tmp_path):
    signals = vcd.read(CASES / "logic_debug.vcd")
    with pytest.raises(vcd.VcdError):
        vcd.word_at(signals, ["dl_fine7"], 1e-9)
    with pytest.raises(vcd.VcdError):
        vcd.read(tmp_path / "absent.vcd")
    garbled = tmp_path / "garbled.vcd"
    garbled.write_text("$timescale 1 fs $end\n$var wire 1 ! a $end\n$enddefinitions $end\n#10\n7!\n")
    with pytest.raises(vcd.VcdError):
        vcd.read(garbled)


# ngspice runs

def test_a_run_that_uses_no_cpu_is_stopped(monkeypatch):
    import subprocess
    monkeypatch.setattr(spice, "STALL_SECONDS", 3)
    sleeper = subprocess.Popen(["sleep", "60"])
    reason = spice._watch(sleeper, timeout=30)
    assert reason is not None and "no CPU" in reason
    assert sleeper.poll() is not None


def test_a_run_that_ends_is_not_stopped():
    import subprocess
    quick = subprocess.Popen(["true"])
    assert spice._watch(quick, timeout=30) is None
    assert quick.returncode == 0


def test_a_run_keeps_its_own_cpu_time_and_exit_code():
    import subprocess
    busy = subprocess.Popen([sys.executable, "-c", "import time\nend = time.process_time() + 0.5\n"
                             "while time.process_time() < end: pass\nraise SystemExit(3)"])
    idle = subprocess.Popen(["sleep", "1"])
    assert spice._watch(busy, timeout=30) is None and spice._watch(idle, timeout=30) is None
    assert busy.returncode == 3 and idle.returncode == 0
    assert 0.4 < busy.cpu_seconds < 2 and idle.cpu_seconds < 0.2


def test_offset_trim_read_from_the_logic(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import tdc_bench
    assert tdc_bench.offset_trim() == pytest.approx(-8.5 * PS, abs=1e-16)
    source = tmp_path / "logic.sv"
    source.write_text("  parameter logic signed [15:0] OffsetTrimReset = -16'sd37,\n")
    assert tdc_bench.offset_trim(source) == pytest.approx(-2.3125 * PS, abs=1e-16)
    source.write_text("  parameter logic signed [15:0] OffsetTrim = 16'sd37,\n")
    with pytest.raises(tdc_bench.BenchError, match="no OffsetTrimReset"):
        tdc_bench.offset_trim(source)
    with pytest.raises(tdc_bench.BenchError, match="cannot read"):
        tdc_bench.offset_trim(tmp_path / "missing.sv")


def test_a_run_past_its_cpu_time_is_stopped():
    import subprocess
    busy = subprocess.Popen([sys.executable, "-c", "while True: pass"])
    reason = spice._watch(busy, timeout=1)
    assert reason is not None and "of CPU" in reason
    assert busy.poll() is not None


def test_a_run_that_waits_is_judged_by_its_cpu_time(monkeypatch):
    import subprocess
    monkeypatch.setattr(spice, "STALL_SECONDS", 30)
    waiting = subprocess.Popen(["sleep", "5"])
    assert spice._watch(waiting, timeout=1) is None
    assert waiting.returncode == 0
