"""Known-answer tests of the logic bench's reader."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


def read(name):
    return (CASES / name).read_text()


def test_case_counts_checks_failures_and_assertions():
    assert logic_bench.parse_case(read("logic_case_mixed.log"), "loss_plus_2") == (3, 1, 2)


def test_case_without_its_summary_did_not_finish():
    with pytest.raises(logic_bench.BenchError, match="did not finish"):
        logic_bench.parse_case(read("logic_case_unfinished.log"), "cold_start")


def test_garbled_line_fails():
    with pytest.raises(logic_bench.BenchError, match="cannot be parsed"):
        logic_bench.parse_case(read("logic_case_garbled.log"), "loss_0")


def test_summary_of_another_case_fails():
    with pytest.raises(logic_bench.BenchError, match="reported itself"):
        logic_bench.parse_case(read("logic_case_mixed.log"), "loss_minus_2")


def test_summary_that_disagrees_with_the_lines_fails():
    text = read("logic_case_mixed.log").replace("checks 3 failures 1", "checks 3 failures 0")
    with pytest.raises(logic_bench.BenchError, match="summary says"):
        logic_bench.parse_case(text, "loss_plus_2")


def test_case_with_no_check_fails():
    with pytest.raises(logic_bench.BenchError, match="no check"):
        logic_bench.parse_case("case loss_0 checks 0 failures 0\n", "loss_0")


def test_reset_test_gives_its_unknowns():
    assert logic_bench.parse_reset(read("logic_reset.log")) == 2


def test_reset_test_without_its_figure_fails():
    text = "".join(line for line in read("logic_reset.log").splitlines(keepends=True)
                   if not line.startswith("reset_unknowns"))
    with pytest.raises(logic_bench.BenchError, match="no reset_unknowns"):
        logic_bench.parse_reset(text)


def test_empty_reset_output_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_reset("")


def test_fit_file_loses_its_comments(tmp_path):
    path = tmp_path / "model.fit"
    path.write_text("# nominal figures\ndco_x0 0.078\n\n# rings\nslow_stage1_on1 89.8\n")
    assert logic_bench.read_fit(path) == "dco_x0 0.078\nslow_stage1_on1 89.8\n"


def test_fit_line_without_a_number_fails(tmp_path):
    path = tmp_path / "model.fit"
    path.write_text("dco_x0 fast\n")
    with pytest.raises(logic_bench.BenchError, match="no number"):
        logic_bench.read_fit(path)


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="no fit file"):
        logic_bench.read_fit(tmp_path / "absent.fit")


def test_committed_fit_files_read():
    for name in ("logic_model.fit", "logic_model_cal_fail.fit", "logic_model_short_timeout.fit"):
        text = logic_bench.read_fit(CASES / name)
        assert "dco_x0" in text and "tdc_timeout_delay_ps" in text and "#" not in text
