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


# phases of the TDC step and their mean

def test_trims_spread_over_one_step():
    assert loop_bench.phase_trims(0, 128, 4) == [-48, -16, 16, 48]
    trims = loop_bench.phase_trims(64, 122, 32)
    assert len(set(trims)) == 32
    assert trims[-1] - trims[0] == pytest.approx(122 * 31 / 32, abs=1)
    assert sum(trims) / 32 == pytest.approx(64, abs=0.5)


@pytest.mark.parametrize("count, step", [(1, 122), (32, 20)])
def test_trims_refuse_a_step_they_cannot_spread_over(count, step):
    with pytest.raises(loop_bench.BenchError, match="phases"):
        loop_bench.phase_trims(0, step, count)


def test_phase_mean_takes_each_run_from_its_own_held_mean():
    runs = [{"held": [-3.0] * 16, "after": [-23.0] * 23 + [-3.0]},
            {"held": [1.0, 3.0] * 8, "after": [-16.0] * 23 + [2.0]}]
    placed = loop_bench.phase_average(runs, -2.0)
    assert placed == pytest.approx([-21.0] * 23 + [-2.0])


@pytest.mark.parametrize("runs", [
    [],
    [{"held": [-3.0] * 16, "after": [-23.0] * 23}],
    [{"held": [], "after": [-23.0] * 24}],
    [{"held": [-3.0] * 15 + [math.nan], "after": [-23.0] * 24}],
    [{"held": [-3.0] * 16, "after": [-23.0] * 23 + ["x"]}],
])
def test_phase_mean_refuses_a_short_or_garbled_run(runs):
    with pytest.raises(loop_bench.BenchError):
        loop_bench.phase_average(runs, -2.0)


# the model's own fine gain

def test_fine_gain_known_answer(tmp_path):
    fit = tmp_path / "line.fit"
    # 4.000 GHz at fine 0 and 4.001 GHz at fine 1, so 1 MHz a code
    fit.write_text(f"dco_x0 {1 / 16:.15g}\ndco_fine_bit0 {1 / 16 - 1 / 4.001 ** 2:.15g}\n")
    assert loop_bench.model_fine_gain(fit, 0, (1, 0)) == pytest.approx(1e6, rel=1e-9)
    assert loop_bench.model_fine_gain(fit, 0, (0, 1)) == pytest.approx(1e6, rel=1e-9)


def test_fine_gain_refuses_one_code_or_a_missing_bit(tmp_path):
    fit = tmp_path / "short.fit"
    fit.write_text("dco_x0 0.0625\n")
    with pytest.raises(loop_bench.BenchError, match="two codes"):
        loop_bench.model_fine_gain(fit, 0, (3, 3))
    with pytest.raises(loop_bench.BenchError, match="dco_fine_bit0"):
        loop_bench.model_fine_gain(fit, 0, (1, 0))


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
            "band": 32, "fine_gain_mhz": 0.35, "errors_ps": errors, "step_index": 38, "step_edge_ns": 2.0,
            "preset_runs": [{"band": 32, "code_a": 130, "code_b": 98}]}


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
    saved = json.loads((folder / "again" / "compare.json").read_text())
    assert saved["trims"] == first["trims"]
    assert len(saved["phases"]) == loop_bench.PHASES


def test_model_logic_gets_the_model_dco_gain(model, monkeypatch):
    folder, fit, image = model
    monkeypatch.setattr(loop_bench, "transistor_state",
                        lambda signals, moment: {"fine": 66, "integrator": 66, "state": 6})
    monkeypatch.setattr(loop_bench, "PHASES", 2)
    found = {}
    for copied in (0.35, 0.55):
        log = saved_log([-20.0] * 24)
        log["fine_gain_mhz"] = copied
        found[copied] = loop_bench.compare_model((fit, image), folder / f"gain_{copied}", log, None)
    words = {copied: dict(result["registers"])[7] for copied, result in found.items()}
    # the nominal fit gives about 0.45 MHz a code, a word of about 230 (MHz times 512 at 4 GHz and 8 ns)
    assert words[0.35] == words[0.55]
    assert 0.44 <= words[0.35] / 512 <= 0.46
    assert found[0.35]["fine_gain_mhz"]["model"] == pytest.approx(words[0.35] / 512, abs=0.001)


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


def test_comparison_refuses_a_log_without_preset_codes(model, monkeypatch):
    folder, fit, image = model
    monkeypatch.setattr(loop_bench, "transistor_state",
                        lambda signals, moment: {"fine": 66, "integrator": 66, "state": 6})
    log = saved_log([-20.0] * 24)
    log["preset_runs"] = [{"band": 32}]
    with pytest.raises(loop_bench.BenchError, match="preset codes"):
        loop_bench.compare_model((fit, image), folder / "no_codes", log, None)


def test_saved_run_without_its_fit_cannot_reuse_it(tmp_path):
    (tmp_path / "closed_loop").mkdir()
    shutil.copyfile(CASES / "loop_state.vcd", tmp_path / "closed_loop" / "logic.vcd")
    (tmp_path / "loop_log.json").write_text(json.dumps(saved_log([-20.0] * 24)))
    with pytest.raises(loop_bench.BenchError, match="no fit file"):
        loop_bench.compare_saved(spice.Corner("tt", workdir=tmp_path), 1, reuse_fit=True)


def test_reuse_fit_needs_compare_only(tmp_path):
    with pytest.raises(SystemExit):
        loop_bench.main(["--corner", "tt", "--workdir", str(tmp_path), "--reuse-fit"])


def test_failed_comparison_prints_the_transistor_figures_and_fails(monkeypatch, capsys, tmp_path):
    def failing(corner, behavioural_tdc=False, jobs=2):
        raise loop_bench.ModelMatchError("model comparison: no fit", {"lock_error_ps": 12.5, "cpu_s": 3.0})
    monkeypatch.setattr(loop_bench, "run", failing)
    assert loop_bench.main(["--corner", "tt", "--workdir", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert "lock_error_ps = 12.5" in printed.out
    assert "model_error_pct" not in printed.out
    assert "model comparison: no fit" in printed.err
