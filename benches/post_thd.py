#!/usr/bin/env python3
# ============================================================================
# post_thd.py
# THD and swing of the thd bench's output
# ============================================================================
# A THD taken at another amplitude is not the specified figure, so a swing
# more than 1 % from 1.6 Vppd fails, as does any record that cannot be measured.
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------
F0              = 20e3
PERIODS         = 2
HARMONICS       = 9
FULL_SCALE_VPPD = 1.6
SWING_TOLERANCE = 0.01


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "thd.dat"
    data = measure.read_wrdata(path)
    t = measure.scale(data)
    v = measure.column(data, "vod", str(path))
    h1, amps = measure.harmonics(t, v, F0, PERIODS, HARMONICS)
    thd = measure.thd_from_amps(amps)
    change = measure.period_mismatch(t, v, F0, PERIODS)

    # full-scale check
    swing = 2 * h1
    if abs(swing / FULL_SCALE_VPPD - 1) > SWING_TOLERANCE:
        raise measure.MeasureError(f"{path}: output swing {swing:.5g} Vppd is more than "
                                   f"{SWING_TOLERANCE:.0%} from {FULL_SCALE_VPPD} Vppd: "
                                   "THD not at full scale")

    print(f"thd_dbc = {thd:.6g}")
    print(f"out_vppd = {swing:.6g}")
    print(f"period_change_dbc = {20 * math.log10(max(change, 1e-15)):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except measure.MeasureError as e:
        print(f"post_thd: error: {e}", file=sys.stderr)
        sys.exit(1)
