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


def write_main(path, gain=4.0, cm=0.8, vocm=0.8, n=7001):
    t = np.linspace(0, 150e-6, n)
    s = np.where(t >= 50e-6, np.sin(2 * np.pi * 20e3 * (t - 50e-6)), 0.0)
    vin = 0.1 * s                         # each pin +/-0.1 V: 0.4 Vppd differential
    outp, outn = cm + gain * vin, cm - gain * vin
    with open(path, "w") as f:
        f.write(" time vdd outp outn inp inn vocm\n")
        for row in zip(t, np.full(n, 1.8), outp, outn, 0.2 + vin, 0.2 - vin, np.full(n, vocm)):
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
