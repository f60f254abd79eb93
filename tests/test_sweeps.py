# ============================================================================
# test_sweeps.py
# Agreement gate and inputs of the model's THD sweeps
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import sweeps  # noqa: E402


def points_with(diff_by_tag):
    return {c: [(tag, f0, vppd, diff_by_tag.get(tag, 0.5), group)
                for tag, f0, vppd, _, group in fit.THD_POINTS] for c in sweeps.CORNERS}


def test_agreement_bounds_both_sweeps():
    f_range, a_range = sweeps.check_agreement(points_with({}))
    assert f_range == (2e3, 1e6)
    assert a_range == (0.2, 2.4)


@pytest.mark.parametrize("diff", [3.2, -3.2])
def test_a_missed_frequency_point_stops_that_sweep_only(diff):
    f_range, a_range = sweeps.check_agreement(points_with({"100k": diff}))
    assert f_range is None and a_range is not None
    f_range, a_range = sweeps.check_agreement(points_with({"20k_2v4": diff}))
    assert f_range is not None and a_range is None


def test_a_missed_1mhz_point_ends_the_frequency_sweep_at_100khz():
    f_range, a_range = sweeps.check_agreement(points_with({"1meg": 6.8}))
    assert f_range == (2e3, 100e3) and a_range == (0.2, 2.4)


def test_misses_of_both_kinds_stop_every_sweep():
    assert sweeps.check_agreement(points_with({"100k": 4.0, "20k_2v4": -19.6})) == (None, None)


def write_log(folder, corner, text):
    path = folder / "spec" / "model" / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_read_figures_and_a_missing_point(tmp_path):
    for c in sweeps.CORNERS:
        write_log(tmp_path, c, "".join(f"thd_diff_{tag}_db = 1.5\n" for tag, *_ in fit.THD_POINTS))
    pts = sweeps.compared_points(sweeps.read_figures(tmp_path))
    assert all(d == 1.5 for c in pts for _, _, _, d, _ in pts[c])
    write_log(tmp_path / "other", "tt", "thd_diff_2k_db = 1.0\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.read_figures(tmp_path / "other")


def test_garbled_log_fails(tmp_path):
    for c in sweeps.CORNERS:
        write_log(tmp_path, c, "no figures here\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.read_figures(tmp_path)


def test_model_bias_is_the_mean_difference_with_its_sign():
    pts = points_with({"2k": -2.0, "20k": -1.0})
    n = len(fit.THD_POINTS)
    expect = (-2.0 - 1.0 + 0.5 * (n - 2)) / n
    assert sweeps.model_bias(pts)["tt"] == pytest.approx(expect)
    pts = points_with({"2k": 2.0, "20k": 1.0})
    assert sweeps.model_bias(pts)["tt"] == pytest.approx((3.0 + 0.5 * (n - 2)) / n)


def test_transistor_points_and_a_missing_one():
    figures = {c: {f"transistor_thd_{tag}_dbc": -90.0 - k for k, (tag, *_) in enumerate(fit.THD_POINTS)}
               for c in sweeps.CORNERS}
    got = sweeps.transistor_points(figures)
    assert got["tt"][0] == (fit.THD_POINTS[0][1], fit.THD_POINTS[0][2], -90.0)
    del figures["ff_hot"]["transistor_thd_20k_dbc"]
    with pytest.raises(sweeps.SweepError, match="transistor_thd_20k_dbc"):
        sweeps.transistor_points(figures)
