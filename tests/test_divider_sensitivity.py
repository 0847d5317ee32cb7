"""Known-answer tests of the divide-by-2 sensitivity bench's judgement and swing ratio."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import divider_sensitivity as sensitivity  # noqa: E402
from nvpll import edges, spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
F_IN = 4e9


def outputs(f_out, step=5e-12, stop=30e-9):
    """Divider outputs and the CMOS clock after it, all at f_out."""
    time, d2p, d2n, clock = [], [], [], []
    moment = 0.0
    while moment <= stop:
        wave = math.sin(2 * math.pi * f_out * moment)
        time.append(moment)
        d2p.append(0.9 + 0.2 * wave)
        d2n.append(0.9 - 0.2 * wave)
        clock.append(VDD * min(1.0, max(0.0, 0.5 + 2 * wave)))
        moment += step
    return time, d2p, d2n, clock


def test_half_rate_divides():
    assert sensitivity.divided(*outputs(F_IN / 2), F_IN, VDD) == (True, "divides")


@pytest.mark.parametrize("f_out", [F_IN, F_IN / 4, F_IN / 2 * 1.03, F_IN / 2 * 0.97])
def test_other_rates_do_not_divide(f_out):
    works, _ = sensitivity.divided(*outputs(f_out), F_IN, VDD)
    assert not works


def test_a_dead_clock_after_the_divider_does_not_divide():
    time, d2p, d2n, _ = outputs(F_IN / 2)
    works, why = sensitivity.divided(time, d2p, d2n, [0.3] * len(time), F_IN, VDD)
    assert not works and "2 GHz clock" in why


def test_garbled_waveform_fails():
    time, d2p, d2n, clock = outputs(F_IN / 2)
    d2p[100] = float("nan")
    with pytest.raises(edges.EdgeError):
        sensitivity.divided(time, d2p, d2n, clock, F_IN, VDD)


def write(path, text):
    path.write_text(text)
    return path


def test_swing_ratio_takes_the_worst_band_and_end(tmp_path):
    curve = sensitivity.read_curve(CASES / "divider_sensitivity.csv")
    # at 4.0 GHz the curve reads 0.30 V, at 3.95 GHz 0.29 V and at 4.1 GHz 0.32 V
    ratio, band, fine = sensitivity.swing_ratio(curve, CASES / "dco_bands_short.csv")
    assert (band, fine) == (31, 255)
    assert ratio == pytest.approx(0.70 / 0.32, rel=1e-6)


def test_swing_ratio_in_the_other_row_order(tmp_path):
    lines = (CASES / "dco_bands_short.csv").read_text().splitlines()
    swapped = write(tmp_path / "swapped.csv", "\n".join([lines[0]] + lines[:0:-1]) + "\n")
    curve = sensitivity.read_curve(CASES / "divider_sensitivity.csv")
    ratio, band, fine = sensitivity.swing_ratio(curve, swapped)
    assert (band, fine) == (31, 255)
    assert ratio == pytest.approx(0.70 / 0.32, rel=1e-6)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="no sensitivity table"):
        sensitivity.read_curve(tmp_path / "none.csv")
    curve = sensitivity.read_curve(CASES / "divider_sensitivity.csv")
    with pytest.raises(spice.SpiceError, match="no DCO table"):
        sensitivity.swing_ratio(curve, tmp_path / "none.csv")


def test_garbled_tables_fail(tmp_path):
    garbled = write(tmp_path / "curve.csv", "f_in_ghz,vpp_min_v,vpp_fails_v\n3.0,abc,0.1\n4.0,0.3,0.2\n")
    with pytest.raises(spice.SpiceError, match="not a sensitivity table"):
        sensitivity.read_curve(garbled)
    curve = sensitivity.read_curve(CASES / "divider_sensitivity.csv")
    short = write(tmp_path / "bands.csv", "band,f_fine0_ghz,f_fine255_ghz,meets_window,swing_diff_pp_v\n"
                                          "30,3.95,4.0,1,1.8\n")
    with pytest.raises(spice.SpiceError, match="lacks"):
        sensitivity.swing_ratio(curve, short)


def test_frequency_outside_the_curve_fails():
    curve = sensitivity.read_curve(CASES / "divider_sensitivity.csv")
    with pytest.raises(spice.SpiceError, match="outside"):
        sensitivity.interpolate(curve, 5.5)
