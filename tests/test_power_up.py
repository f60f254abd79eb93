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
