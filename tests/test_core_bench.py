"""Core bench: netlist ports, window periods, increments, figures and exits, without ngspice."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import core_bench  # noqa: E402
from nvpll import spice  # noqa: E402

PORTS = (["start_slow", "start_fast"] + [f"es{bit}" for bit in range(14, -1, -1)]
         + [f"ef{bit}" for bit in range(14, -1, -1)] + ["arm", "slow", "fast", "detect", "edge", "vdd", "vss"])
SUBCKT = (f".subckt tdc_core {' '.join(PORTS[:20])}\n+ {' '.join(PORTS[20:])} m=1\n"
          "R1 vdd vss 1meg\n.ends tdc_core\n")


class FakeCorner:
    name = "tt"
    header = "* tt\n"
    vdd = 1.2
    by_signoff = True

    def cells(self, *names):
        assert names == ("tdc_core",)
        return SUBCKT


# netlist ports

def test_ports_follow_continuation_lines():
    assert core_bench.subckt_ports("* title\n" + SUBCKT.upper()) == PORTS


def test_missing_subcircuit_is_an_error():
    with pytest.raises(core_bench.BenchError, match="no subcircuit tdc_core"):
        core_bench.subckt_ports(".subckt tdc_ring a b\n.ends\n")


def test_instance_keeps_the_netlist_port_order():
    ports = PORTS[::-1]
    nets = core_bench.core_instance(ports).split()[1:-1]
    assert nets[0] == "0"
    assert nets[ports.index("es3")] == "en_slow3_pin"
    assert nets[ports.index("ef14")] == "en_fast14_pin"
    assert nets[ports.index("start_fast")] == "start_fast"


@pytest.mark.parametrize("ports", [PORTS[:-1], PORTS + ["extra"], PORTS + ["vdd"]])
def test_wrong_ports_are_an_error(ports):
    with pytest.raises(core_bench.BenchError, match="tdc_core has ports"):
        core_bench.core_instance(ports)


def test_deck_drives_both_starts_from_one_source():
    text = core_bench.deck(FakeCorner(), [(0x5ce7, 0x5cff), (0x1ce7, 0x1cef)], 3.4e-9, 2e-12, "title")
    assert text.startswith("title\n")
    assert text.count("\nVstart ") == 1
    assert "Rstart_slow start start_slow 1000" in text
    assert "Rstart_fast start start_fast 1000" in text
    assert "\nXCORE start_slow start_fast en_slow14_pin" in text
    assert "Ven_slow0 en_slow0 0 PWL(" in text and "Ren_fast9 en_fast9 en_fast9_pin 1000" in text
    assert "wrdata core.dat v(start_slow) v(start_fast) v(slow) v(fast)" in text


# window periods

def square(time, rises, high):
    wave = np.zeros_like(time)
    for rise in rises:
        wave[(time >= rise) & (time < rise + high)] = 1.2
    return wave


def waves(windows, slow=(240e-12, 270e-12), fast=(232e-12, 262e-12), step=1e-12):
    begins = core_bench.window_starts(windows)
    time = np.arange(0, begins[-1] + core_bench.WINDOW + core_bench.REST, step) + step / 3
    start = square(time, begins, core_bench.WINDOW)
    data = {"start_slow": start, "start_fast": start}
    for ring, (period, latency) in (("slow", slow), ("fast", fast)):
        rises = [begin + latency + period * count for begin in begins
                 for count in range(int((core_bench.WINDOW - latency) / period) + 1)]
        data[ring] = square(time, rises, period / 2)
    return time, data


def test_window_periods_and_first_edges():
    time, data = waves(2)
    found = core_bench.window_rings(list(time), {key: list(value) for key, value in data.items()}, 1.2, 2)
    for window in found:
        assert window["slow"]["period"] == pytest.approx(240e-12, abs=0.05e-12)
        assert window["fast"]["period"] == pytest.approx(232e-12, abs=0.05e-12)
        assert window["slow"]["latency"] == pytest.approx(270e-12, abs=1.5e-12)
        assert window["fast"]["latency"] == pytest.approx(262e-12, abs=1.5e-12)


def test_a_ring_that_stops_is_an_error():
    time, data = waves(1)
    data["fast"] = np.zeros_like(time)
    with pytest.raises(core_bench.BenchError, match="fast ring gave 0 rising edges"):
        core_bench.window_rings(list(time), {key: list(value) for key, value in data.items()}, 1.2, 1)


def test_a_missing_window_is_an_error():
    time, data = waves(1)
    with pytest.raises(core_bench.BenchError, match="for 2 windows"):
        core_bench.window_rings(list(time), {key: list(value) for key, value in data.items()}, 1.2, 2)


# increments and figures

def ring(period, latency=260e-12):
    return {"period": period, "latency": latency}


def toggle_runs(base):
    runs = {base: {"slow": ring(240e-12), "fast": ring(232e-12)}}
    for bit in range(15):
        pair = (base[0] ^ 1 << bit, base[1] ^ 1 << bit)
        runs[pair] = {"slow": ring(240e-12 + (1 + bit) * 1e-12), "fast": ring(232e-12 - (1 + bit) * 1e-12)}
    return runs


def test_increments_of_both_rings():
    base = (0x5ce7, 0x5cef)
    rows = core_bench.increments(base, toggle_runs(base))
    assert [row["bit"] for row in rows] == list(range(15))
    assert rows[3]["slow_base"] == "off" and rows[3]["fast_base"] == "on"
    assert rows[14]["stage"] == 3
    assert rows[4]["slow_increment"] == pytest.approx(5e-12)
    assert rows[4]["fast_increment"] == pytest.approx(-5e-12)


def test_a_toggle_never_run_is_an_error():
    base = (0x5ce7, 0x5cef)
    runs = toggle_runs(base)
    del runs[(base[0] ^ 1 << 7, base[1] ^ 1 << 7)]
    with pytest.raises(core_bench.BenchError, match="toggle of bit 7"):
        core_bench.increments(base, runs)


def test_increment_table_file(tmp_path, capsys):
    base = (0x5ce7, 0x5cef)
    core_bench.print_increments(base, core_bench.increments(base, toggle_runs(base)), tmp_path / "table.csv")
    lines = (tmp_path / "table.csv").read_text().splitlines()
    assert len(lines) == 16
    assert lines[1] == "0x5ce7,0x5cef,0,1,on,1.000,on,-1.000"
    assert " = " not in capsys.readouterr().out


def test_fine_figures():
    words = (0x5ce7, 0x5cff)
    final = {"slow": ring(234.5e-12, 266e-12), "fast": ring(226.7e-12, 258e-12)}
    calibration = {"runs": {words: {"slow": ring(234.6e-12), "fast": ring(226.8e-12)}}, "tres_stored": 7.9375e-12}
    found = core_bench.fine_figures(final, words, calibration)
    assert found["fine_step_ps"] == pytest.approx(7.8)
    assert found["window_step_ps"] == pytest.approx(7.8)
    assert found["stored_step_ps"] == pytest.approx(7.9375)
    assert found["latency_skew_ps"] == pytest.approx(8.0)
    assert (found["en_slow_word"], found["en_fast_word"]) == words


def test_a_period_out_of_range_is_an_error():
    words = (0x5ce7, 0x5cff)
    final = {"slow": ring(234.5e-12), "fast": ring(12e-9)}
    calibration = {"runs": {words: final}, "tres_stored": 7.9375e-12}
    with pytest.raises(core_bench.BenchError, match="fast ring's period"):
        core_bench.fine_figures(final, words, calibration)


# exits

@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    for name, text in (("header", "* tt\n"), ("netlist", SUBCKT)):
        (tmp_path / name).write_text(text)
    for key, value in (("HEADER", tmp_path / "header"), ("NETLIST", tmp_path / "netlist"), ("DIR", tmp_path / "run"),
                       ("CORNER", "tt"), ("VDD", "1.2"), ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(spice, "yield_to_tt_loop", lambda bench: None)
    core_bench.RUN_CPU.clear()


def test_jobs_out_of_range(signoff_env):
    with pytest.raises(SystemExit) as exited:
        core_bench.main(["--jobs", "4"])
    assert exited.value.code == 2


def test_no_corner_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit) as exited:
        core_bench.main([])
    assert exited.value.code == 2


def test_unknown_corner(capsys):
    assert core_bench.main(["--corner", "hot"]) == 2
    assert "unknown corner 'hot'" in capsys.readouterr().err


def test_failed_simulation_exits_non_zero(signoff_env, monkeypatch, capsys):
    def failing(corner, jobs):
        raise spice.SpiceError("core: ngspice exited 1")

    monkeypatch.setattr(core_bench, "bench", failing)
    assert core_bench.main([]) == 1
    captured = capsys.readouterr()
    assert "ngspice exited 1" in captured.err
    assert "fine_step_ps" not in captured.out


def test_figures_and_cal_fail(signoff_env, monkeypatch, capsys):
    answer = {"fail": False}
    monkeypatch.setattr(core_bench, "bench", lambda corner, jobs: ({"fine_step_ps": 7.8}, answer["fail"]))
    assert core_bench.main([]) == 0
    out = capsys.readouterr().out
    assert "fine_step_ps = 7.8" in out and "cpu_s = " in out
    answer["fail"] = True
    assert core_bench.main([]) == 1
    captured = capsys.readouterr()
    assert "fine_step_ps = 7.8" in captured.out and "cal_fail" in captured.err
