"""Known-answer tests of the crossings run's readers and judging."""

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402
import divider_check  # noqa: E402
import tdc_rings  # noqa: E402
from nvpll import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"


# bench output
def test_figures_of_a_dco_run():
    figures = crossings.parse_figures((CASES / "crossing_dco.out").read_text())
    assert figures["f_lowest_ghz"] == pytest.approx(3.55326)
    assert figures["device_v_max"] == pytest.approx(1.6365)
    assert len(figures) == 7


def test_a_letter_in_a_figure_fails():
    with pytest.raises(crossings.CrossingError, match="f_highest_ghz is not a number"):
        crossings.parse_figures((CASES / "crossing_garbled.out").read_text())


def test_a_message_among_the_figures_fails():
    with pytest.raises(crossings.CrossingError, match="not a figure"):
        crossings.parse_figures((CASES / "crossing_no_figure.out").read_text())


@pytest.mark.parametrize("text, message", [
    ("", "no figures"),
    ("a = 1\na = 2\n", "given twice"),
    ("a = nan\n", "not finite"),
    (" = 4\n", "not a figure"),
])
def test_other_bad_output_fails(text, message):
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.parse_figures(text)


# DCO swing
def test_weakest_swing_of_the_bands_in_the_window():
    swing, mode = crossings.dco_swing(CASES / "dco_bands_short.csv")
    assert swing == pytest.approx(0.7)
    assert mode == pytest.approx(0.78)


def band_table(tmp_path, rows):
    header = (CASES / "dco_bands_short.csv").read_text().splitlines()[0]
    path = tmp_path / "dco_bands.csv"
    path.write_text("\n".join([header] + rows) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_weakest_swing_in_either_order(tmp_path, order):
    rows = ["29,3.95,4.00,50,15,35,1,1.200,0.700,1.9,1.100,1.4,1.4",
            "30,4.00,4.05,50,15,35,1,0.900,0.800,1.9,1.300,1.4,1.4"][::order]
    swing, mode = crossings.dco_swing(band_table(tmp_path, rows))
    assert swing == pytest.approx(0.9)
    assert mode == pytest.approx(0.75)


def test_a_table_with_no_band_in_the_window_fails(tmp_path):
    path = band_table(tmp_path, ["28,3.80,3.84,40,15,,0,0.400,0.780,1.9,0.400,1.3,1.3"])
    with pytest.raises(crossings.CrossingError, match="no band meets"):
        crossings.dco_swing(path)


def test_a_garbled_band_table_fails(tmp_path):
    path = band_table(tmp_path, ["29,3.95,4.00,50,15,35,1,1.2x,0.700,1.9,1.100,1.4,1.4"])
    with pytest.raises(crossings.CrossingError, match="not a number"):
        crossings.dco_swing(path)


def test_another_table_is_not_a_band_table():
    with pytest.raises(crossings.CrossingError, match="not a DCO band table"):
        crossings.dco_swing(CASES / "divider_sensitivity.csv")


def test_a_missing_band_table_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="no band table"):
        crossings.dco_swing(tmp_path / "dco_bands.csv")


# judging
TABLE = [
    ("dco", "dco", "f_lowest_ghz", None, 3.9, "row band_low"),
    ("dco", "dco", "f_highest_ghz", 4.1, None, "row band_high"),
    ("cml2cmos", "divider", "duty_pct", 45.0, 55.0, "duty"),
]


def test_judge_known_answer():
    rows = crossings.judge({"dco": {"f_lowest_ghz": 3.55, "f_highest_ghz": 4.05},
                            "divider": {"duty_pct": 50.2}}, TABLE)
    assert [row["passed"] for row in rows] == [True, False, True]
    assert [row["limit"] for row in rows] == ["<= 3.9", ">= 4.1", "45 to 55"]


@pytest.mark.parametrize("duty, passed", [(44.9, False), (45.0, True), (55.0, True), (55.1, False)])
def test_judge_bounds(duty, passed):
    rows = crossings.judge({"dco": {"f_lowest_ghz": 3.5, "f_highest_ghz": 4.2},
                            "divider": {"duty_pct": duty}}, TABLE)
    assert rows[2]["passed"] is passed


def test_a_missing_figure_fails_with_a_note():
    rows = crossings.judge({"dco": {"f_lowest_ghz": 3.5}, "divider": {"duty_pct": 50.0}}, TABLE)
    assert rows[1]["passed"] is False and rows[1]["value"] is None
    assert "printed no f_highest_ghz" in rows[1]["note"]


def test_a_failed_bench_fails_every_figure_it_owns():
    rows = crossings.judge({"dco": {"f_lowest_ghz": 3.5, "f_highest_ghz": 4.2}}, TABLE,
                           {"divider": "divider not run"})
    assert [row["passed"] for row in rows] == [True, True, False]
    assert rows[2]["note"] == "divider not run"


def test_the_locked_rows_give_the_dco_limits():
    table = {row[2]: row for row in crossings.checks()}
    assert table["f_lowest_ghz"][4] == 3.90
    assert table["f_highest_ghz"][3] == 4.10
    assert table["tres_ps"][3:5] == (5.0, 10.0)


def test_an_unknown_row_fails():
    with pytest.raises(crossings.CrossingError, match="no row"):
        crossings.spec_limits("no_such_row")


def test_report_marks_failures(tmp_path):
    results = {"ss_cold": crossings.judge({"dco": {"f_lowest_ghz": 3.5, "f_highest_ghz": 4.05}}, TABLE,
                                          {"divider": "divider not run"})}
    text = crossings.write_report(results, {"ss_cold": {"dco": 65.3}}, tmp_path)
    assert "| dco | f_highest_ghz | >= 4.1 | 4.05 FAIL |" in text
    assert "| cml2cmos | duty_pct | 45 to 55 | not run |" in text
    assert "- ss_cold: divider not run" in text
    assert (tmp_path / "crossings.csv").read_text().count("\n") == 4


def test_an_unknown_crossing_is_refused():
    with pytest.raises(SystemExit):
        crossings.main(["--crossing", "tt_hot"])


# crossing header
def test_header_of_a_crossing(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = spice.header_of("ff_wcs", crossings.CROSSINGS["ff_wcs"])
    assert "cornerMOSlv.lib mos_ff" in text and "cornerRES.lib res_wcs" in text
    assert ".temp -40" in text and ".param vdd=1.26" in text and ".param coil_l_factor=1.03" in text


def test_crossing_without_a_kit_fails_every_bench(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    figures, failures, cpu = crossings.run_crossing("ss_cold", crossings.CROSSINGS["ss_cold"], tmp_path, 1)
    assert figures == {} and cpu == {}
    assert set(failures) == {"dco", "divider", "rings"}
    assert all("not set up" in reason for reason in failures.values())


def test_a_failing_bench_gives_its_last_message(tmp_path):
    script = tmp_path / "bench.py"
    script.write_text("import sys\nprint('f = 1')\nprint('bench: no band meets', file=sys.stderr)\nsys.exit(1)\n")
    files = (tmp_path / "h", tmp_path / "n")
    with pytest.raises(crossings.CrossingError, match="exit 1: bench: no band meets"):
        crossings.run_bench("ss_cold", crossings.CROSSINGS["ss_cold"], files, tmp_path / "run", [str(script)])


# ring sizing
def test_sizing_words_follow_the_calibration_order():
    words = tdc_rings.sizing_words()
    assert words == [0x18C6, 0x1CC6, 0x1CE6, 0x1CE7, 0x5CE7, 0x5EE7, 0x5EF7, 0x7EF7]
    assert [bin(word).count("1") for word in words] == list(range(6, 14))


def test_one_off_and_one_on_take_the_stages_in_turn():
    assert tdc_rings.one_off(0x7FFF) == 0x7FFE
    assert tdc_rings.one_off(0x7FFE) == 0x7FDE
    assert tdc_rings.one_on(0x7FDE) == 0x7FFE
    assert tdc_rings.one_off(0) == 0 and tdc_rings.one_on(0x7FFF) == 0x7FFF


# divider deck with the bias sensed
def fake_corner():
    return SimpleNamespace(vdd=1.2, header="* header\n", cells=lambda *names: "")


@pytest.mark.parametrize("sense", [False, True])
def test_bias_sense_only_when_asked(sense):
    args = SimpleNamespace(frequency=4e9, vcm=0.6, vpp=0.8, bias=sense)
    text = divider_check.deck(fake_corner(), args)
    assert ("Vsense_dco" in text) is sense
    assert ("i(vsense_div)" in text) is sense
    assert "{" not in text

