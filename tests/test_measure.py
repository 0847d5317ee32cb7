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


# runs shared between the benches of one sign-off

SHARED_DECK = """{title}
* {comment}
.subckt half a b
R1 a b {r}
.ends half
{unused}
Vin in 0 1
X1 in mid half
R2 mid 0 1k
.op
.control
run
print v(mid)
wrdata out.dat v(mid)
.endc
.end
"""


def shared_deck(title="one", comment="c", r="1k", unused=""):
    return SHARED_DECK.format(title=title, comment=comment, r=r, unused=unused)


def test_the_shared_key_ignores_title_comments_and_unused_cells():
    unused = ".subckt other p n\nR9 p n 5k\n.ends other"
    same = spice.share_key(shared_deck())
    assert spice.share_key(shared_deck(title="two", comment="d", unused=unused)) == same
    assert spice.share_key(shared_deck(r="2k")) != same
    assert spice.share_key(shared_deck().replace("R2 mid 0 1k", "R2 mid 0 2k")) != same


def test_the_shared_key_keeps_every_cell_when_a_project_file_is_included(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt top a\nX1 a 0 half\n.ends top\n")
    deck = shared_deck().replace("X1 in mid half", f".include {cell}\nX1 in mid half")
    unused = ".subckt other p n\nR9 p n 5k\n.ends other"
    with_other = deck.replace(".include", unused + "\n.include")
    assert spice.share_key(with_other) != spice.share_key(deck)
    before = spice.share_key(deck)
    cell.write_text(".subckt top a\nX1 a 0 half\n.ends top\n* changed\n")
    assert spice.share_key(deck) != before


def test_a_shared_run_is_made_once_and_copied(tmp_path, monkeypatch):
    signoff = tmp_path / "build" / "signoff" / "pll" / "spec"
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setattr(spice, "SHARED_LOG", [])
    monkeypatch.setenv("SIGNOFF_DIR", str(signoff / "tdc" / "tt"))
    first = spice.run(shared_deck(), signoff / "tdc" / "tt" / "a", "deck", share=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(signoff / "loop" / "tt"))
    second = spice.run(shared_deck(title="other bench"), signoff / "loop" / "tt" / "b", "deck", share=True)
    assert float((signoff / "tdc" / "tt" / "a" / "out.dat").read_text().split()[1]) == pytest.approx(0.5)
    assert first[1] == second[1] and second[2] == 0.0
    assert (signoff / "loop" / "tt" / "b" / "out.dat").read_text() == (signoff / "tdc" / "tt" / "a" / "out.dat").read_text()
    assert "other bench" in (signoff / "loop" / "tt" / "b" / "deck.sp").read_text()
    assert (signoff / "loop" / "tt" / "b" / "shared_run.txt").is_file()
    assert "tdc/tt" in spice.shared_summary()
    changed = spice.run(shared_deck(r="3k"), signoff / "loop" / "tt" / "c", "deck", share=True)
    assert not (signoff / "loop" / "tt" / "c" / "shared_run.txt").exists()
    assert changed[1] != first[1]


def test_a_failed_run_is_not_kept_for_sharing(tmp_path, monkeypatch):
    signoff = tmp_path / "build" / "signoff" / "pll" / "spec"
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(signoff / "tdc" / "tt"))
    broken = shared_deck().replace("R2 mid 0 1k", "R2 mid 0 1k\nXbad mid 0 nosuchcell")
    for folder in ("a", "b"):
        with pytest.raises(spice.SpiceError):
            spice.run(broken, signoff / "tdc" / "tt" / folder, "deck", share=True)
    assert not (signoff / "tdc" / "tt" / "b" / "shared_run.txt").exists()


def test_no_sharing_outside_a_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "build" / "signoff" / "pll" / "spec" / "tdc" / "tt"))
    assert spice.shared_store() is None
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "elsewhere" / "tdc" / "tt"))
    assert spice.shared_store() is None


def test_a_bench_waits_for_a_shared_run_in_progress(tmp_path, monkeypatch):
    import threading
    signoff = tmp_path / "build" / "signoff" / "pll" / "spec"
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(signoff / "tdc" / "tt"))
    slow = shared_deck().replace(".op", "Cmid mid 0 1u\n.tran 10n 2m 0 10n").replace("run\n", "run\nlet v_end = v(mid)[length(v(mid)) - 1]\n")
    answers = {}

    def one(folder):
        answers[folder] = spice.run(slow, signoff / "tdc" / "tt" / folder, "deck", share=True)

    threads = [threading.Thread(target=one, args=(folder,)) for folder in ("a", "b")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    cpus = sorted(answer[2] for answer in answers.values())
    assert cpus[0] == 0.0 and cpus[1] > 0.0
    assert answers["a"][1] == answers["b"][1]


def test_a_bench_that_cannot_lend_its_priority_runs_the_deck_itself(tmp_path, monkeypatch):
    import fcntl
    signoff = tmp_path / "build" / "signoff" / "pll" / "spec"
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(signoff / "tdc" / "tt"))
    monkeypatch.setattr(spice, "_lend_priority", lambda pid_file: False)
    store = spice.shared_store()
    store.mkdir(parents=True)
    with open(store / f"{spice.share_key(shared_deck())}.lock", "a+") as held:
        fcntl.flock(held, fcntl.LOCK_EX)
        figures, text, cpu = spice.run(shared_deck(), signoff / "tdc" / "tt" / "a", "deck", share=True)
    assert cpu > 0.0 and not (signoff / "tdc" / "tt" / "a" / "shared_run.txt").exists()
