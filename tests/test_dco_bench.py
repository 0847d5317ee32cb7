"""Known-answer tests of the DCO bench's deck and the fine bank it drives."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dco_bench  # noqa: E402
from nvpll import spice  # noqa: E402

CIRCUITS = ROOT / "circuits"


class StubCorner:
    header = "* stub corner\n"
    vdd = 1.2

    def cells(self, *names):
        return ""


def parameters(words):
    return dict(word.lower().split("=", 1) for word in words if "=" in word)


def test_top_ports_match_the_dco_subcircuit():
    ports, _ = dco_bench.subcircuits((CIRCUITS / "dco.spice").read_text())["dco"]
    expected = [port.lower() for port in dco_bench.TOP_PORTS[:-1]] + ["vss"]
    assert ports == expected
    assert [port for port in ports if port.startswith("fine")] == [f"fine{k}" for k in range(7, -1, -1)]


def test_fine_bank_is_255_equal_units_a_side_in_binary_groups():
    ports, body = dco_bench.subcircuits((CIRCUITS / "dco_fine_bank.spice").read_text())["dco_fine_bank"]
    assert ports == ["tp", "tn"] + [f"fine{k}" for k in range(7, -1, -1)] + ["vdd", "vss"]
    units = {"tp": 0, "tn": 0}
    sizes = set()
    for words in body:
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        bit = int(re.fullmatch(r"fine(\d)", nodes[0]).group(1))
        assert nodes[2] == nodes[0] and nodes[4] == "sg13_lv_nmos"
        values = parameters(words)
        assert int(values.get("m", "1")) == 2 ** bit
        sizes.add((values["w"], values["l"]))
        units[nodes[1]] += 2 ** bit
    assert units == {"tp": 255, "tn": 255}
    assert len(sizes) == 1


def test_deck_sets_every_fine_bit():
    code = 0b10100101
    deck = dco_bench.deck_text(StubCorner(), [(37, code)])
    for k in range(8):
        assert f"alter vfine{k} dc={1.2 * ((code >> k) & 1):g}" in deck
        assert f"Vfine{k} fine{k}_drv 0 dc 0" in deck
    assert "vfine8" not in deck.lower()
    assert dco_bench.wave_name(37, code) in deck


@pytest.mark.parametrize("band, fine", [(0, 256), (0, -1), (64, 0)])
def test_measure_frequency_rejects_codes_out_of_range(tmp_path, band, fine):
    with pytest.raises(ValueError):
        dco_bench.measure_frequency(StubCorner(), band, fine, tmp_path)


def fine_step_case():
    data = spice.read_wrdata(ROOT / "tests" / "cases" / "fine_step.wrdata", ["held", "settles", "slow_tail"])
    return {name: (data["time"], data[name]) for name in ("held", "settles", "slow_tail")}


def test_fine_step_reads_the_step_and_its_settling_through_a_common_drift():
    waves = fine_step_case()
    step, settle, scatter = dco_bench.step_settling(waves["settles"], waves["held"], 127, 128, 450e3, at=1.5e-9)
    assert step == pytest.approx(450e3, abs=2e3)
    assert scatter < 2e3
    # 450 kHz decaying over 0.4 ns falls to 45 kHz 0.92 ns after the edge, and the last cycle
    # outside the band ends up to one period later
    assert 0.9e-9 < settle < 1.2e-9


def test_fine_step_that_does_not_settle_in_the_run_fails():
    waves = fine_step_case()
    with pytest.raises(spice.SpiceError, match="does not settle inside the run"):
        dco_bench.step_settling(waves["slow_tail"], waves["held"], 127, 128, 450e3, at=1.5e-9)


def test_fine_step_with_too_few_crossings_fails():
    time, wave = fine_step_case()["settles"]
    short = (time[:500], wave[:500])
    with pytest.raises(spice.SpiceError, match="too few crossings"):
        dco_bench.step_settling(short, fine_step_case()["held"], 127, 128, 450e3, at=1.5e-9)


def test_fine_step_with_the_runs_swapped_fails():
    waves = fine_step_case()
    with pytest.raises(spice.SpiceError, match="against the code's direction"):
        dco_bench.step_settling(waves["held"], waves["settles"], 127, 128, 450e3, at=1.5e-9)


def test_fine_step_that_does_not_move_fails():
    waves = fine_step_case()
    with pytest.raises(spice.SpiceError, match="not resolved"):
        dco_bench.step_settling(waves["held"], waves["held"], 127, 128, 450e3, at=1.5e-9)


def test_cubic_crossings_of_a_sampled_sine():
    time = np.arange(0, 2e-9, 5e-12)
    wave = np.sin(2 * np.pi * 4.1e9 * time + 0.3)
    expected = (np.arange(1, 9) - 0.3 / (2 * np.pi)) / 4.1e9
    assert dco_bench.rising_crossings(time, wave) == pytest.approx(expected, abs=1e-16)


def test_step_deck_moves_every_fine_bit_with_the_bridge_edge():
    deck = dco_bench.step_deck_text(StubCorner(), 43, 127, 128)
    for k in range(8):
        low, high = 1.2 * ((127 >> k) & 1), 1.2 * ((128 >> k) & 1)
        assert f"Vfine{k} fine{k}_drv 0 pwl(0 {low:g} 9.985e-09 {low:g} 1.0015e-08 {high:g})" in deck
        assert f"Rfine{k} fine{k}_drv fine{k} 1k" in deck
    assert "Vband0 band0_drv 0 dc 1.2" in deck and "Vband4 band4_drv 0 dc 0" in deck
    assert dco_bench.step_name(127, 128) in deck
