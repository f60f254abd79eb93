# ============================================================================
# test_post_modes.py
# Known answers of the mode-change and wake-up figures
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import post_modes  # noqa: E402

CASES = ROOT / "tests" / "cases" / "modes"


def run(tmp_path, capsys, bench, text):
    (tmp_path / f"{bench}.dat").write_text(text)
    assert post_modes.main(["post_modes.py", bench, str(tmp_path)]) == 0
    return {k: float(v) for k, v in (ln.split(" = ") for ln in capsys.readouterr().out.strip().splitlines())}


# ---- mode change ------------------------------------------------------------------

def test_mode_change_known_case(tmp_path, capsys):
    """CM -60 mV back with 1 us: 10 mV at ln 6 us; output 4 mV back with 0.5 us: 0.8 mV at 0.5 ln 5 us."""
    out = run(tmp_path, capsys, "mode_change", (CASES / "mode_change.dat").read_text())
    assert out["cm_peak_mv"] == pytest.approx(60.0, rel=1e-3)
    assert out["settle_us"] == pytest.approx(math.log(6), rel=0.01)


def test_mode_change_takes_the_later_of_cm_and_output_in_both_orders():
    t = np.linspace(0, 20e-6, 4001)
    x = np.clip(t - 10e-6, 0, None)
    slow, fast = np.exp(-x / 2e-6), np.exp(-x / 0.5e-6)
    ref = np.full_like(t, 0.8)
    # CM slow: 30 mV to 10 mV at 2 ln 3 us; output fast
    _, a, _ = post_modes.mode_change(t, 0.03 * slow, 0.004 * fast, ref, 10e-6)
    assert a == pytest.approx(2e-6 * math.log(3), rel=0.01)
    # output slow: 4 mV to 0.8 mV at 2 ln 5 us; CM fast
    _, b, _ = post_modes.mode_change(t, 0.03 * fast, 0.004 * slow, ref, 10e-6)
    assert b == pytest.approx(2e-6 * math.log(5), rel=0.01)


def test_mode_change_peak_is_after_the_change_only():
    t = np.linspace(0, 20e-6, 401)
    cm = np.where(t < 10e-6, 0.2, 0.0)                      # before the change: not counted
    cm[t >= 12e-6] = np.where(t[t >= 12e-6] < 12.05e-6, -0.02, 0.0)
    peak, settle, settled = post_modes.mode_change(t, cm, np.zeros_like(t), np.full_like(t, 0.8), 10e-6)
    assert settled
    assert peak == pytest.approx(0.02)
    assert 2e-6 < settle < 2.2e-6


def test_mode_change_never_settled_is_a_lower_bound():
    """The record's 10 us after the change, flagged, in each way of not settling."""
    t = np.linspace(0, 20e-6, 401)
    zero = np.zeros_like(t)
    cases = {
        "no signal in the end setting": (zero, zero, zero + 0.1),
        "CM still off at the end":      (zero + 0.02, zero, zero + 0.8),
        "output still off at the end":  (zero, zero + 0.002, zero + 0.8),
    }
    for name, (cm, dm, ref) in cases.items():
        peak, settle, settled = post_modes.mode_change(t, cm, dm, ref, 10e-6)
        assert settle == pytest.approx(10e-6), name
        assert not settled, name
    assert post_modes.mode_change(t, zero + 0.02, zero, zero + 0.8, 10e-6)[0] == pytest.approx(0.02)


def test_mode_change_never_settled_prints_its_bound(tmp_path, capsys):
    rows = ["time t_switch cm_err dm_err dm_ref"]
    rows += [f"{k * 1e-6:.6e} 1.0e-05 0.05 0 0" for k in range(21)]
    out = run(tmp_path, capsys, "mode_change", "\n".join(rows) + "\n")
    assert out["settle_us"] == pytest.approx(10.0)
    assert out["cm_peak_mv"] == pytest.approx(50.0)


def test_mode_change_failures():
    t = np.linspace(0, 20e-6, 401)
    zero = np.zeros_like(t)
    with pytest.raises(measure.MeasureError, match="no record"):
        post_modes.mode_change(t, zero, zero, zero + 0.8, 30e-6)


def test_mode_change_missing_or_garbled_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        post_modes.main(["post_modes.py", "mode_change", str(tmp_path)])
    text = (CASES / "mode_change.dat").read_text()
    (tmp_path / "mode_change.dat").write_text(text.replace("dm_err", "dm_other"))
    with pytest.raises(measure.MeasureError, match="dm_err"):
        post_modes.main(["post_modes.py", "mode_change", str(tmp_path)])
    lines = text.splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0] + " 1.2e-05"       # t_switch not constant
    (tmp_path / "mode_change.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="not constant"):
        post_modes.main(["post_modes.py", "mode_change", str(tmp_path)])
    with pytest.raises(measure.MeasureError, match="usage"):
        post_modes.main(["post_modes.py", "other", str(tmp_path)])


# ---- wake-up --------------------------------------------------------------------------

def test_wakeup_known_case(tmp_path, capsys):
    """CM 0.3 V low at release, back with 1 us: 10 mV at ln 30 us; OUTN dips to -0.05 V."""
    out = run(tmp_path, capsys, "wakeup", (CASES / "wakeup.dat").read_text())
    assert out["wake_us"] == pytest.approx(math.log(30), rel=0.01)
    assert out["out_min_v"] == pytest.approx(-0.05)


def test_wakeup_least_output_in_both_orders():
    t = np.linspace(0, 20e-6, 401)
    vocm = np.full_like(t, 0.8)
    low = np.where((t > 11e-6) & (t < 11.2e-6), -0.07, 0.8)
    high = np.where((t > 11e-6) & (t < 11.2e-6), -0.02, 0.8)
    _, a = post_modes.wakeup(t, low, high, vocm, 5e-6, 10e-6)
    _, b = post_modes.wakeup(t, high, low, vocm, 5e-6, 10e-6)
    assert a == b == pytest.approx(-0.07)
    # before power-down does not count
    early = np.where(t < 4e-6, -0.5, 0.8)
    assert post_modes.wakeup(t, early, vocm, vocm, 5e-6, 10e-6)[1] == pytest.approx(0.8)


def test_wakeup_failures(tmp_path):
    t = np.linspace(0, 20e-6, 401)
    vocm = np.full_like(t, 0.8)
    with pytest.raises(measure.MeasureError, match="not between"):
        post_modes.wakeup(t, vocm, vocm, vocm, 12e-6, 10e-6)
    with pytest.raises(measure.MeasureError, match="not settled"):
        post_modes.wakeup(t, vocm + 0.05, vocm + 0.05, vocm, 5e-6, 10e-6)
    text = (CASES / "wakeup.dat").read_text().replace("outn", "outx")
    (tmp_path / "wakeup.dat").write_text(text)
    with pytest.raises(measure.MeasureError, match="outn"):
        post_modes.main(["post_modes.py", "wakeup", str(tmp_path)])
    (tmp_path / "wakeup.dat").write_text("time outp\n1e-6 abc\n")
    with pytest.raises(measure.MeasureError):
        post_modes.main(["post_modes.py", "wakeup", str(tmp_path)])
