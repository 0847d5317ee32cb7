"""Known-answer tests of the loop bench's model comparison."""

import json
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop_bench  # noqa: E402
import model_bench  # noqa: E402
from nvpll import spice, vcd  # noqa: E402

CASES = ROOT / "tests" / "cases"
NS = 1e-9


# share of the summed error

def test_share_known_answer():
    share, transistors, model = loop_bench.step_match_pct([-10.0] * 24, [-9.0] * 24)
    assert transistors == pytest.approx(-240.0)
    assert model == pytest.approx(-216.0)
    assert share == pytest.approx(10.0)


def test_share_is_taken_of_the_transistor_sum():
    forward, _, _ = loop_bench.step_match_pct([-10.0] * 24, [-9.0] * 24)
    backward, _, _ = loop_bench.step_match_pct([-9.0] * 24, [-10.0] * 24)
    assert forward == pytest.approx(10.0)
    assert backward == pytest.approx(100 * 24 / 216)


def test_share_counts_errors_of_both_signs():
    transistors = [-20.0, -10.0, 5.0, 5.0] + [0.0] * 20
    share, total, _ = loop_bench.step_match_pct(transistors, [-20.0] + [0.0] * 23)
    assert total == pytest.approx(-20.0)
    assert share == pytest.approx(0.0)


@pytest.mark.parametrize("transistors, model", [
    ([-10.0] * 23, [-9.0] * 24),
    ([-10.0] * 24, [-9.0] * 25),
    (None, [-9.0] * 24),
    ([-10.0] * 23 + [math.nan], [-9.0] * 24),
    ([-10.0] * 24, [-9.0] * 23 + ["x"]),
])
def test_share_refuses_a_short_or_garbled_series(transistors, model):
    with pytest.raises(loop_bench.BenchError):
        loop_bench.step_match_pct(transistors, model)


def test_share_refuses_a_zero_transistor_sum():
    with pytest.raises(loop_bench.BenchError, match="sum to zero"):
        loop_bench.step_match_pct([5.0, -5.0] * 12, [1.0] * 24)


# transistor state before the step

def test_state_known_answer():
    signals = vcd.read(CASES / "loop_state.vcd")
    assert loop_bench.transistor_state(signals, 2 * NS) == {"fine": 66, "integrator": 65, "state": 6}
    assert loop_bench.transistor_state(signals, 4 * NS)["fine"] == 67


def test_state_refuses_an_unknown_integrator():
    signals = vcd.read(CASES / "loop_state.vcd")
    with pytest.raises(loop_bench.BenchError, match="integrator"):
        loop_bench.transistor_state(signals, 0.5 * NS)


def test_state_refuses_a_missing_node():
    with pytest.raises(vcd.VcdError):
        loop_bench.transistor_state(vcd.read(CASES / "logic_debug.vcd"), 2 * NS)


# model runs

def test_plan_sets_the_integrator_before_the_step():
    lines = loop_bench.model_plan([(1, 32)], 65).splitlines()
    assert lines[:3] == ["spi 0 1", "spi 1 32", "spi 0 2"]
    assert lines.index("integrator 65") < lines.index("mark step") < lines.index("step 20")
    assert "integrator" not in loop_bench.model_plan([(1, 32)])


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.skip("iverilog is not installed")
    folder = tmp_path_factory.mktemp("model")
    fit = folder / "nominal.fit"
    fit.write_text("".join(line for line in (CASES / "logic_model.fit").read_text().splitlines(True)
                           if not line.startswith("#")))
    return folder, fit, model_bench.compile_model(folder)


def saved_log(after_ps):
    errors = [(index, -3.0) for index in range(38)] + [(38 + index, error) for index, error in enumerate(after_ps)]
    return {"rings": {"en_slow_word": 0x1CE7, "en_fast_word": 0x1CEF, "ts_ps": 240.0, "tres_ps": 7.5},
            "band": 32, "fine_gain_mhz": 0.35, "errors_ps": errors, "step_index": 38, "step_edge_ns": 2.0}


def test_model_against_its_own_response_agrees(model, monkeypatch):
    folder, fit, image = model
    monkeypatch.setattr(loop_bench, "transistor_state",
                        lambda signals, moment: {"fine": 66, "integrator": 66, "state": 6})
    guess = [-3.0 - 20 * math.exp(-index / 6) for index in range(24)]
    first = loop_bench.compare_model((fit, image), folder / "first", saved_log(guess), None)
    assert first["transistor_sum_ps"] == pytest.approx(math.fsum(guess))
    again = loop_bench.compare_model((fit, image), folder / "again",
                                     saved_log(first["after_step_ps"]["model"]), None)
    assert again["model_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert json.loads((folder / "again" / "compare.json").read_text())["trim"] == first["trim"]


def test_model_run_with_a_bad_fit_fails(model, monkeypatch):
    folder, fit, image = model
    monkeypatch.setattr(loop_bench, "transistor_state",
                        lambda signals, moment: {"fine": 66, "integrator": 66, "state": 6})
    broken = folder / "broken.fit"
    broken.write_text("".join(line for line in fit.read_text().splitlines(True) if not line.startswith("dco_x0")))
    with pytest.raises(loop_bench.BenchError, match="dco_x0"):
        loop_bench.compare_model((broken, image), folder / "broken", saved_log([-20.0] * 24), None)


def test_saved_run_must_be_there(tmp_path):
    corner = spice.Corner("tt", workdir=tmp_path)
    with pytest.raises(loop_bench.BenchError, match="no loop log"):
        loop_bench.compare_saved(corner, 1)
    (tmp_path / "loop_log.json").write_text("{ not json")
    with pytest.raises(loop_bench.BenchError, match="not JSON"):
        loop_bench.compare_saved(corner, 1)
    (tmp_path / "loop_log.json").write_text(json.dumps({"band": 32}))
    with pytest.raises(loop_bench.BenchError, match="lacks"):
        loop_bench.compare_saved(corner, 1)


def test_failed_comparison_prints_the_transistor_figures_and_fails(monkeypatch, capsys, tmp_path):
    def failing(corner, behavioural_tdc=False, jobs=2):
        raise loop_bench.ModelMatchError("model comparison: no fit", {"lock_error_ps": 12.5, "cpu_s": 3.0})
    monkeypatch.setattr(loop_bench, "run", failing)
    assert loop_bench.main(["--corner", "tt", "--workdir", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert "lock_error_ps = 12.5" in printed.out
    assert "model_error_pct" not in printed.out
    assert "model comparison: no fit" in printed.err
