#!/usr/bin/env python3
# ============================================================================
# post_recover.py
# Recovery time after an overload is released
# ============================================================================
# The recovery ends at the last entry into both bands: the output CM within
# 10 mV of VOCM, and the differential output within 0.1 % of full scale of
# its final value. An output still outside a band at the record's end fails.
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# ---------------------------------------------------------------------------
# Bands
# ---------------------------------------------------------------------------
CM_BAND_V       = 10e-3
FULL_SCALE_VPPD = 1.6
DIFF_BAND_V     = 1e-3 * FULL_SCALE_VPPD
FINAL_WINDOW_S  = 2e-6


def release_time(t, trel, path):
    """The release time carried in the record, one value throughout."""
    if np.ptp(trel) > 1e-12:
        raise measure.MeasureError(f"{path}: release time is not one value")
    t0 = float(trel[0])
    if not t[0] < t0 < t[-1] - FINAL_WINDOW_S:
        raise measure.MeasureError(f"{path}: release at {t0:.4g} s leaves no record after it")
    return t0


def recovery(t, vcm, vd, t0):
    """Times from t0 to the last entry into the CM band and the differential band."""
    t_cm = measure.power_up_time(t, vcm, 0.0, t0, t[-1], CM_BAND_V)
    final = t >= t[-1] - FINAL_WINDOW_S
    vd_final = float(np.mean(vd[final]))
    t_vd = measure.power_up_time(t, vd, vd_final, t0, t[-1], DIFF_BAND_V)
    return t_cm, t_vd


def peak_after_entry(t, vcm, t0):
    """The CM error of largest size once it has first entered its band after t0.

    A CM that swings through VOCM to the other rail shows here; one that
    comes straight in gives at most the band.
    """
    after = np.nonzero((t >= t0) & (np.abs(vcm) <= CM_BAND_V))[0]
    if after.size == 0:
        raise measure.MeasureError("the CM never enters its band after the release")
    rest = vcm[after[0]:]
    return float(rest[np.argmax(np.abs(rest))])


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "recover.dat"
    data = measure.read_wrdata(path)
    t = measure.scale(data)
    vcm = measure.column(data, "vcm", str(path))
    vd = measure.column(data, "vd", str(path))
    g2 = measure.column(data, "g2", str(path))
    t0 = release_time(t, measure.column(data, "trel", str(path)), path)

    t_cm, t_vd = recovery(t, vcm, vd, t0)
    peak = peak_after_entry(t, vcm, t0)

    print(f"recover_us = {1e6 * max(t_cm, t_vd):.6g}")
    print(f"recover_cm_us = {1e6 * t_cm:.6g}")
    print(f"recover_diff_us = {1e6 * t_vd:.6g}")
    print(f"cm_peak_mv = {1e3 * peak:.6g}")
    print(f"g2_release_v = {float(np.interp(t0, t, g2)):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except measure.MeasureError as e:
        print(f"post_recover: error: {e}", file=sys.stderr)
        sys.exit(1)
