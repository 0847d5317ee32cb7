"""Known-answer tests of the TDC bench's calibration and settling measurements."""

import shutil
import sys
from pathlib import Path

import numpy as np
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


# race margins

def test_margin_shares():
    assert tdc_bench.margin(60 * PS, 80 * PS) == pytest.approx(0.25)
    assert tdc_bench.margin(100 * PS, 80 * PS) == pytest.approx(-0.25)
    assert tdc_bench.margin(150 * PS, 200 * PS, share=250 * PS) == pytest.approx(0.2)
    assert tdc_bench.margin(None, 80 * PS) == -float("inf")


def test_race_table_keeps_the_worst_entry_in_either_order():
    low = tdc_bench.race_entry("clear", 3e-9, 4e-9, "low")
    high = tdc_bench.race_entry("clear", 1e-9, 4e-9, "high")
    for entries in ([low, high], [high, low]):
        table = tdc_bench.race_table(entries)
        assert table["clear"]["where"] == "low"
        assert table["start_armed"] is None


def test_least_margin_picks_the_worst_race_and_counts_a_missing_one_as_lost():
    entries = [tdc_bench.race_entry(name, 50 * PS, 100 * PS, name) for name in tdc_bench.RACES]
    entries[2] = tdc_bench.race_entry(entries[2]["race"], 90 * PS, 100 * PS, "worst")
    least, name = tdc_bench.least_margin(tdc_bench.race_table(entries))
    assert least == pytest.approx(0.1) and name == entries[2]["race"]
    least, name = tdc_bench.least_margin(tdc_bench.race_table(entries[1:]))
    assert least == -float("inf") and name == entries[0]["race"]


def test_race_table_rejects_an_unknown_race():
    with pytest.raises(tdc_bench.BenchError, match="unknown"):
        tdc_bench.race_table([tdc_bench.race_entry("coarse_close", 1, 2, "x")])


def test_every_race_names_its_nets_once_in_the_probe_list():
    found = tdc_bench.probes(*tdc_bench.RACES)
    assert found["xtdc.xctrl.seen"] == "v(xtdc.xctrl.seen)"
    assert len(found) == len({node for race in tdc_bench.RACES.values() for node in race["nodes"].values()})


def test_a_missing_probe_is_named_with_its_race(monkeypatch, tmp_path):
    def fail(text, folder, name, share=False):
        raise tdc_bench.spice.SpiceError(f"{name}: Error: no such vector xtdc.xctrl.seen; see log")
    monkeypatch.setattr(tdc_bench.spice, "run", fail)
    with pytest.raises(tdc_bench.BenchError, match="xtdc.xctrl.seen of race start_armed"):
        tdc_bench.run_deck("deck", tmp_path, "sweep")

    def other(text, folder, name, share=False):
        raise tdc_bench.spice.SpiceError("sweep: Timestep too small")
    monkeypatch.setattr(tdc_bench.spice, "run", other)
    with pytest.raises(tdc_bench.spice.SpiceError, match="Timestep"):
        tdc_bench.run_deck("deck", tmp_path, "sweep")


# waveform measurements

def test_last_inside_a_band():
    time = np.arange(10) * PS
    low = np.zeros(10)
    late = np.array([0, 0, 0.6, 0.6, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2])
    assert tdc_bench.last_inside(time, [low, late], 0.12, 1.08, 0, 9 * PS) == pytest.approx(4 * PS)
    assert tdc_bench.last_inside(time, [late, low], 0.12, 1.08, 0, 9 * PS) == pytest.approx(4 * PS)
    assert tdc_bench.last_inside(time, [low], 0.12, 1.08, 2 * PS, 9 * PS) == pytest.approx(2 * PS)
    # still between the rails at the end
    assert tdc_bench.last_inside(time, [late], 0.12, 1.08, 0, 3 * PS) == pytest.approx(3 * PS)
    with pytest.raises(tdc_bench.BenchError, match="no samples"):
        tdc_bench.last_inside(time, [low], 0.12, 1.08, 20 * PS, 30 * PS)


def test_catch_edge_finds_the_first_changed_sample():
    period = 200 * PS
    rises = [100 * PS + index * period for index in range(5)]
    time = np.arange(0, 1500) * PS
    sample = np.where(time > 750 * PS, 1.2, 0.0)
    # each edge is read one period after it, so the fourth edge (read at 900 ps) is the first high
    assert tdc_bench.catch_edge(time, sample, rises, 0.6, period) == (4, rises[3])
    assert tdc_bench.catch_edge(time, np.zeros(1500), rises, 0.6, period) is None


def test_least_kept_period():
    periods = [300 * PS, 250 * PS, 200 * PS, 150 * PS]
    assert tdc_bench.least_kept_period(periods, [5, 5, 4, 5], 5) == (250 * PS, False)
    assert tdc_bench.least_kept_period(periods, [5, 5, 5, 5], 5) == (150 * PS, True)
    assert tdc_bench.least_kept_period(periods, [3, 5, 5, 5], 5) == (None, False)
    with pytest.raises(tdc_bench.BenchError, match="long to short"):
        tdc_bench.least_kept_period(list(reversed(periods)), [5] * 4, 5)
    with pytest.raises(tdc_bench.BenchError):
        tdc_bench.least_kept_period(periods, [5, 5], 5)


def test_ring_shape_of_a_trapezoid():
    period, vdd = 240 * PS, 1.2
    shape = {"high": 0.45, "rise": 24 * PS, "fall": 30 * PS}
    points = [(0.0, 0)] + tdc_bench.clock_points(1e-9, period, shape, 12, vdd)
    time = np.arange(0, 4.5e-9, 0.5 * PS)
    signal = np.interp(time, [point[0] for point in points], [point[1] for point in points])
    found = tdc_bench.ring_shape(tdc_bench.ring_marks(time, signal, vdd), 0.5e-9, 4.2e-9)
    assert found["high"] == pytest.approx(0.45, abs=0.01)
    assert found["rise"] == pytest.approx(24 * PS, abs=1 * PS)
    assert found["fall"] == pytest.approx(30 * PS, abs=1 * PS)
    with pytest.raises(tdc_bench.BenchError, match="too few"):
        tdc_bench.ring_shape(tdc_bench.ring_marks(time, signal, vdd), 0.5e-9, 1.5e-9)


def test_speed_cell_brings_out_the_ring_inputs(tmp_path):
    text = tdc_bench.speed_cell()
    assert ".subckt tdc_speed speed_slow speed_fast start stop" in text
    assert "Xctrl start stop mode rearm speed_slow speed_fast detect" in text
    garbled = tmp_path / "tdc.spice"
    garbled.write_text(".subckt tdc start stop\nXctrl start stop mode rearm fast slow detect\n.ends\n")
    with pytest.raises(tdc_bench.BenchError, match="Xctrl"):
        tdc_bench.speed_cell(garbled)


# one reading for every Start

TS, TRES = 240 * PS, 8 * PS
LOCK = TS + 6 * TRES


def reading(coarse, fine, edge=1, level=1, sat=0):
    return {"coarse": coarse, "fine": fine, "edge": edge, "slow_level": level, "sat": sat}


def test_wrapped_error():
    assert tdc_bench.wrapped_error(1e-9, LOCK) == pytest.approx(1e-9 - LOCK)
    assert tdc_bench.wrapped_error(4.5e-9, LOCK) == pytest.approx(4.5e-9 - LOCK - 8e-9)
    assert tdc_bench.wrapped_error(-1e-9, LOCK) == pytest.approx(-1e-9 - LOCK)
    assert tdc_bench.wrapped_error(12e-9, LOCK) == pytest.approx(4e-9 - LOCK)


def test_decode_reads_a_stop_just_past_the_first_edge_as_count_1():
    assert tdc_bench.decode(reading(1, 12, edge=0, level=1, sat=1), TS, TRES) == pytest.approx(TS + 0.5 * TRES)
    # at a later edge the same fields are a time-out's, one count down
    assert tdc_bench.decode(reading(25, 12, edge=0, level=1, sat=1), TS, TRES) < 25 * TS


def test_decode_clamps_the_coarse_count_as_the_logic_does():
    assert tdc_bench.decode(reading(100, 5), TS, TRES) == pytest.approx(63 * TS + 4.5 * TRES)


def test_judge_frame_one_reading_of_the_right_sign():
    # 1.5 ns: coarse 6 and a rising catch read +1.2 ns
    assert tdc_bench.judge_frame(True, 1.5e-9, [reading(6, 4)], LOCK, TS, TRES) == []
    assert "expected positive" in tdc_bench.judge_frame(True, 1.5e-9, [reading(0, 4)], LOCK, TS, TRES)[0]
    # 6.0 ns wraps to a negative error, and a time-out at 25 counts reads negative too
    assert tdc_bench.judge_frame(True, 6e-9, [reading(25, 12, sat=1)], LOCK, TS, TRES) == []
    assert tdc_bench.judge_frame(True, 4.0e-9, [reading(25, 12, sat=1)], LOCK, TS, TRES) != []


def test_judge_frame_a_start_that_finds_the_tdc_busy_fails():
    problems = tdc_bench.judge_frame(True, 0.5e-9, [reading(2, 6)], LOCK, TS, TRES, armed=False)
    assert problems == ["Start missed, the TDC was not at rest"]
    assert tdc_bench.judge_frame(True, 0.5e-9, [reading(2, 6)], LOCK, TS, TRES, armed=True) == []


def test_judge_frame_no_stop_and_no_start():
    assert tdc_bench.judge_frame(True, None, [reading(25, 12, sat=1)], LOCK, TS, TRES) == []
    assert tdc_bench.judge_frame(True, None, [reading(25, 5)], LOCK, TS, TRES) == ["not saturated with no Stop"]
    assert tdc_bench.judge_frame(True, None, [], LOCK, TS, TRES) == ["0 readings"]
    assert tdc_bench.judge_frame(True, 1e-9, [reading(6, 4)] * 2, LOCK, TS, TRES) == ["2 readings"]
    assert tdc_bench.judge_frame(False, None, [], LOCK, TS, TRES) == []
    assert tdc_bench.judge_frame(False, None, [reading(6, 4)], LOCK, TS, TRES) == ["1 readings with no Start"]
    unsettled = dict(reading(6, 4), unsettled="fine not settled after done")
    assert tdc_bench.judge_frame(True, 1e-9, [unsettled], LOCK, TS, TRES) == ["fine not settled after done"]


def test_case_frames_keep_the_stop_pulses_apart():
    frames = tdc_bench.case_frames()
    phases = [frame for frame in frames if frame[0].startswith("Stop at") and frame[0].endswith(" ns")]
    assert len(phases) == 16
    stops = sorted(index * 8e-9 + offset for index, frame in enumerate(frames) for offset in frame[2])
    assert min(later - earlier for earlier, later in zip(stops, stops[1:])) > 4e-9
    assert any(not frame[1] for frame in frames) and any(frame[1] and not frame[2] for frame in frames)


def test_step_change():
    coarse = [dict(reading(1, 6), delay=300 * PS), dict(reading(1, 8), delay=316 * PS)]
    fine = [dict(reading(1, 6), delay=300.5 * PS), dict(reading(1, 9), delay=316 * PS)]
    change, ts_change, tres_change = tdc_bench.step_change(coarse, fine, TS, TRES, TS + PS, TRES)
    # the second reading moves by one count and the slow period's picosecond
    assert change == pytest.approx(TRES + PS)
    assert ts_change == pytest.approx(PS) and tres_change == pytest.approx(0)
    with pytest.raises(tdc_bench.BenchError, match="hold"):
        tdc_bench.step_change(coarse, fine[:1], TS, TRES, TS, TRES)
    with pytest.raises(tdc_bench.BenchError, match="applied"):
        tdc_bench.step_change(coarse, [dict(item, delay=item["delay"] + 5 * PS) for item in fine], TS, TRES, TS, TRES)


def test_burst_counts():
    assert tdc_bench.burst_counts([0.02, 5.0, 9.97, 15.1]) == [5, 5, 5]
    assert tdc_bench.burst_counts([0.0, 5.5, 10.0]) == [-1, -1]
    assert tdc_bench.burst_counts([0.0]) == []


# races of one synthetic conversion

def pulses(time, rises, high, vdd=1.2, slew=10 * PS):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + slew, vdd), (rise + high, vdd), (rise + high + slew, 0.0)]
    points.append((time[-1] + 1e-9, 0.0))
    return np.interp(time, [point[0] for point in points], [point[1] for point in points])


def conversion_waves(close, counted=4):
    """Start pin at 1 ns, fast ring from 1.3 ns at 230 ps, the gate's copy of it 80 ps behind with
    pulses that end 45 ps after their edges, the fine clock 120 ps behind for the first edges, a
    catch on the third edge, done at 4.5 ns, the clear from 4.6 to 5.6 ns."""
    time = np.arange(0, 9e-9, 1 * PS)
    tf = 230 * PS
    ring = [1.3e-9 + index * tf for index in range(16)]
    nodes = {name: node for race in tdc_bench.RACES.values() for name, node in race["nodes"].items()}
    data = {
        "fast": pulses(time, ring, tf / 2),
        nodes["ring"]: pulses(time, [rise + 80 * PS for rise in ring], 40 * PS),
        nodes["gate"]: 1.2 - pulses(time, [close], 5e-9),
        nodes["sample"]: pulses(time, [ring[2] + 150 * PS], 5e-9),
        nodes["armed"]: pulses(time, [1.1e-9], 2.5e-9),
        nodes["coarse_clock"]: pulses(time, [1.2e-9], 100 * PS),
        nodes["fine_clock"]: pulses(time, [rise + 120 * PS for rise in ring[:counted]], tf / 2),
        nodes["clear"]: pulses(time, [4.6e-9], 1.0e-9),
        nodes["hold"]: pulses(time, [4.6e-9], 1.1e-9),
    }
    for bit in tdc_bench.BITS:
        data[bit] = np.zeros_like(time)
    data["fine2"] = pulses(time, [2.3e-9], 2.4e-9)  # settles at 2.31 ns, cleared from 4.71 ns
    return time, data, tf


def races(time, data, tf, saturated=False, done=4.5e-9):
    entries = tdc_bench.conversion_races(time, data, 1.2, 1e-9, done, saturated, 8e-9, 240 * PS, tf, "x")
    return {entry["race"]: entry for entry in entries}


def test_conversion_races_known_answer():
    time, data, tf = conversion_waves(close=2.15e-9)
    table = races(time, data, tf)
    assert table["start_armed"]["win"] == pytest.approx(105 * PS, abs=2 * PS)
    assert table["start_armed"]["against"] == pytest.approx(180 * PS)
    # catch on the third ring edge (1.765 ns at half supply), last counted pulse at the gate over
    # at 2.115 ns, gate closed at 2.155 ns, next gate edge at 2.305 ns
    assert table["catch_to_gate"]["win"] == pytest.approx(390 * PS, abs=2 * PS)
    assert table["catch_to_gate"]["margin"] == pytest.approx(40 / 230, abs=0.01)
    assert "cap_to_gate" not in table
    assert table["counts_settled"]["win"] < table["counts_settled"]["against"]
    # rst_hold below a tenth of the supply at 5.709 ns, the next Start at 8 ns
    assert table["clear"]["against"] == pytest.approx(3.5e-9)
    assert table["clear"]["win"] == pytest.approx(1.209e-9, abs=2 * PS)
    assert 0 < table["clear_width"]["margin"] < 1


def test_conversion_races_gate_closed_after_the_next_edge():
    # the gate edge at 2.305 ns made no fine clock pulse, but the gate closed after it came
    time, data, tf = conversion_waves(close=2.35e-9)
    assert races(time, data, tf)["catch_to_gate"]["margin"] == pytest.approx(-50 / 230, abs=0.01)
    # with that edge counted, its pulse ends at 2.345 ns, 10 ps before the close
    time, data, tf = conversion_waves(close=2.35e-9, counted=5)
    assert races(time, data, tf)["catch_to_gate"]["margin"] == pytest.approx(10 / 230, abs=0.01)
    # a close inside the counted pulse cuts it short
    time, data, tf = conversion_waves(close=2.33e-9, counted=5)
    assert races(time, data, tf)["catch_to_gate"]["margin"] < 0


def test_conversion_races_cap_against_the_thirteenth_edge():
    # twelve pulses, the twelfth gate edge at 3.915 ns and its pulse over at 3.955 ns, the gate
    # closed at 4.02 ns and the thirteenth edge at 4.145 ns
    time, data, tf = conversion_waves(close=4.015e-9, counted=12)
    table = races(time, data, tf, saturated=True)
    assert table["cap_to_gate"]["win"] == pytest.approx(105 * PS, abs=2 * PS)
    assert table["cap_to_gate"]["margin"] == pytest.approx(65 / 230, abs=0.01)
    # a thirteenth pulse passed the gate, so the race is lost
    time, data, tf = conversion_waves(close=4.015e-9, counted=13)
    assert races(time, data, tf, saturated=True)["cap_to_gate"]["margin"] < 0


def test_conversion_races_not_armed_and_not_released():
    time, data, tf = conversion_waves(close=2.15e-9)
    data[tdc_bench.RACES["start_armed"]["nodes"]["armed"]] = np.zeros_like(time)
    data[tdc_bench.RACES["clear"]["nodes"]["hold"]] = pulses(time, [4.6e-9], 5e-9)
    table = races(time, data, tf)
    assert table["start_armed"]["margin"] == -float("inf")
    assert table["clear"]["margin"] == -float("inf")


def test_conversion_races_lack_a_probe():
    time, data, tf = conversion_waves(close=2.15e-9)
    del data[tdc_bench.RACES["clear"]["nodes"]["hold"]]
    with pytest.raises(KeyError):
        races(time, data, tf)


def test_conversion_races_catch_edge_unresolved_keeps_the_margin():
    time, data, tf = conversion_waves(close=2.15e-9)
    data[tdc_bench.RACES["catch_to_gate"]["nodes"]["sample"]] = np.zeros_like(time)
    entry = races(time, data, tf)["catch_to_gate"]
    assert entry["margin"] == pytest.approx(40 / 230, abs=0.01)
    assert "first counted edge" in entry["where"]


def test_window_clear_entry():
    time = np.arange(0, 20e-9, 1 * PS)
    data = {tdc_bench.RACES["clear"]["nodes"]["clear"]: pulses(time, [3.0e-9], 2.0e-9)}
    # done at 2 ns, clr below a tenth of the supply at 5.009 ns, next window at 10 ns
    entry = tdc_bench.window_clear_entry(time, data, 1.2, 2e-9, 10e-9, "w")
    assert entry["win"] == pytest.approx(3.009e-9, abs=2 * PS)
    assert entry["margin"] == pytest.approx(1 - 3.009 / 8, abs=0.001)
    # a clear still high when the next window opens loses
    entry = tdc_bench.window_clear_entry(time, data, 1.2, 2e-9, 4e-9, "w")
    assert entry["margin"] < 0
    data = {tdc_bench.RACES["clear"]["nodes"]["clear"]: np.zeros_like(time)}
    assert tdc_bench.window_clear_entry(time, data, 1.2, 2e-9, 10e-9, "w")["margin"] == -float("inf")


def test_gate_entry_needs_the_close_inside_the_low_phase():
    period = 200 * PS
    rises = [1e-9 + index * period for index in range(6)]
    falls = [rise + 100 * PS for rise in rises]
    counted = [rise + 80 * PS for rise in rises[:4]]
    # last counted edge at 1.6 ns, its pulse ends at 1.7 ns, next edge at 1.8 ns
    entry = tdc_bench.gate_entry("window_gate", 1.74e-9, rises, falls, counted, period, "w")
    assert entry["margin"] == pytest.approx(0.2)
    assert entry["win"] == pytest.approx(140 * PS) and entry["against"] == pytest.approx(period)
    entry = tdc_bench.gate_entry("window_gate", 1.78e-9, rises, falls, counted, period, "w")
    assert entry["margin"] == pytest.approx(0.1)
    # a close inside the counted pulse cuts it short
    assert tdc_bench.gate_entry("window_gate", 1.65e-9, rises, falls, counted, period, "w")["margin"] < 0
    assert tdc_bench.gate_entry("window_gate", None, rises, falls, counted, period, "w")["margin"] == -float("inf")
    assert tdc_bench.gate_entry("window_gate", 1.74e-9, rises, falls, [], period, "w")["margin"] == -float("inf")


# a mismatch sample's shorter run

def sweep_readings(steps):
    """Readings of a TDC with no offset at the given Stop delays, in steps from the lock point."""
    found = []
    for step in steps:
        delay = LOCK + step * TRES
        if step < -6:
            item = dict(reading(0, 12, edge=0, level=0, sat=1))
        elif step > 6:
            item = dict(reading(1, 12, sat=1))
        else:
            item = dict(reading(1, int(np.floor((delay - TS) / TRES)) + 1))
        found.append(dict(item, delay=delay, conversion=4.5e-9 + step * 1e-12, split={}))
    return found


def test_a_sample_sweeps_the_same_conversions_up_to_the_high_point():
    lock, whole = tdc_bench.sweep_delays(TS, TRES)
    _, sample = tdc_bench.sweep_delays(TS, TRES, high_end=False)
    assert lock == pytest.approx(LOCK)
    assert len(whole) == 9 and sample == whole[:-1]
    assert whole == sorted(whole) and whole[0] < lock - 6 * TRES and whole[-1] > lock + 6 * TRES
    assert all(abs(delay - lock) < 6 * TRES for delay in sample[1:])


def test_fine_step_without_the_high_point():
    _, delays = tdc_bench.sweep_delays(TS, TRES, high_end=False)
    steps = [(delay - LOCK) / TRES for delay in delays]
    found, slowest = tdc_bench.figures(sweep_readings(steps), TS, TRES, LOCK, high_end=False)
    assert slowest is None and "conversion_ns" not in found
    assert 7 < found["fine_step_ps"] < 9
    with pytest.raises(tdc_bench.BenchError, match="no saturated conversion"):
        tdc_bench.figures(sweep_readings(steps), TS, TRES, LOCK)
    # the low end is still checked
    wrong = sweep_readings(steps)
    wrong[0] = dict(wrong[0], edge=1)
    with pytest.raises(tdc_bench.BenchError, match="expected a saturated count"):
        tdc_bench.figures(wrong, TS, TRES, LOCK, high_end=False)


def test_the_corner_sweep_times_its_saturated_high_point():
    _, delays = tdc_bench.sweep_delays(TS, TRES)
    steps = [(delay - LOCK) / TRES for delay in delays]
    found, slowest = tdc_bench.figures(sweep_readings(steps), TS, TRES, LOCK)
    assert slowest["delay"] == pytest.approx(LOCK + 7 * TRES)
    # read from the middle of each count's bin, a TDC with no skew has no offset
    assert found["raw_offset_ps"] == pytest.approx(0.0, abs=1e-6)
    assert found["conversion_ns"] == pytest.approx(4.507)
    sample, _ = tdc_bench.figures(sweep_readings(steps[:-1]), TS, TRES, LOCK, high_end=False)
    assert sample["fine_step_ps"] == pytest.approx(found["fine_step_ps"])


def test_a_sample_race_table_holds_its_own_races():
    entries = [tdc_bench.race_entry(name, 50 * PS, 100 * PS, name) for name in tdc_bench.SAMPLE_RACES]
    table = tdc_bench.race_table(entries, tdc_bench.SAMPLE_RACES)
    assert list(table) == [name for name in tdc_bench.RACES if name in tdc_bench.SAMPLE_RACES]
    assert tdc_bench.least_margin(table) == (pytest.approx(0.5), tdc_bench.SAMPLE_RACES[0])
    assert tdc_bench.least_margin(tdc_bench.race_table(entries))[0] == -float("inf")
