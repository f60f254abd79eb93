# ============================================================================
# test_post.py
# Known answers of the main bench's post script
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

CASES = ROOT / "tests" / "cases"

import post_main  # noqa: E402  (benches/ on the path above)


TAU = 1e-6    # output CM settling after the supply, for the power-up figure


def write_main(path, gain=4.0, cm=0.8, vocm=0.8, tau=TAU, vdd_final=1.8, n=30001):
    """main.dat of a supply ramp (1-6 us), the output CM settling from 6 us with tau,
    and 20 kHz from 50 us: each pin +/-0.1 V, 0.4 Vppd differential."""
    t = np.linspace(0, 150e-6, n)
    vdd = np.clip((t - 1e-6) / 5e-6, 0, 1) * vdd_final
    vcm = cm + np.where(t < 6e-6, -0.5, 0.1 * np.exp(-(t - 6e-6) / tau))
    vin = np.where(t >= 50e-6, 0.1 * np.sin(2 * np.pi * 20e3 * (t - 50e-6)), 0.0)
    cols = (t, vdd, vcm + gain * vin, vcm - gain * vin, 0.2 + vin, 0.2 - vin, np.full(n, vocm))
    with open(path, "w") as f:
        f.write(" time vdd outp outn inp inn vocm\n")
        for row in zip(*cols):
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def run_main(tmp_path, capsys, **kw):
    write_main(tmp_path / "main.dat", **kw)
    assert post_main.main(["post_main.py", str(tmp_path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    return {k: float(v) for k, v in out.items()}


def test_main_known_gain_and_cm(tmp_path, capsys):
    r = run_main(tmp_path, capsys)
    assert r["gain"] == pytest.approx(4.0, rel=1e-4)
    assert r["gain_err_pct"] < 0.01
    assert r["vocm_err_mv"] < 0.01
    r = run_main(tmp_path, capsys, cm=0.805)
    assert r["vocm_err_mv"] == pytest.approx(5.0, rel=1e-3)
    r = run_main(tmp_path, capsys, cm=0.795)                    # the other sign reads the same
    assert r["vocm_err_mv"] == pytest.approx(5.0, rel=1e-3)


def test_main_factor_of_two_and_sign(tmp_path, capsys):
    assert run_main(tmp_path, capsys, gain=2.0)["gain_err_pct"] == pytest.approx(50.0, rel=1e-3)
    assert run_main(tmp_path, capsys, gain=8.0)["gain_err_pct"] == pytest.approx(100.0, rel=1e-3)
    r = run_main(tmp_path, capsys, gain=-4.0)                   # outputs swapped
    assert r["gain"] == pytest.approx(-4.0, rel=1e-4)
    assert r["gain_err_pct"] == pytest.approx(200.0, rel=1e-3)


def test_main_missing_or_garbled_fails(tmp_path):
    import measure
    with pytest.raises(measure.MeasureError):
        post_main.main(["post_main.py", str(tmp_path)])
    write_main(tmp_path / "main.dat")
    text = (tmp_path / "main.dat").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "main.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError):
        post_main.main(["post_main.py", str(tmp_path)])
    (tmp_path / "main.dat").write_text(" time vdd outp outn inp inn\n0 1.8 0 0 0 0\n")
    with pytest.raises((measure.MeasureError, KeyError)):
        post_main.main(["post_main.py", str(tmp_path)])


def test_main_power_up_known_answer(tmp_path, capsys):
    import math
    r = run_main(tmp_path, capsys)
    assert r["power_up_us"] == pytest.approx(1e6 * TAU * math.log(10), rel=2e-3)
    r = run_main(tmp_path, capsys, tau=2 * TAU)                 # a factor of 2 is seen
    assert r["power_up_us"] == pytest.approx(2e6 * TAU * math.log(10), rel=2e-3)


def test_main_without_supply_fails(tmp_path):
    import measure
    write_main(tmp_path / "main.dat", vdd_final=0.0)
    with pytest.raises(measure.MeasureError, match="no supply"):
        post_main.main(["post_main.py", str(tmp_path)])
