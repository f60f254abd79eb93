#!/usr/bin/env python3
"""Post script of benches/thd.sp: THD of OUTP - OUTN from the last 2 whole periods.

Reads thd.dat (wrdata of vod = v(OUTP) - v(OUTN), time scale) from $SIGNOFF_DIR
(or the folder given as the first argument) and prints
    thd_dbc           = 20 log10(sqrt(sum h_k^2, k = 2..9) / h1), last 2 periods of 20 kHz
    out_vppd          = 2 h1, the output's differential peak-to-peak swing
    period_change_dbc = 20 log10(max |v(t) - v(t - T)| / h1) over the last period
Exits non-zero with a message on any failure (measure.MeasureError), and when
the output swing is more than 10 % from 1.6 Vppd (a THD at another amplitude,
or of a railed amplifier, is not the specified figure).
"""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

F0 = 20e3
PERIODS = 2
NHARM = 9
FULL_SCALE_VPPD = 1.6
SWING_TOL = 0.10


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "thd.dat"
    d = measure.read_wrdata(path)
    t = measure.scale(d)
    v = measure.column(d, "vod", str(path))
    h1, amps = measure.harmonics(t, v, F0, PERIODS, NHARM)
    thd = measure.thd_from_amps(amps)
    change = measure.period_mismatch(t, v, F0, PERIODS)
    if abs(2 * h1 / FULL_SCALE_VPPD - 1) > SWING_TOL:
        raise measure.MeasureError(f"{path}: output swing {2 * h1:.4g} Vppd is not within "
                                   f"{SWING_TOL:.0%} of {FULL_SCALE_VPPD} Vppd: THD not at full scale "
                                   "(amplifier railed, or wrong gain)")
    print(f"thd_dbc = {thd:.6g}")
    print(f"out_vppd = {2 * h1:.6g}")
    print(f"period_change_dbc = {20 * math.log10(max(change, 1e-15)):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except measure.MeasureError as e:
        print(f"post_thd: error: {e}", file=sys.stderr)
        sys.exit(1)
