"""Known-answer tests of the DCO bench's deck and the fine bank it drives."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dco_bench  # noqa: E402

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
