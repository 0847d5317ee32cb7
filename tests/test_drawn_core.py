"""The drawn TDC core in the benches: cells under signoff, probes into the core, ring decks."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402
import loop_bench  # noqa: E402
import model_bench  # noqa: E402
import tdc_bench  # noqa: E402
import tdc_rings  # noqa: E402
from nvpll import spice  # noqa: E402

CIRCUITS = ROOT / "circuits"
CORE_PORTS = ("start_slow start_fast " + " ".join(f"es{bit}" for bit in range(14, -1, -1)) + " "
              + " ".join(f"ef{bit}" for bit in range(14, -1, -1)) + " arm slow fast detect edge vdd vss")

# signoff's extraction of the core, cut down: flat, with the inner nets joined by underscores
FLAT_CORE = f"""* tdc_core
.subckt tdc_core {CORE_PORTS}
XM1 xdet_mb xdet_sb xdet_s7n vss sg13_lv_nmos w=0.4u l=0.13u
XM2 xslow_n1 start_slow vdd vdd sg13_lv_pmos w=3.1u l=0.13u
C1 slow vss 1.9f
.ends tdc_core
"""


def schematic(*cells):
    return "\n".join((CIRCUITS / f"{cell}.spice").read_text() for cell in cells)


SCHEMATIC_NETLIST = schematic("tdc_core", "tdc_ring", "tdc_edge_det", "tdc_counter", "tdc_ctrl")
EXTRACTED_NETLIST = FLAT_CORE + schematic("tdc_counter", "tdc_ctrl")


def subcircuits(text):
    return re.findall(r"^\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    """A corner as signoff hands it to a bench, with the netlist given."""
    def corner(netlist):
        (tmp_path / "header.spice").write_text("* tt\n.param vdd=1.2\n")
        (tmp_path / "netlist.spice").write_text(netlist)
        for key, value in (("CORNER", "tt"), ("HEADER", tmp_path / "header.spice"),
                           ("NETLIST", tmp_path / "netlist.spice"), ("DIR", tmp_path / "run"),
                           ("VDD", "1.2"), ("TEMP", "27")):
            monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
        return spice.Corner()
    return corner


@pytest.fixture
def by_hand(tmp_path, monkeypatch):
    (tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    return spice.Corner("tt", workdir=tmp_path / "run")


# probes into the core
def test_core_nets_keep_their_path_in_the_schematic_core():
    for netlist in ("", SCHEMATIC_NETLIST, schematic("tdc_core", "tdc_ring", "tdc_edge_det")):
        assert spice.core_net("xtdc.xcore.xdet.mb", netlist) == "xtdc.xcore.xdet.mb"


def test_core_nets_are_flat_in_the_extracted_core():
    assert spice.core_net("xtdc.xcore.xdet.mb", EXTRACTED_NETLIST) == "xtdc.xcore.xdet_mb"
    assert spice.core_net("xcore.xslow.n1", EXTRACTED_NETLIST) == "xcore.xslow_n1"
    assert spice.core_net("XTDC.XCORE.XDET.MB", EXTRACTED_NETLIST) == "xtdc.xcore.xdet_mb"


def test_nets_outside_the_core_never_change():
    for path in ("xtdc.xctrl.fast_r", "xtdc.clr", "xtdc.xcore", "xtdc.slow"):
        assert spice.core_net(path, EXTRACTED_NETLIST) == path


def test_tdc_bench_probes_follow_the_netlist():
    assert tdc_bench.probes("catch_to_gate")["xtdc.xcore.xdet.mb"] == "v(xtdc.xcore.xdet.mb)"
    flat = tdc_bench.probes("catch_to_gate", netlist=EXTRACTED_NETLIST)
    assert flat["xtdc.xcore.xdet.mb"] == "v(xtdc.xcore.xdet_mb)"
    assert flat["xtdc.xctrl.fast_r"] == "v(xtdc.xctrl.fast_r)"


def test_a_missing_flat_probe_is_named_with_its_race(monkeypatch, tmp_path):
    def fail(text, folder, name, share=False):
        raise spice.SpiceError(f"{name}: Error: no such vector xtdc.xcore.xdet_mb; see log")
    monkeypatch.setattr(tdc_bench.spice, "run", fail)
    with pytest.raises(tdc_bench.BenchError, match="xdet_mb of race catch_to_gate"):
        tdc_bench.run_deck(EXTRACTED_NETLIST, tmp_path, "sweep")


# cells
def test_the_core_brings_its_leaves_by_hand(by_hand):
    text = by_hand.cells("tdc_core", "tdc_counter")
    assert sorted(subcircuits(text)) == ["tdc_core", "tdc_counter", "tdc_edge_det", "tdc_ring"]
    assert spice.inner_cells("tdc_core") == ["tdc_ring", "tdc_edge_det"]


@pytest.mark.parametrize("netlist", [EXTRACTED_NETLIST, SCHEMATIC_NETLIST], ids=["extracted", "schematic"])
def test_a_leaf_of_the_drawn_core_is_refused_under_signoff(signoff, netlist):
    corner = signoff(netlist)
    for leaf in ("tdc_ring", "tdc_edge_det"):
        with pytest.raises(spice.SpiceError, match=f"{leaf} is drawn inside tdc_core"):
            corner.cells("tdc_core", leaf, "tdc_ctrl")


def test_the_extracted_core_comes_from_signoff_alone(signoff):
    text = signoff(EXTRACTED_NETLIST).cells("tdc", "tdc_core", "tdc_counter", "tdc_ctrl")
    assert subcircuits(text).count("tdc_core") == 1
    assert "tdc_ring" not in subcircuits(text) and "tdc" in subcircuits(text)


def test_leaves_listed_apart_still_serve_the_schematic_core(signoff):
    text = signoff(schematic("tdc_ring", "tdc_edge_det", "tdc_counter")).cells("tdc_core", "tdc_ring")
    assert sorted(subcircuits(text)) == ["tdc_core", "tdc_counter", "tdc_edge_det", "tdc_ring"]


# single-ring decks
@pytest.mark.parametrize("ring", tdc_rings.RINGS)
def test_a_ring_runs_inside_the_core_with_the_other_at_rest(signoff, ring):
    text = tdc_rings.ring_deck(signoff(EXTRACTED_NETLIST), 0x5CE7, ring)
    instance = [line.split() for line in text.splitlines() if line.startswith("XCORE")]
    assert len(instance) == 1
    fields = instance[0]
    assert fields[-1] == "tdc_core" and len(fields) == len(CORE_PORTS.split()) + 2
    assert fields[1:3] == (["start", "0"] if ring == "slow" else ["0", "start"])
    assert fields[33] == "0"
    assert f"when v({ring})=" in text and "tdc_ring" not in subcircuits(text)


def test_an_unknown_ring_is_refused(by_hand):
    with pytest.raises(tdc_rings.BenchError, match="no middle ring"):
        tdc_rings.ring_deck(by_hand, 0x5CE7, "middle")


def test_the_model_bench_times_the_slow_ring_of_the_core(signoff):
    text = model_bench.ring_deck(signoff(EXTRACTED_NETLIST), 0x1CE7)
    assert "XCORE start 0 " in text and "when v(slow)=" in text and ".tran 2p 7n" in text


def test_detector_deck_uses_the_core_alone(signoff):
    text = tdc_rings.detector_deck(signoff(EXTRACTED_NETLIST), 0x5CE7, 0x5CFF, 300e-12, 5e-9)
    assert subcircuits(text).count("tdc_core") == 1 and "tdc_ring" not in subcircuits(text)


# loop decks, assembled without a run
def test_loop_deck_holds_one_core(signoff):
    corner = signoff(EXTRACTED_NETLIST + schematic("coil", "dco_core", "dco_band_bank", "dco_fine_bank",
                                                   "div2_cml", "cml2cmos", "div16_tspc", "bias"))
    text = loop_bench.deck(corner, "loop", "* codes", [8e-9, 16e-9], 20e-9, ["v(ref)"])
    assert subcircuits(text).count("tdc_core") == 1 and "tdc_ring" not in subcircuits(text)
    included = re.findall(r"^\.include\s+\S+/(\w+)\.spice$", text, re.MULTILINE)
    assert included == ["tdc", "dco", "pll_analog"]

    settle = loop_bench.settle_deck(corner, "* codes", [8e-9], 20e-9, ["v(ref)"], "* blocks", "", True)
    assert subcircuits(settle).count("tdc_core") == 1 and "tdc_ring" not in subcircuits(settle)
    assert re.findall(r"^\.include\s+\S+/(\w+)\.spice$", settle, re.MULTILINE) == ["tdc"]


def test_loop_deck_by_hand_takes_the_core_from_circuits(by_hand):
    text = loop_bench.deck(by_hand, "loop", "* codes", [8e-9], 20e-9, ["v(ref)"])
    assert sorted(name for name in subcircuits(text) if name.startswith("tdc")) == [
        "tdc_core", "tdc_counter", "tdc_ctrl", "tdc_edge_det", "tdc_ring"]


# crossings hand the benches the schematic netlist signoff would
def test_crossings_take_each_cells_own_schematic_files():
    files = crossings.cell_schematics()
    assert files["tdc_core"] == [CIRCUITS / name for name in ("tdc_core.spice", "tdc_ring.spice", "tdc_edge_det.spice")]
    assert files["tdc_ctrl"] == [CIRCUITS / "tdc_ctrl.spice"]
    assert "tdc_ring" not in files
