#!/usr/bin/env python3
# ============================================================================
# post_vocm.py
# VOCM range in which the output common mode follows
# ============================================================================
# The range is the run of good points that holds the nominal VOCM: a point
# that follows below or above a gap does not widen it. A nominal point that
# does not follow gives a range of that point alone, which fails both ends.
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# ---------------------------------------------------------------------------
# Band and nominal point
# ---------------------------------------------------------------------------
CM_BAND_V    = 10e-3
VOCM_NOMINAL = 0.8
GRID_TOL_V   = 1e-6


def follow_range(vocm, cm_err):
    """Ends of the contiguous run of |cm_err| < band that holds VOCM_NOMINAL."""
    vocm = np.asarray(vocm, dtype=float)
    err = np.asarray(cm_err, dtype=float)
    if vocm.size < 2 or vocm.size != err.size:
        raise measure.MeasureError("the sweep needs two or more points with one error each")
    if np.any(np.diff(vocm) <= 0):
        raise measure.MeasureError("VOCM does not rise through the sweep")
    i0 = int(np.argmin(np.abs(vocm - VOCM_NOMINAL)))
    if abs(vocm[i0] - VOCM_NOMINAL) > GRID_TOL_V:
        raise measure.MeasureError(f"the sweep has no point at VOCM {VOCM_NOMINAL} V")
    good = np.abs(err) < CM_BAND_V
    if not good[i0]:
        return float(vocm[i0]), float(vocm[i0])
    lo = i0
    while lo > 0 and good[lo - 1]:
        lo -= 1
    hi = i0
    while hi < vocm.size - 1 and good[hi + 1]:
        hi += 1
    return float(vocm[lo]), float(vocm[hi])


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "char_vocm.dat"
    data = measure.read_wrdata(path)
    vocm = measure.column(data, "vocm", str(path))
    err = measure.column(data, "cm_err", str(path))
    lo, hi = follow_range(vocm, err)
    print(f"vocm_min_v = {lo:.6g}")
    print(f"vocm_max_v = {hi:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except measure.MeasureError as e:
        print(f"post_vocm: error: {e}", file=sys.stderr)
        sys.exit(1)
