# ============================================================================
# test_power_up.py
# Known answers of the power-up time measurement
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure    # noqa: E402
import post_main  # noqa: E402

TAU  = 1e-6
BAND = 10e-3


def decay(sign=1.0, tau=TAU, t0=6e-6, n=20001):
    t = np.linspace(0, 20e-6, n)
    err = np.where(t < t0, sign * 0.5, sign * 0.1 * np.exp(-(t - t0) / tau))
    return t, 0.8 + err


# ---- measure.power_up_time --------------------------------------------------

def test_exponential_known_answer():
    t, v = decay()
    got = measure.power_up_time(t, v, 0.8, 6e-6, 20e-6, BAND)
    assert got == pytest.approx(TAU * math.log(10), rel=1e-3)


def test_factor_of_two_in_tau_is_seen():
    t, v = decay(tau=2 * TAU)
    got = measure.power_up_time(t, v, 0.8, 6e-6, 20e-6, BAND)
    assert got == pytest.approx(2 * TAU * math.log(10), rel=1e-3)


def test_approach_from_below_reads_the_same():
    t, v = decay(sign=-1.0)
    got = measure.power_up_time(t, v, 0.8, 6e-6, 20e-6, BAND)
    assert got == pytest.approx(TAU * math.log(10), rel=1e-3)


def test_reference_record_is_followed():
    t, v = decay()
    ref = np.full_like(t, 0.8)
    assert measure.power_up_time(t, v, ref, 6e-6, 20e-6, BAND) == \
        pytest.approx(measure.power_up_time(t, v, 0.8, 6e-6, 20e-6, BAND))
    # a reference 5 mV higher moves the exit: 0.1 exp(-x) = 15 mV
    got = measure.power_up_time(t, v, ref + 5e-3, 6e-6, 20e-6, BAND)
    assert got == pytest.approx(TAU * math.log(0.1 / 0.015), rel=1e-3)


def test_last_exit_counts_not_the_first():
    t, v = decay()
    v = np.where((t > 12e-6) & (t < 12.5e-6), 0.85, v)     # a late excursion
    got = measure.power_up_time(t, v, 0.8, 6e-6, 20e-6, BAND)
    assert got == pytest.approx(6.5e-6, abs=2e-9)


def test_inside_from_the_start_is_zero():
    t = np.linspace(0, 20e-6, 2001)
    assert measure.power_up_time(t, np.full_like(t, 0.805), 0.8, 6e-6, 20e-6, BAND) == 0.0


def test_failures():
    t, v = decay(tau=10e-6)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.power_up_time(t, v, 0.8, 6e-6, 20e-6, BAND)
    t, v = decay()
    with pytest.raises(measure.MeasureError):
        measure.power_up_time(t, v[:-1], 0.8, 6e-6, 20e-6, BAND)
    with pytest.raises(measure.MeasureError):
        measure.power_up_time(t, v, 0.8, 19.9999e-6, 20e-6, BAND)
    with pytest.raises(measure.MeasureError):
        measure.power_up_time(t, v, 0.8, 6e-6, 20e-6, 0.0)
    bad = v.copy()
    bad[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.power_up_time(t, bad, 0.8, 6e-6, 20e-6, BAND)


# ---- benches/post_main.py ---------------------------------------------------

def write_main(path, tau=TAU, vdd_final=1.8):
    t = np.linspace(0, 150e-6, 30001)
    vdd = np.clip((t - 1e-6) / 5e-6, 0, 1) * vdd_final
    cm = 0.8 + np.where(t < 6e-6, -0.5, 0.1 * np.exp(-(t - 6e-6) / tau))
    vin = np.where(t >= 50e-6, 0.1 * np.sin(2 * np.pi * 20e3 * (t - 50e-6)), 0.0)
    cols = (t, vdd, cm + 4 * vin, cm - 4 * vin, 0.2 + vin, 0.2 - vin, np.full_like(t, 0.8))
    with open(path, "w") as f:
        f.write(" time vdd outp outn inp inn vocm\n")
        for row in zip(*cols):
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def run(tmp_path, capsys, **kw):
    write_main(tmp_path / "main.dat", **kw)
    assert post_main.main(["post_main.py", str(tmp_path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    return {k: float(v) for k, v in out.items()}


def test_post_main_power_up(tmp_path, capsys):
    r = run(tmp_path, capsys)
    assert r["power_up_us"] == pytest.approx(1e6 * TAU * math.log(10), rel=2e-3)
    r = run(tmp_path, capsys, tau=2 * TAU)
    assert r["power_up_us"] == pytest.approx(2e6 * TAU * math.log(10), rel=2e-3)


def test_post_main_without_supply_fails(tmp_path):
    write_main(tmp_path / "main.dat", vdd_final=0.0)
    with pytest.raises(measure.MeasureError, match="no supply"):
        post_main.main(["post_main.py", str(tmp_path)])
