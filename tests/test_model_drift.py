"""Temperature ramp cases of the model bench: the DCO's ends, the cases and their figures."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_bench as bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
BAND = 38
MIDDLE = (bench.FINE_TOP + 1) // 2

# Cold end slower with a narrower fine range, hot end faster with a wider one
COLD = (7.4e-4, 0.94)
HOT = (-4.0e-4, 1.08)


def base_fit():
    fit = {"dco_x0": 0.0815}
    for bit in range(bench.BAND_BITS):
        fit[f"dco_band_bit{bit}"] = 4.7e-4 * 2 ** bit
    # The whole fine bank moves 1/f^2 by the same amount whatever its width.
    unit = 1.4e-3 / bench.FINE_TOP
    for bit in range(bench.FINE_BITS):
        fit[f"dco_fine_bit{bit}"] = unit * 2 ** bit
    return fit


def drift_fit(cold=COLD, hot=HOT):
    """A fit with the drift keys that a DCO moved by `cold` and `hot` gives."""
    fit = base_fit()
    fit.update({"drift_band": BAND, "drift_fit_temp_c": 27.0})
    for end, temp, (shift, factor) in (("cold", -40.0, cold), ("hot", 125.0, hot)):
        moved = bench.drift_fit(fit, shift, factor)
        fit[f"drift_{end}_temp_c"] = temp
        for key, band, fine in bench.drift_points(BAND):
            fit[f"drift_{end}_{key}_ghz"] = bench.dco_model_ghz(moved, band, fine)
    return fit


# the DCO's ends

def test_drift_ends_known_answer():
    band, ends = bench.drift_ends(drift_fit())
    assert band == BAND
    for end, (shift, factor) in (("cold", COLD), ("hot", HOT)):
        assert ends[end]["shift"] == pytest.approx(shift, rel=1e-9)
        assert ends[end]["factor"] == pytest.approx(factor, rel=1e-9)
        assert max(abs(miss) for miss in ends[end]["checks"].values()) < 1e-6
    assert ends["fit"] == {"temp": 27.0, "shift": 0.0, "factor": 1.0, "measured": {}, "checks": {}}


@pytest.mark.parametrize("key", ["drift_band", "drift_fit_temp_c", "drift_cold_temp_c", "drift_hot_finetop_ghz",
                                 "drift_cold_above_ghz", "dco_x0", f"dco_fine_bit{bench.FINE_BITS - 1}"])
def test_drift_ends_refuse_a_missing_figure(key):
    fit = drift_fit()
    del fit[key]
    with pytest.raises(bench.ModelError, match=key):
        bench.drift_ends(fit)


@pytest.mark.parametrize("key, value", [
    ("drift_hot_fine0_ghz", float("nan")),
    ("drift_cold_finemid_ghz", float("inf")),
    ("drift_cold_fine0_ghz", 3960.16),
    ("drift_band", 38.5),
    ("drift_band", 63),
    ("drift_hot_temp_c", 398.15),
])
def test_drift_ends_refuse_a_garbled_figure(key, value):
    fit = drift_fit()
    fit[key] = value
    with pytest.raises(bench.ModelError, match=key):
        bench.drift_ends(fit)


def test_drift_ends_refuse_swapped_fine_ends():
    fit = drift_fit()
    fit["drift_hot_fine0_ghz"], fit["drift_hot_finetop_ghz"] = fit["drift_hot_finetop_ghz"], fit["drift_hot_fine0_ghz"]
    with pytest.raises(bench.ModelError, match="no faster"):
        bench.drift_ends(fit)


def test_drift_ends_refuse_swapped_temperatures():
    fit = drift_fit()
    fit["drift_cold_temp_c"], fit["drift_hot_temp_c"] = 125.0, -40.0
    with pytest.raises(bench.ModelError, match="does not lie between"):
        bench.drift_ends(fit)


def test_drift_ends_refuse_a_fine_range_no_temperature_gives():
    with pytest.raises(bench.ModelError, match="fine range"):
        bench.drift_ends(drift_fit(hot=(-4.0e-4, 2.5)))


def test_garbled_drift_line_stops_the_fit_reader():
    with pytest.raises(bench.ModelError, match="not a number"):
        bench.read_fit(CASES / "model_fit_drift_garbled.txt")


def test_bench_exits_on_a_fit_without_temperature_figures(tmp_path, capsys):
    fit = drift_fit()
    del fit["drift_hot_fine0_ghz"]
    path = tmp_path / "fit.txt"
    bench.write_fit(path, fit)
    assert bench.main(["--corner", "tt", "--fit", str(path), "--workdir", str(tmp_path / "run")]) == 1
    output = capsys.readouterr()
    assert "drift_hot_fine0_ghz" in output.err
    assert "=" not in output.out


# cases

def test_cases_move_the_code_against_the_drift():
    fit = drift_fit()
    band, ends = bench.drift_ends(fit)
    cases = bench.drift_cases(fit, ends, band)
    assert len(cases) == 4 * len(bench.DRIFT_GAIN_SCALES)
    for case in cases:
        # the hot end runs faster here, so warming needs a falling code
        assert case["direction"] == (-1 if case["first"] == "cold" else 1)
        assert sum(cycles for _, _, cycles in case["legs"]) == bench.DRIFT_RAMP_CYCLES
        assert case["legs"][-1][:2] == pytest.approx((ends[case["last"]]["shift"] + case["start"][0]
                                                      - ends[case["first"]]["shift"], ends[case["last"]]["factor"]))


def test_forced_residue_lies_on_the_drift_side():
    fit = drift_fit()
    band, ends = bench.drift_ends(fit)
    for case in bench.drift_cases(fit, ends, band):
        if case["residue"] != "forced":
            continue
        moved = bench.drift_fit(fit, case["start"][0], case["start"][1], case["scale"])
        step = (bench.dco_model_ghz(moved, case["band"] + 1, MIDDLE)
                - bench.dco_model_ghz(moved, case["band"] - 1, MIDDLE)) / 2
        # a rising code needs the target above the band's mid-range code
        assert np.sign(case["residue_mhz"]) == case["direction"]
        assert abs(case["residue_mhz"]) == pytest.approx(1e3 * bench.DRIFT_RESIDUE_SHARE * step / 2, rel=0.02)


def test_first_leg_follows_the_temperature_span():
    fit = drift_fit()
    band, ends = bench.drift_ends(fit)
    case = bench.drift_cases(fit, ends, band)[0]
    assert case["first"] == "cold"
    assert case["legs"][0][2] == round(bench.DRIFT_RAMP_CYCLES * 67 / 165)
    plan = bench.drift_plan_text(0.37, case).splitlines()
    assert plan[0].startswith("drift ")
    assert [line.split()[0] for line in plan].count("ramp") == 2
    assert plan.index("mark ramp") < plan.index("mark hold") < plan.index("mark finish")


# figures of one case

def ramp_record(fine, lock):
    count = len(fine)
    time = bench.REF_PERIOD_NS * (np.arange(count) + 1.0)
    return {
        "time_ns": time, "ref": np.ones(count), "error_ps": np.zeros(count), "band": np.full(count, BAND),
        "fine": np.asarray(fine, dtype=float), "lock": np.asarray(lock, dtype=float),
    }


def ramp_marks(count, ramp_at, hold_at):
    return {"ramp": bench.REF_PERIOD_NS * (ramp_at + 0.5), "hold": bench.REF_PERIOD_NS * (hold_at + 0.5),
            "finish": bench.REF_PERIOD_NS * (count + 0.5)}


def test_figures_of_a_case_that_holds():
    fine = [MIDDLE] * 10 + list(range(MIDDLE, MIDDLE - 40, -1)) + [MIDDLE - 40] * 10
    record = ramp_record(fine, [1] * len(fine))
    found = bench.drift_figures(record, ramp_marks(len(fine), 9, 49), -1, (-40.0, 125.0))
    assert found["locked"] and not found["failed"]
    assert found["headroom"] == MIDDLE - 40
    assert found["lost_c"] is None and found["clamp_c"] is None
    assert found["fine_ramp"] == MIDDLE


def test_figures_of_a_case_that_clamps():
    fine = [20] * 10 + [20 - index for index in range(21)] + [0] * 29
    lock = [1] * 40 + [0] * 20
    record = ramp_record(fine, lock)
    found = bench.drift_figures(record, ramp_marks(len(fine), 9, 49), -1, (-40.0, 125.0))
    assert found["failed"] and found["headroom"] == 0
    # the ramp starts half a cycle before row 10, and the code reaches 0 at row 30
    assert found["clamp_c"] == pytest.approx(-40.0 + 165.0 * 21.5 / 40)
    assert found["lost_c"] == pytest.approx(-40.0 + 165.0 * 31.5 / 40)


def test_figures_count_a_case_that_never_locked():
    fine = [MIDDLE] * 60
    record = ramp_record(fine, [0] * 10 + [1] * 50)
    found = bench.drift_figures(record, ramp_marks(60, 9, 49), 1, (125.0, -40.0))
    assert not found["locked"] and found["failed"]
    assert found["headroom"] == bench.FINE_TOP - MIDDLE


# the model's plan words

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drift_model")
    fit = folder / "nominal.fit"
    fit.write_text("".join(line for line in (CASES / "logic_model.fit").read_text().splitlines(True)
                           if not line.startswith("#")))
    return bench.compile_model(folder), fit


def run_plan(model, folder, plan):
    image, fit = model
    folder.mkdir()
    (folder / "plan.txt").write_text(plan)
    return subprocess.run(["vvp", "-n", str(image), f"+model_fit={fit}", "+ref_plan=plan.txt",
                           "+model_record=record.txt"], cwd=folder, capture_output=True, text=True)


def test_drift_moves_the_model_dco(model, tmp_path):
    plain = run_plan(model, tmp_path / "plain", "idle 0.37\nrun 20\nend\n")
    moved = run_plan(model, tmp_path / "moved", "drift 1.0e-3 1.0\nidle 0.37\nrun 20\nend\n")
    assert plain.returncode == 0 and moved.returncode == 0
    first = [bench.read_record(tmp_path / name / "record.txt")["dco_ghz"][0] for name in ("plain", "moved")]
    # the codes at reset are the same in both runs, so only the shift of 1/f^2 differs
    assert first[1] == pytest.approx((first[0] ** -2 + 1.0e-3) ** -0.5, rel=1e-5)


@pytest.mark.parametrize("plan", ["drift 1.0e-3\n", "drift 1.0e-3 0\n", "ramp 1.0e-3 1.0 0\n", "ramp 1.0e-3 -1 5\n",
                                  "ramp 1.0e-3 1.O 5\n"])
def test_bad_drift_words_stop_the_model(model, tmp_path, plan):
    result = run_plan(model, tmp_path / "bad", plan + "run 5\nend\n")
    assert result.returncode != 0
    assert "tb_model: " in result.stdout + result.stderr
