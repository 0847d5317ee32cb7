"""Known-answer tests of the model bench's measurements."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_bench as bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
CYCLE_MHZ = 1e3 / bench.REF_PERIOD_NS


# lock and relock time

def error_record(settle_at, count=80, start=0.0, late_blip=None):
    time = start + bench.REF_PERIOD_NS * (np.arange(count) + 1)
    error = np.where(np.arange(count) < settle_at, 60.0, 5.0)
    if late_blip is not None:
        error[late_blip] = -25.0
    return time, error


def test_settle_time_known_answer():
    time, error = error_record(settle_at=30)
    # 16 held cycles are rows 30 to 45, and row 45 closes at 46 cycles
    assert bench.settle_time_ns(time, error, 0.0) == pytest.approx(46 * bench.REF_PERIOD_NS)


def test_settle_time_counts_from_the_start_given():
    time, error = error_record(settle_at=30, start=100.0)
    assert bench.settle_time_ns(time, error, 100.0) == pytest.approx(46 * bench.REF_PERIOD_NS)


def test_settle_time_starts_over_after_a_late_excursion():
    time, error = error_record(settle_at=30, late_blip=50)
    assert bench.settle_time_ns(time, error, 0.0) == pytest.approx(67 * bench.REF_PERIOD_NS)


def test_settle_time_sees_a_negative_error_outside():
    time = bench.REF_PERIOD_NS * (np.arange(40) + 1)
    error = np.full(40, -19.0)
    error[10] = -20.0
    assert bench.settle_time_ns(time, error, 0.0) == pytest.approx(27 * bench.REF_PERIOD_NS)


def test_settle_time_needs_sixteen_held_cycles():
    time, error = error_record(settle_at=70)
    assert bench.settle_time_ns(time, error, 0.0) is None


def test_settle_time_rejects_a_garbled_record():
    time, error = error_record(settle_at=10)
    error[5] = float("nan")
    with pytest.raises(bench.ModelError):
        bench.settle_time_ns(time, error, 0.0)
    with pytest.raises(bench.ModelError):
        bench.settle_time_ns(time[:-1], error, 0.0)


def test_worst_in_both_orders():
    assert bench.worst([2.1, 2.9]) == 2.9
    assert bench.worst([2.9, 2.1]) == 2.9


def test_worst_refuses_a_missing_case():
    with pytest.raises(bench.ModelError):
        bench.worst([2.1, None])
    with pytest.raises(bench.ModelError):
        bench.worst([])


def test_farthest_from_the_centre_in_both_orders():
    assert bench.farthest_from([2.4, 3.5], 3.0) == 2.4
    assert bench.farthest_from([3.5, 2.4], 3.0) == 2.4
    assert bench.farthest_from([3.9, 2.9], 3.0) == 3.9


# model record

def test_record_reads_by_field():
    record = bench.read_record(CASES / "model_record_short.txt")
    assert list(record["band"]) == [32, 32, 32, 16]
    assert record["error_ps"][3] == pytest.approx(5.0)
    rows = bench.reference_rows(record, 10.0, 40.0)
    assert list(rows) == [1, 3]


def test_band_search_start_is_the_edge_that_leaves_bias():
    record = bench.read_record(CASES / "model_record_short.txt")
    assert bench.band_search_start(record) == pytest.approx(8.0)


@pytest.mark.parametrize("name", ["model_record_garbled.txt", "model_record_short_row.txt", "no_such_record.txt"])
def test_record_refuses_bad_input(name):
    with pytest.raises(bench.ModelError):
        bench.read_record(CASES / name)


def test_fit_round_trip_and_garbled_fit(tmp_path):
    path = tmp_path / "fit.txt"
    bench.write_fit(path, {"dco_x0": 0.0625, "divider_delay_ps": 612.5})
    assert bench.read_fit(path) == {"dco_x0": 0.0625, "divider_delay_ps": 612.5}
    with pytest.raises(bench.ModelError):
        bench.read_fit(CASES / "model_fit_garbled.txt")
    with pytest.raises(bench.ModelError):
        bench.read_fit(tmp_path / "missing.txt")
    with pytest.raises(bench.ModelError):
        bench.write_fit(path, {"dco_x0": float("nan")})


# closed-loop response and bandwidth

def first_order(frequency_mhz, corner_mhz):
    return 1 / (1 + 1j * np.asarray(frequency_mhz) / corner_mhz)


def test_transfer_of_a_known_gain_and_delay():
    period = 40
    k = np.arange(6 * period)
    reference = 20 * np.sin(2 * math.pi * k / period)
    output = 0.5 * 20 * np.sin(2 * math.pi * (k - 5) / period) + 3.0
    gain = bench.transfer(reference, output, period)
    assert abs(gain) == pytest.approx(0.5, rel=1e-9)
    assert math.degrees(np.angle(gain)) == pytest.approx(-45.0, abs=1e-6)


def test_transfer_refuses_unequal_or_short_records():
    with pytest.raises(bench.ModelError):
        bench.transfer(np.ones(80), np.ones(79), 40)
    with pytest.raises(bench.ModelError):
        bench.transfer(np.ones(30), np.ones(30), 40)


def test_bandwidth_of_a_first_order_response():
    frequency = [CYCLE_MHZ / period for period in bench.MOD_PERIODS]
    found = bench.bandwidth_mhz(frequency, first_order(frequency, 3.0))
    assert found == pytest.approx(3.0, rel=0.02)
    found = bench.bandwidth_mhz(frequency, first_order(frequency, 1.5))
    assert found == pytest.approx(1.5, rel=0.03)


def test_bandwidth_in_either_order_of_points():
    frequency = [CYCLE_MHZ / period for period in bench.MOD_PERIODS]
    gains = first_order(frequency, 3.0)
    assert bench.bandwidth_mhz(frequency[::-1], gains[::-1]) == pytest.approx(bench.bandwidth_mhz(frequency, gains))


def test_bandwidth_past_the_peak():
    frequency = np.linspace(0.5, 8.0, 16)
    peaked = np.where(frequency < 2.0, 1.0, 1.4 * (4.0 / frequency) ** 2)
    level = 20 * np.log10(peaked)
    assert level.max() > 0
    found = bench.bandwidth_mhz(frequency, peaked)
    assert 4.0 < found < 8.0
    assert 20 * math.log10(1.4 * (4.0 / found) ** 2) == pytest.approx(-3.0, abs=0.3)


def test_bandwidth_refuses_what_it_cannot_measure():
    frequency = [1.0, 2.0, 3.0]
    with pytest.raises(bench.ModelError):
        bench.bandwidth_mhz(frequency, [1.0, 0.95, 0.9])
    with pytest.raises(bench.ModelError):
        bench.bandwidth_mhz(frequency, [0.5, 0.4, 0.3])
    with pytest.raises(bench.ModelError):
        bench.bandwidth_mhz(frequency, [1.0, float("nan"), 0.3])


# discrete loop

def test_phase_margin_of_a_known_loop():
    # kd kp / (z - 1) with kd kp = 0.5 crosses where 2 sin(w/2) = 0.5, margin 90 - w/2
    margin, crossover = bench.phase_margin_deg(0.5, 0.0, 1.0, latency=0)
    omega = 2 * math.asin(0.25)
    assert margin == pytest.approx(90 - math.degrees(omega) / 2, abs=0.01)
    assert crossover == pytest.approx(omega / (2 * math.pi) * CYCLE_MHZ, rel=1e-4)


def test_phase_margin_falls_with_latency_and_gain():
    base, _ = bench.phase_margin_deg(0.13, 0.0033, 0.7, integral_delay=0)
    assert base == pytest.approx(61.6, abs=0.3)
    slower, _ = bench.phase_margin_deg(0.13, 0.0033, 0.7, latency=3, integral_delay=0)
    assert slower < base - 4
    doubled, _ = bench.phase_margin_deg(0.26, 0.0066, 0.7, integral_delay=0)
    assert doubled < base


def test_integral_one_cycle_late_costs_under_half_a_degree():
    # the plan's figures: 61.3 to 60.9 degrees and 2.96 MHz at Kp 0.10, Ki 0.0026, 0.9 ps a code
    before, _ = bench.phase_margin_deg(0.10, 0.0026, 0.9, integral_delay=0)
    after, _ = bench.phase_margin_deg(0.10, 0.0026, 0.9, integral_delay=1)
    assert before == pytest.approx(61.3, abs=0.1)
    assert after == pytest.approx(60.9, abs=0.1)
    assert bench.loop_bandwidth_mhz(0.10, 0.0026, 0.9, integral_delay=1) == pytest.approx(2.96, abs=0.02)


def test_three_cycle_fallback_of_the_review():
    # three cycles, gains 0.85: 2.14 to 3.47 MHz over the fine gain 20 % either side
    low = bench.loop_bandwidth_mhz(0.085, 0.0022, 0.72, latency=3, integral_delay=1)
    high = bench.loop_bandwidth_mhz(0.085, 0.0022, 1.08, latency=3, integral_delay=1)
    assert (low, high) == (pytest.approx(2.14, abs=0.02), pytest.approx(3.47, abs=0.02))


def test_loop_bandwidth_of_the_planned_gains():
    assert bench.loop_bandwidth_mhz(0.13, 0.0033, 0.7, integral_delay=0) == pytest.approx(3.06, abs=0.03)


def test_poles_of_a_stable_and_an_unstable_loop():
    assert bench.loop_poles(0.13, 0.0033, 0.7) < 1
    # with no latency the poles are the roots of z^2 - (2 - kp - ki) z + 1 - kp, for kd = 1
    assert bench.loop_poles(0.5, 0.25, 1.0, latency=0, integral_delay=0) == pytest.approx(math.sqrt(0.5))
    assert bench.loop_poles(2.5, 0.25, 1.0, latency=0, integral_delay=0) > 1
    # and with the integral a cycle late, of z^2 - (2 - kp) z + 1 - kp + ki
    assert bench.loop_poles(0.5, 0.25, 1.0, latency=0, integral_delay=1) == pytest.approx(math.sqrt(0.75))


def test_poles_of_a_stable_and_an_unstable_logic_loop():
    # the planned gains are stable with the integral a cycle late, ten times Kp is not
    assert bench.loop_poles(0.10, 0.0026, 0.9) < 1
    assert bench.loop_poles(1.0, 0.026, 0.9) > 1


def _case(kp, ki, band=20):
    return {"kp": kp, "ki": ki, "ts_ps": 240.0, "tf_ps": 232.5, "step_logic_ps": 7.5, "band": band,
            "bandwidth_mhz": 3.0}


def test_gain_error_text_gives_margins_over_phases(monkeypatch):
    monkeypatch.setattr(bench, "fine_gain_ps", lambda fit, band: 0.9)
    cases = [_case(0.10, 0.0026), _case(0.08, 0.0020)]
    text = bench.gain_error_text(cases, {}, 1.2, (0.10, 0.0026, 0.9))
    low, _ = bench.phase_margin_deg(0.08, 0.0020, 1.08)
    high, _ = bench.phase_margin_deg(0.10, 0.0026, 1.08)
    first, second = sorted((low, high))
    assert "tracking discrete loop" in text
    assert f"margin {first:.1f} to {second:.1f} deg over 2 phases" in text
    swapped = bench.gain_error_text(cases[::-1], {}, 1.2, (0.10, 0.0026, 0.9))
    assert f"margin {first:.1f} to {second:.1f} deg over 2 phases" in swapped


def test_gain_error_text_names_a_loop_it_cannot_compute(monkeypatch):
    monkeypatch.setattr(bench, "fine_gain_ps", lambda fit, band: -0.9)
    text = bench.gain_error_text([_case(0.10, 0.0026)], {}, 0.8, (0.10, 0.0026, -0.9))
    assert "tracking discrete loop not computed" in text
    assert "loop gains must be positive" in text


def test_phase_margin_refuses_a_wrong_sign():
    with pytest.raises(bench.ModelError):
        bench.phase_margin_deg(0.13, 0.0033, -0.7)


# spur

def test_spur_of_a_known_modulation():
    cycles = 512
    period = 7.3
    amplitude_ps = 0.5
    output = amplitude_ps * np.sin(2 * math.pi * np.arange(cycles) / period) + 0.01 * np.arange(cycles)
    level, offset = bench.spur_dbc(output, 4.0)
    expected = 20 * math.log10(2 * math.pi * 4.0 * amplitude_ps * 1e-3 / 2)
    assert level == pytest.approx(expected, abs=0.1)
    assert offset == pytest.approx(CYCLE_MHZ / period, rel=0.01)
    doubled, _ = bench.spur_dbc(2 * output, 4.0)
    assert doubled - level == pytest.approx(6.02, abs=0.05)


def test_spur_picks_the_larger_of_two_lines():
    k = np.arange(512)
    low = 0.2 * np.sin(2 * math.pi * k / 5.0) + 0.6 * np.sin(2 * math.pi * k / 23.0)
    high = 0.6 * np.sin(2 * math.pi * k / 5.0) + 0.2 * np.sin(2 * math.pi * k / 23.0)
    assert bench.spur_dbc(low, 4.0)[1] == pytest.approx(CYCLE_MHZ / 23.0, rel=0.02)
    assert bench.spur_dbc(high, 4.0)[1] == pytest.approx(CYCLE_MHZ / 5.0, rel=0.02)
    assert bench.spur_dbc(low, 4.0)[0] == pytest.approx(bench.spur_dbc(high, 4.0)[0], abs=0.1)


def test_spur_refuses_short_or_garbled_records():
    with pytest.raises(bench.ModelError):
        bench.spur_dbc(np.zeros(32), 4.0)
    record = np.sin(np.arange(128))
    record[3] = float("inf")
    with pytest.raises(bench.ModelError):
        bench.spur_dbc(record, 4.0)


# locked wander

def test_wander_of_a_known_displacement():
    k = np.arange(512)
    output = 350.0 + 0.8 * np.sin(2 * math.pi * k / 9.0)
    fine = 136 + (k % 3)
    rms, low, high = bench.wander(output, fine)
    assert rms == pytest.approx(0.8 / math.sqrt(2), rel=0.01)
    assert (low, high) == (136, 138)


def test_wander_keeps_a_slow_drift():
    k = np.arange(512)
    rms, _, _ = bench.wander(0.01 * k, np.full(512, 120))
    assert rms == pytest.approx(0.01 * 512 / math.sqrt(12), rel=0.01)


def test_wander_refuses_short_unequal_or_garbled_records():
    with pytest.raises(bench.ModelError):
        bench.wander(np.zeros(32), np.zeros(32))
    with pytest.raises(bench.ModelError):
        bench.wander(np.zeros(128), np.zeros(127))
    record = np.zeros(128)
    record[5] = float("nan")
    with pytest.raises(bench.ModelError):
        bench.wander(record, np.zeros(128))


def test_wander_report_names_a_phase_without_a_figure():
    lines = []
    cases = {1.0: [{"wander": (0.5, 136, 138)}, {}], 0.8: [{"wander": (0.7, 128, 130)}, {"wander": (0.6, 128, 129)}]}
    value, failed = bench.report_wander(cases, lines.append)
    assert value is None
    assert failed == ["wander_ps: phase 1 at fine gain x1 gave no wander"]
    del cases[1.0][1]
    value, failed = bench.report_wander(cases, lines.append)
    assert value == pytest.approx(0.7) and not failed


# block fits

def test_dco_fit_reproduces_its_points():
    weights_band = [4.7e-4 * 2 ** bit for bit in range(6)]
    weights_fine = [1.1e-5 * 2 ** bit * (1.02 if bit == 7 else 1.0) for bit in range(8)]
    x0 = 0.0815

    def frequency(band, fine):
        x = x0 - sum(w for bit, w in enumerate(weights_band) if band >> bit & 1)
        x -= sum(w for bit, w in enumerate(weights_fine) if fine >> bit & 1)
        return x ** -0.5

    base = 38
    points = [(base, 0)] + [(base ^ (1 << bit), 0) for bit in range(6)] + [(base, 1 << bit) for bit in range(8)]
    fit = bench.fit_dco({point: frequency(*point) for point in points}, base)
    for band, fine in [(0, 0), (63, 255), (37, 128), (38, 127), (39, 5)]:
        assert bench.dco_model_ghz(fit, band, fine) == pytest.approx(frequency(band, fine), rel=1e-12)


def test_dco_fit_refuses_a_bit_that_lowers_the_frequency():
    measured = {(38, 0): 4.0}
    measured.update({(38 ^ (1 << bit), 0): 4.0 + (0.015 if not 38 >> bit & 1 else -0.015) * 2 ** bit
                     for bit in range(6)})
    measured.update({(38, 1 << bit): 4.0 + 0.00045 * 2 ** bit for bit in range(8)})
    measured[(38, 4)] = 3.999
    with pytest.raises(bench.ModelError):
        bench.fit_dco(measured, 38)


def test_band_estimate_and_its_range():
    assert bench.band_estimate(3.5, 4.5, target=4.0) in range(30, 40)
    with pytest.raises(bench.ModelError):
        bench.band_estimate(3.5, 3.9, target=4.0)


def ring_table(coupling):
    def delay(count):
        return 30.0 + 60.0 / count

    def period(counts):
        shift = [delay(count) - delay(3) for count in counts]
        pairs = shift[0] * shift[1] + shift[1] * shift[2] + shift[2] * shift[0]
        return sum(delay(count) for count in counts) + coupling * pairs

    table = {(3, 3, 3): period((3, 3, 3))}
    for stage in range(3):
        for count in (1, 2, 4, 5):
            counts = [3, 3, 3]
            counts[stage] = count
            table[tuple(counts)] = period(counts)
    for counts in [(2, 2, 2), (5, 5, 5)]:
        table[counts] = period(counts)
    return table, period


def test_ring_fit_adds_stage_delays():
    table, period = ring_table(0.0)
    fit = bench.fit_rings(table)
    for counts in [(1, 5, 2), (4, 4, 4), (5, 5, 5)]:
        assert bench.ring_model_ps(fit, counts, "slow") == pytest.approx(period(counts))
        assert bench.ring_model_ps(fit, counts, "fast") == pytest.approx(period(counts))


def test_ring_fit_finds_the_stage_coupling():
    table, period = ring_table(2e-3)
    fit = bench.fit_rings(table, [(2, 2, 2), (5, 5, 5)])
    assert fit["slow_stage_coupling"] == pytest.approx(2e-3)
    assert bench.ring_model_ps(fit, (1, 5, 2)) == pytest.approx(period((1, 5, 2)))
    plain = bench.fit_rings(table)
    assert abs(bench.ring_model_ps(plain, (1, 5, 5)) - period((1, 5, 5))) > 1.0


def test_ring_word_and_its_limits():
    assert bench.ring_word((3, 3, 3)) == 0x1CE7
    assert bench.ring_word((4, 3, 3)) == 0x1CEF
    with pytest.raises(bench.ModelError):
        bench.ring_word((0, 3, 3))


def test_divider_delay_and_structure():
    delay = bench.divider_figures(8.0, 8.5, 339.0, 21.1, 4.0)
    assert delay == pytest.approx(339.0 + 100.0)
    with pytest.raises(bench.ModelError):
        bench.divider_figures(4.0, 4.5, 339.0, 21.1, 4.0)
    with pytest.raises(bench.ModelError):
        bench.divider_figures(8.0, 8.25, 339.0, 21.1, 4.0)


# TDC timing

def tdc_waves(done_at=5.0e-9, fine=14, sat=1.0, clear_at=6.5e-9):
    time = np.arange(0, 12e-9, 5e-12)

    def step(at, level=1.2):
        return np.where(time >= at, level, 0.0)

    return {
        "time": time,
        "start": step(1.0e-9),
        "stop": step(1.3e-9),
        "done": step(done_at) if done_at else np.zeros_like(time),
        "clr": step(done_at + 0.3e-9) - step(clear_at) if done_at else np.zeros_like(time),
        "fine": np.where(time >= 2e-9, float(fine), 0.0),
        "sat": step(4e-9, sat),
    }


def test_tdc_timing_known_answer():
    found = bench.tdc_timing_figures(tdc_waves(), 1.2, 250.0)
    # done 3.7 ns after Stop, the model counts 12 fast periods of 250 ps
    assert found["tdc_done_delay_ps"] == pytest.approx(3700 - 12 * 250, abs=6)
    assert found["tdc_clear_delay_ps"] == pytest.approx(1500, abs=6)
    assert found["conversion_ns"] == pytest.approx(4.0, abs=0.006)
    assert found["saturated"]


def test_tdc_timing_after_a_catch():
    found = bench.tdc_timing_figures(tdc_waves(fine=6, sat=0.0), 1.2, 250.0)
    assert found["tdc_done_delay_ps"] == pytest.approx(3700 - 6 * 250, abs=6)
    assert not found["saturated"]


def test_tdc_timing_refuses_a_missing_done_or_clear():
    with pytest.raises(bench.ModelError):
        bench.tdc_timing_figures(tdc_waves(done_at=None), 1.2, 250.0)
    with pytest.raises(bench.ModelError):
        bench.tdc_timing_figures(tdc_waves(clear_at=20e-9), 1.2, 250.0)
    with pytest.raises(bench.ModelError):
        bench.tdc_timing_figures(tdc_waves(done_at=2.5e-9), 1.2, 250.0)


def timeout_waves(sat_at=6.0e-9, coarse=21, fine=0, stop_at=None):
    """No Stop; sat rises at the time-out, done toggles 1.4 ns later, the clear 0.9 ns after that."""
    time = np.arange(0, 13e-9, 5e-12)

    def step(at, level=1.2):
        return np.where(time >= at, level, 0.0)

    done_at = sat_at + 1.4e-9 if sat_at else None
    return {
        "time": time,
        "start": step(1.0e-9),
        "stop": step(stop_at) if stop_at else np.zeros_like(time),
        "done": step(done_at) if done_at else np.zeros_like(time),
        "clr": step(done_at + 0.3e-9) - step(done_at + 0.9e-9) if done_at else np.zeros_like(time),
        "fine": np.where(time >= 2e-9, float(fine), 0.0),
        "sat": step(sat_at) if sat_at else np.zeros_like(time),
        "coarse": np.where(time >= 2e-9, float(coarse), 0.0),
        "edge": np.zeros_like(time),
        "slow_level": step(3e-9),
    }


def test_tdc_timeout_known_answer():
    found = bench.tdc_timeout_figures(timeout_waves(), 1.2, 240.0)
    # sat 5 ns after Start: 16.5 slow periods of 240 ps are 3.96 ns
    assert found["tdc_timeout_delay_ps"] == pytest.approx(5000 - 16.5 * 240, abs=6)
    # 21 counts put the coarse close at 21.5 periods, 160 ps after the time-out
    assert found["tdc_timeout_close_ps"] == pytest.approx(21.5 * 240 - 5000, abs=6)
    assert found["tdc_timeout_done_ps"] == pytest.approx(1400, abs=6)
    assert found["tdc_timeout_clear_ps"] == pytest.approx(900, abs=6)
    assert (found["tdc_timeout_edge"], found["tdc_timeout_level"]) == (0.0, 1.0)
    assert found["timeout_coarse"] == 21


def test_tdc_timeout_refuses_a_missing_time_out_a_stop_or_a_fine_count():
    with pytest.raises(bench.ModelError, match="no time-out"):
        bench.tdc_timeout_figures(timeout_waves(sat_at=None), 1.2, 240.0)
    with pytest.raises(bench.ModelError, match="Stop edge"):
        bench.tdc_timeout_figures(timeout_waves(stop_at=4e-9), 1.2, 240.0)
    with pytest.raises(bench.ModelError, match="not fine 0"):
        bench.tdc_timeout_figures(timeout_waves(fine=5), 1.2, 240.0)


# the model itself

def flat_fit(frequency_ghz=4.0):
    """Every code at one frequency; every stage 100 - 5 n ps, so Ts 255 ps and Tf 250 ps at the
    logic's reset sets (three buffers a stage, one more in stage 1 of the fast ring)."""
    fit = {"dco_x0": frequency_ghz ** -2}
    fit.update({f"dco_band_bit{bit}": 0.0 for bit in range(6)})
    fit.update({f"dco_fine_bit{bit}": 0.0 for bit in range(8)})
    for ring in ("slow", "fast"):
        for stage in range(1, 4):
            for count in range(1, 6):
                fit[f"{ring}_stage{stage}_on{count}"] = 100.0 - 5.0 * count
        fit.update({f"{ring}_buffer{position}_ps": 0.0 for position in range(15)})
        fit[f"{ring}_stage_coupling"] = 0.0
    fit.update({"divider_delay_ps": 400.0, "tdc_done_delay_ps": 1500.0, "tdc_clear_delay_ps": 1000.0})
    fit.update({"tdc_timeout_delay_ps": 1000.0, "tdc_timeout_close_ps": 0.0, "tdc_timeout_done_ps": 1000.0,
                "tdc_timeout_clear_ps": 900.0, "tdc_timeout_edge": 0.0, "tdc_timeout_level": 1.0})
    return fit


@pytest.fixture(scope="module")
def model_image(tmp_path_factory):
    return bench.compile_model(tmp_path_factory.mktemp("model"))


def test_model_known_periods_and_error(model_image, tmp_path):
    bench.write_fit(tmp_path / "fit.txt", flat_fit(4.0))
    record, marks, logic, messages = bench.run_model(model_image, tmp_path, tmp_path / "fit.txt",
                                                    "idle 1.7\nrun 40\nmark finish\nend\n")
    assert messages == []
    rows = bench.reference_rows(record, 0.0, 300.0)
    periods = np.diff(record["time_ns"][rows])
    assert periods == pytest.approx(8.0, abs=1e-6)
    # error = Stop minus Start less Ts + 6 tres = 255 + 30 ps
    assert record["error_ps"][rows] == pytest.approx(record["dt_ps"][rows] - 285.0, abs=1e-3)
    assert record["dco_ghz"][rows] == pytest.approx(4.0)


def test_model_refuses_a_missing_or_garbled_fit(model_image, tmp_path):
    fit = flat_fit()
    del fit["divider_delay_ps"]
    bench.write_fit(tmp_path / "fit.txt", fit)
    with pytest.raises(bench.ModelError):
        bench.run_model(model_image, tmp_path, tmp_path / "fit.txt", "idle 1.7\nrun 4\nmark finish\nend\n")
    (tmp_path / "garbled.txt").write_text((tmp_path / "fit.txt").read_text() + "divider_delay_ps 4O0\n")
    with pytest.raises(bench.ModelError):
        bench.run_model(model_image, tmp_path, tmp_path / "garbled.txt", "idle 1.7\nrun 4\nmark finish\nend\n")


# set choice and warm-start registers

def test_choose_sets_nearest_step_then_nearest_centre():
    fit = flat_fit()
    # stage 1 loses 7.6 ps a buffer, stage 2 20 ps and stage 3 12 ps
    for ring in ("slow", "fast"):
        for count in range(1, 6):
            fit[f"{ring}_stage1_on{count}"] = 100.0 - 7.6 * count
            fit[f"{ring}_stage2_on{count}"] = 120.0 - 20.0 * count
            fit[f"{ring}_stage3_on{count}"] = 110.0 - 12.0 * count
    slow, fast = bench.choose_sets(fit)
    assert fast == (slow[0] + 1, slow[1], slow[2])
    assert bench.ring_model_ps(fit, slow) == pytest.approx(240.0, abs=10.0)
    with pytest.raises(bench.ModelError):
        bench.choose_sets({**fit, **{key: 500.0 for key in fit if "_stage" in key and "_on" in key}})


def test_warm_registers_pick_the_code_nearest_the_target():
    fit = flat_fit()
    fit["dco_x0"] = 3.9 ** -2
    fit.update({f"dco_fine_bit{bit}": 2 ** bit * 4e-5 for bit in range(8)})
    registers = dict(bench.warm_registers(fit))
    found = bench.dco_model_ghz(fit, registers[1], registers[2])
    assert found == pytest.approx(bench.TARGET_GHZ, abs=0.002)
    assert registers[5] == round(16 * bench.ring_model_ps(fit, bench.choose_sets(fit)[0]))


# presets off the lock code

def banded_fit(weight=4e-6):
    """Fine codes linear in 1/f^2 and a band worth exactly 86 codes, so the target lies at band
    10 code 48, band 9 code 134 and band 8 code 220."""
    fit = flat_fit()
    fit["dco_x0"] = bench.TARGET_GHZ ** -2 + weight * (86 * 10 + 48)
    fit.update({f"dco_band_bit{bit}": 86 * weight * 2 ** bit for bit in range(6)})
    fit.update({f"dco_fine_bit{bit}": weight * 2 ** bit for bit in range(8)})
    return fit


def test_lock_codes_of_the_bands_that_span_the_target():
    assert bench.lock_codes(banded_fit()) == {8: 220, 9: 134, 10: 48}


def test_preset_band_leaves_room_for_either_sign():
    fit = banded_fit()
    assert bench.preset_band(fit, 15) == (9, 134)
    assert bench.preset_band(fit, -15) == (9, 134)
    assert bench.preset_band(fit, 60) == (9, 134)
    assert bench.preset_band(fit, -60) == (9, 134)
    assert bench.preset_band(fit, 130) == (10, 48)
    assert bench.preset_band(fit, -140) == (8, 220)
    with pytest.raises(bench.ModelError):
        bench.preset_band(fit, -230)


def test_preset_registers_and_plan():
    fit = banded_fit()
    registers, band, code = bench.preset_registers(fit, -140)
    written = dict(registers)
    assert (band, code) == (8, 220)
    assert written[1] == 8 and written[2] == 80
    assert written[7] == round(256 * bench.fine_gain_ps(fit, 8))
    plan = bench.preset_plan_text(1.5, registers, 40).splitlines()
    assert plan[0] == "spi 0 1" and "spi 2 80" in plan and plan[len(registers) + 1] == "spi 0 2"
    assert plan[-4:] == ["mark start", "run 40", "mark finish", "end"]


def preset_record(count=60, start=100.0):
    """ALIGN for 10 cycles, ACQ for 20 with its first 10 outside the fine window, then TRACK."""
    index = np.arange(count)
    return {
        "time_ns": start + bench.REF_PERIOD_NS * (index + 1),
        "ref": np.ones(count),
        "error_ps": np.where(index < 10, 300.0, np.where(index < 20, -60.0, 5.0)),
        "state": np.where(index < 10, 4.0, np.where(index < 30, 5.0, 6.0)),
        "fine": np.where(index < 10, 108.0, np.maximum(48.0, 108.0 - 6.0 * (index - 9))),
    }


def test_state_times_known_answer():
    record = preset_record()
    # rows at 108, 116, ... ns open 10 periods of ALIGN, 20 of ACQ and TRACK up to 400 ns
    spent = bench.state_times_ns(record, 100.0, 400.0)
    assert spent["ALIGN"] == pytest.approx(10 * bench.REF_PERIOD_NS)
    assert spent["ACQ"] == pytest.approx(20 * bench.REF_PERIOD_NS)
    assert spent["TRACK"] == pytest.approx(400.0 - record["time_ns"][30])
    assert sum(spent.values()) == pytest.approx(400.0 - record["time_ns"][0])


def test_state_times_refuse_an_empty_span_or_an_unknown_state():
    record = preset_record()
    with pytest.raises(bench.ModelError):
        bench.state_times_ns(record, 2000.0, 3000.0)
    record["state"][5] = 9.0
    with pytest.raises(bench.ModelError):
        bench.state_times_ns(record, 100.0, 400.0)


def test_preset_figures_known_answer():
    found = bench.preset_figures(preset_record(), 100.0, 1000.0)
    # held cycles are rows 20 to 35, and row 35 closes 36 cycles after the start
    assert found["lock_ns"] == pytest.approx(36 * bench.REF_PERIOD_NS)
    assert found["acq_ns"] == pytest.approx(11 * bench.REF_PERIOD_NS)
    assert found["track_ns"] == pytest.approx(31 * bench.REF_PERIOD_NS)
    assert (found["fine_acq"], found["fine_end"]) == (102, 48)
    assert found["outside_cycles"] == 10
    assert found["largest_ps"] == pytest.approx(300.0)
    assert found["state_end"] == bench.STATE_TRACK


def test_preset_figures_of_a_case_stuck_in_alignment():
    record = preset_record()
    record["state"][:] = 4.0
    record["error_ps"][:] = 300.0
    found = bench.preset_figures(record, 100.0, 1000.0)
    assert found["lock_ns"] is None and found["acq_ns"] is None and found["track_ns"] is None
    assert found["fine_acq"] is None and found["outside_cycles"] == 0


def test_preset_figures_refuse_a_short_or_garbled_record():
    with pytest.raises(bench.ModelError):
        bench.preset_figures(preset_record(count=12), 100.0, 1000.0)
    record = preset_record()
    record["error_ps"][40] = float("nan")
    with pytest.raises(bench.ModelError):
        bench.preset_figures(record, 100.0, 1000.0)


def preset_run(lock_ns, state=bench.STATE_TRACK):
    return {"lock_ns": lock_ns, "acq_ns": 100.0, "track_ns": 500.0, "outside_cycles": 20, "fine_end": 48,
            "band": 38, "code": 48, "preset": 63, "messages": [], "state_end": state}


def test_report_presets_takes_the_worst_in_both_orders():
    one = {15: [preset_run(1100.0)], -15: [preset_run(2400.0)]}
    other = {15: [preset_run(2400.0)], -15: [preset_run(1100.0)]}
    for cases in (one, other):
        worst, unlocked, failed = bench.report_presets(cases, lambda text: None)
        assert worst == pytest.approx(2.4) and unlocked == 0 and failed == []


def test_report_presets_counts_a_case_that_never_locks():
    lines = []
    cases = {15: [preset_run(1100.0)], -60: [preset_run(None, state=4), preset_run(900.0)]}
    worst, unlocked, failed = bench.report_presets(cases, lines.append)
    assert worst is None and unlocked == 1 and failed == []
    assert any("-60" in line and "never held lock" in line and "ALIGN" in line for line in lines)


def test_report_presets_fails_on_assertion_messages():
    run = preset_run(900.0)
    run["messages"] = ["fine code out of range"]
    worst, unlocked, failed = bench.report_presets({15: [run]}, lambda text: None)
    assert worst is None and len(failed) == 1 and "assertion" in failed[0]


def test_position_terms_are_zero_mean_in_each_stage_and_keep_the_measured_tables():
    without = {position: 250.0 + 0.1 * position + (0.3 if position % 5 == 4 else 0.0) for position in range(15)}
    terms = bench.position_terms(without)
    for stage in range(3):
        assert abs(sum(terms[5 * stage + position] for position in range(5))) < 1e-9
    assert terms[4] < terms[0]
    periods = {}
    for stage in range(3):
        for count in range(1, 6):
            counts = [3, 3, 3]
            counts[stage] = count
            periods[tuple(counts)] = 240.0 + 10.0 * (3 - count) * (stage + 1)
    for counts in [(2, 2, 2), (4, 4, 4), (5, 5, 5)]:
        periods[counts] = 240.0
    fit = bench.fit_rings(periods, [], terms)
    for counts, period in periods.items():
        if sorted(set(counts)) != [3] and list(counts).count(3) < 2:
            continue
        assert abs(bench.ring_model_ps(fit, counts) - period) < 1e-9


def test_word_counts_refuses_an_empty_stage():
    assert bench.word_counts(bench.HIGH_POSITIONS) == (3, 3, 3)
    with pytest.raises(bench.ModelError):
        bench.word_counts(0b111110000011111)


# cold starts alone

def cold_record(count=60, lock_from=20, band=39):
    """BIAS for two edges, BAND from the third, the error inside 20 ps from row lock_from on."""
    index = np.arange(count)
    return {
        "time_ns": bench.REF_PERIOD_NS * (index + 1),
        "ref": np.ones(count),
        "error_ps": np.where(index < lock_from, 400.0, 5.0),
        "state": np.where(index < 2, 0.0, np.where(index < lock_from, 1.0, 6.0)),
        "band": np.full(count, float(band)),
        "fine": np.full(count, 117.0),
    }


def test_dense_plan_is_a_cold_start_alone():
    plan = bench.dense_plan_text(2.459).splitlines()
    assert plan == ["idle 2.459000", "mark start", f"run {bench.DENSE_CYCLES}", "mark finish", "end"]


def test_dense_figures_count_from_the_edge_before_band():
    found = bench.dense_figures(cold_record(), {"finish": 1000.0})
    # BAND starts at row 2, so the count starts at row 1 (16 ns); held rows 20 to 35 end at 288 ns
    assert found["lock_ns"] == pytest.approx(36 * bench.REF_PERIOD_NS - 2 * bench.REF_PERIOD_NS)
    assert (found["band"], found["fine_end"], found["state_end"]) == (39, 117, bench.STATE_TRACK)


def test_dense_figures_of_a_start_that_never_locks():
    found = bench.dense_figures(cold_record(lock_from=55), {"finish": 1000.0})
    assert found["lock_ns"] is None


def dense_case(start, lock, band=39, state=bench.STATE_TRACK):
    return {"start_ns": start, "lock_ns": lock, "band": band, "fine_end": 117, "state_end": state,
            "cal_fail": 0, "messages": []}


def test_report_dense_names_the_worst_and_the_starts_that_never_lock():
    lines = []
    cases = [dense_case(0.1, 2500.0), dense_case(2.459, None, band=32, state=bench.STATE_ACQ),
             dense_case(3.1, 3085.0)]
    locks = bench.report_dense(cases, lines.append)
    assert locks == [2500.0, None, 3085.0]
    assert any("worst lock 3.085 us" in line and "2 of 3 lock, 1 of them after 3 us" in line for line in lines)
    assert any("2.459 ns: never locked; ends in ACQ on band 32" in line for line in lines)


def test_row_figures_take_the_worst_over_both_sets_and_count_the_unlocked():
    found = {"locks": [2800.0, 2900.0], "relocks": [400.0, 420.0], "widths": [3.1, 3.2], "margins": [61.0, 61.2],
             "spurs": [-42.0, -43.0]}
    figures, failed = bench.row_figures(found, 2, [2700.0, 2950.0])
    assert figures["lock_us"] == pytest.approx(2.95) and figures["cold_unlocked"] == 0 and failed == []
    figures, failed = bench.row_figures(found, 2, [2700.0, None])
    assert "lock_us" not in figures and figures["cold_unlocked"] == 1 and failed == []
    found["locks"] = [2800.0, None]
    figures, failed = bench.row_figures(found, 2, [2700.0, 2950.0])
    assert "lock_us" not in figures and figures["cold_unlocked"] == 1 and len(failed) == 1
