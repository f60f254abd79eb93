# ============================================================================
# test_post_recover.py
# Known-answer tests of the recovery bench's post script
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import post_recover  # noqa: E402

CASES = ROOT / "tests" / "cases" / "recover"
T_RELEASE = 11e-6
T_END = 40e-6


def write_recover(path, vcm, vd, g2=None, trel=T_RELEASE, points=8001, header=" time vcm vd g2 trel"):
    """A record on a uniform grid; vcm and vd are functions of the time since release."""
    t = np.linspace(0.0, T_END, points)
    since = np.maximum(t - T_RELEASE, 0.0)
    held = t < T_RELEASE
    cm = np.where(held, vcm(0.0), vcm(since))
    d = np.where(held, vd(0.0), vd(since))
    g = np.full_like(t, 0.6) if g2 is None else g2(t)
    rel = np.full_like(t, trel) if np.ndim(trel) == 0 else trel
    with open(path / "recover.dat", "w") as f:
        f.write(header + "\n")
        for row in zip(t, cm, d, g, rel):
            f.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def run(path, capsys):
    assert post_recover.main(["post_recover.py", str(path)]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    return {k: float(v) for k, v in (line.split(" = ") for line in lines)}


def decay(amplitude, tau):
    return lambda s: amplitude * np.exp(-s / tau)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_exponential_cm_return(tmp_path, capsys):
    # 1.9 V at release, tau 0.2 us: inside 10 mV after 0.2 us x ln(190) = 1.049 us
    write_recover(tmp_path, decay(-1.9, 0.2e-6), lambda s: 0.0 * s)
    r = run(tmp_path, capsys)
    assert r["recover_us"] == pytest.approx(0.2 * math.log(190), rel=0.01)
    assert r["recover_cm_us"] == pytest.approx(r["recover_us"])
    assert r["recover_diff_us"] == 0.0


def test_either_rail_gives_the_same_time(tmp_path, capsys):
    write_recover(tmp_path, decay(1.9, 0.3e-6), lambda s: 0.0 * s)
    high = run(tmp_path, capsys)["recover_us"]
    write_recover(tmp_path, decay(-1.9, 0.3e-6), lambda s: 0.0 * s)
    low = run(tmp_path, capsys)["recover_us"]
    assert high == pytest.approx(low, rel=1e-6)
    assert high == pytest.approx(0.3 * math.log(190), rel=0.01)


def test_the_later_band_sets_the_time(tmp_path, capsys):
    for tau_cm, tau_vd in ((0.2e-6, 0.5e-6), (0.5e-6, 0.2e-6)):
        # vd from 0.4 V into 1.6 mV: tau x ln(250)
        write_recover(tmp_path, decay(-1.9, tau_cm), decay(0.4, tau_vd))
        r = run(tmp_path, capsys)
        t_cm = 1e6 * tau_cm * math.log(190)
        t_vd = 1e6 * tau_vd * math.log(250)
        assert r["recover_cm_us"] == pytest.approx(t_cm, rel=0.01)
        assert r["recover_diff_us"] == pytest.approx(t_vd, rel=0.01)
        assert r["recover_us"] == pytest.approx(max(t_cm, t_vd), rel=0.01)


def test_overshoot_counts_the_last_entry(tmp_path, capsys):
    # in at 0.5 us, out again to -50 mV at 1.0 us, back in after 1.0 + 0.1 x ln(5) us
    def vcm(s):
        first = 1.9 * np.exp(-s / 0.05e-6) * (s < 0.8e-6)
        second = -0.05 * np.exp(-(s - 1.0e-6) / 0.1e-6) * (s >= 1.0e-6)
        return first + second
    write_recover(tmp_path, vcm, lambda s: 0.0 * s)
    r = run(tmp_path, capsys)
    assert r["recover_us"] == pytest.approx(1.0 + 0.1 * math.log(5), rel=0.01)
    assert r["cm_peak_mv"] == pytest.approx(-50.0, rel=0.01)


def test_peak_of_a_clean_return_stays_in_the_band(tmp_path, capsys):
    write_recover(tmp_path, decay(1.9, 0.2e-6), lambda s: 0.0 * s)
    peak = run(tmp_path, capsys)["cm_peak_mv"]
    assert 0.0 < peak <= 10.0


def test_g2_is_read_at_the_release(tmp_path, capsys):
    write_recover(tmp_path, decay(-1.9, 0.2e-6), lambda s: 0.0 * s,
                  g2=lambda t: 0.5 + 1e4 * (t - T_RELEASE))
    assert run(tmp_path, capsys)["g2_release_v"] == pytest.approx(0.5, abs=1e-3)


def test_a_simulated_record(capsys):
    """A record of the bench at tt: the recovery time against a plain scan of the samples."""
    data = measure.read_wrdata(CASES / "recover.dat")
    t, vcm = measure.scale(data), data["vcm"]
    t0 = data["trel"][0]
    outside = np.nonzero((t >= t0) & (np.abs(vcm) > post_recover.CM_BAND_V))[0]
    expected = 1e6 * (t[outside[-1] + 1] - t0)
    r = run(CASES, capsys)
    assert r["recover_cm_us"] <= expected
    assert r["recover_cm_us"] == pytest.approx(expected, abs=0.05)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_not_settled_fails(tmp_path):
    write_recover(tmp_path, decay(-1.9, 20e-6), lambda s: 0.0 * s)
    with pytest.raises(measure.MeasureError, match="not settled"):
        post_recover.main(["post_recover.py", str(tmp_path)])


def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        post_recover.main(["post_recover.py", str(tmp_path)])


def test_garbled_record_fails(tmp_path):
    write_recover(tmp_path, decay(-1.9, 0.2e-6), lambda s: 0.0 * s)
    text = (tmp_path / "recover.dat").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "recover.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        post_recover.main(["post_recover.py", str(tmp_path)])


def test_missing_column_fails(tmp_path):
    write_recover(tmp_path, decay(-1.9, 0.2e-6), lambda s: 0.0 * s, header=" time vcm vd g2 trex")
    with pytest.raises(measure.MeasureError):
        post_recover.main(["post_recover.py", str(tmp_path)])


def test_release_time_must_be_one_value(tmp_path):
    t = np.linspace(0.0, T_END, 8001)
    write_recover(tmp_path, decay(-1.9, 0.2e-6), lambda s: 0.0 * s, trel=T_RELEASE + 1e-9 * t / T_END * 1e3)
    with pytest.raises(measure.MeasureError, match="one value"):
        post_recover.main(["post_recover.py", str(tmp_path)])


def test_release_after_the_record_fails(tmp_path):
    write_recover(tmp_path, decay(-1.9, 0.2e-6), lambda s: 0.0 * s, trel=39e-6)
    with pytest.raises(measure.MeasureError, match="no record after"):
        post_recover.main(["post_recover.py", str(tmp_path)])
