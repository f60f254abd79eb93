# ============================================================================
# test_crossings_report.py
# Known-answer tests of the crossings record generator
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "crossings"))
import report  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"


def test_statistics_known_answer():
    n, mean, sigma, worst = report.statistics([1.0, -3.0, 2.0])
    assert n == 3
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx((14 / 2) ** 0.5)      # n - 1, not n
    assert worst == -3.0                                   # largest magnitude, sign kept
    assert report.statistics([3.0, -1.0])[3] == 3.0        # the other order
    with pytest.raises(report.ReportError):
        report.statistics([1.0])


def test_judge_sign_for_min_and_max():
    assert report.judge(60.0, {"name": "a", "min": 50}) == pytest.approx(10.0)
    assert report.judge(40.0, {"name": "a", "min": 50}) == pytest.approx(-10.0)
    assert report.judge(4.0, {"name": "b", "max": 10}) == pytest.approx(6.0)
    assert report.judge(12.0, {"name": "b", "max": 10}) == pytest.approx(-2.0)
    with pytest.raises(report.ReportError):
        report.judge(1.0, {"name": "c"})


def test_values_and_samples_from_cases():
    values = report.read_values(CASES / "corners")
    assert ("pm_dm", "ss_cold_rlow", "", 52.0, "deg") in values
    offsets = report.sample_values(CASES / "offset", "offset", "vos_mv")
    assert sorted(offsets["tt_vicm_0.0"]) == [-2.0, 1.0, 4.0]


def test_render_finds_each_miss_in_both_orders():
    config = report.load_config(report.CONFIG)
    values = report.read_values(CASES / "corners")
    offsets = report.sample_values(CASES / "offset", "offset", "vos_mv")
    corners = ["tt", "ss_cold_rlow"]
    text, failures = report.render(config, values, offsets, [], corners)
    assert any(f.startswith("pm_dm at ss_cold_rlow") and "by 3" in f for f in failures)
    assert any(f.startswith("headroom at ss_cold_rlow") and "NO VALUE" not in f for f in failures)
    assert not any("at tt" in f and "pm_dm" in f for f in failures)
    text2, failures2 = report.render(config, list(reversed(values)), offsets, [], corners)
    assert sorted(failures2) == sorted(failures)
    assert "| 52 MISSED |" in text or "52 MISSED" in text


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(report.ReportError):
        report.read_values(tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\npm_dm,tt,abc,deg,schematic\n")
    with pytest.raises(report.ReportError):
        report.read_values(tmp_path)
    with pytest.raises(report.ReportError):
        report.sample_values(tmp_path, "offset", "vos_mv")
    bad = tmp_path / "spec" / "offset" / "tt_sample_1"
    bad.mkdir(parents=True)
    (bad / "run.log").write_text("offset: not a working amplifier\n")
    with pytest.raises(report.ReportError):
        report.sample_values(tmp_path, "offset", "vos_mv")


def test_a_recovery_miss_is_a_failure_in_both_orders():
    config = report.load_config(report.CONFIG)
    offsets = report.sample_values(CASES / "offset", "offset", "vos_mv")
    recovers = [("recover_ramp_10ms", "ss_cold", "rail=1 vicm=0.0", 11.37, "mV"),
                ("recover_ramp_10ms", "tt", "rail=1 vicm=0.0", 0.92, "mV")]
    for order in (recovers, list(reversed(recovers))):
        text, failures = report.render(config, [], offsets, order, [])
        assert failures == ["recover_ramp_10ms at ss_cold rail=1 vicm=0.0: 11.37 against <= 10 mV, by 1.37"]
        assert "| ss_cold rail=1 vicm=0.0 | 11.37 MISSED |" in text
        assert "| tt rail=1 vicm=0.0 | 0.92 |" in text
        assert "Every row is met" not in text
