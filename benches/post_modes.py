#!/usr/bin/env python3
# ============================================================================
# post_modes.py
# Settling figures of the mode-change and wake-up benches
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

CM_BAND    = 10e-3      # output CM against VOCM, V
FULL_SCALE = 0.8        # peak differential output of the 1.6 Vppd sine, V
DM_BAND    = 1e-3       # output against its signal, a fraction of FULL_SCALE
SIGNAL_MIN = 0.5        # a record whose reference peaks below this fraction of FULL_SCALE has no signal


def _event(d, name, path):
    """The event time, a constant column of the record."""
    col = measure.column(d, name, str(path))
    if np.ptp(col) != 0:
        raise measure.MeasureError(f"{path}: {name} is not constant")
    return float(col[0])


def mode_change(t, cm_err, dm_err, dm_ref, t_switch):
    """(peak |CM error| after the change, time from the change until the CM is
    within CM_BAND and the output within DM_BAND of the twin's, settled) in V, s.

    An output still outside its band at the record's end, or a twin that
    carries no signal (the end setting does not amplify), never settles: the
    time is then the record's length after the change, a lower bound, and
    settled is False.
    """
    after = t >= t_switch
    if np.count_nonzero(after) < 2:
        raise measure.MeasureError(f"no record after the change at {t_switch:.4g} s")
    peak = float(np.max(np.abs(cm_err[after])))
    t_end = float(t[-1])
    no_signal = np.max(np.abs(dm_ref[after])) < SIGNAL_MIN * FULL_SCALE
    if no_signal or abs(cm_err[-1]) > CM_BAND or abs(dm_err[-1]) > DM_BAND * FULL_SCALE:
        return peak, t_end - t_switch, False
    t_cm = measure.power_up_time(t, cm_err, 0.0, t_switch, t_end, CM_BAND)
    t_dm = measure.power_up_time(t, dm_err, 0.0, t_switch, t_end, DM_BAND * FULL_SCALE)
    return peak, max(t_cm, t_dm), True


def wakeup(t, outp, outn, vocm, t_pd, t_release):
    """(time from release until the output CM stays within CM_BAND of VOCM,
    least output voltage from power-down on) in s and V."""
    if not t_pd < t_release < t[-1]:
        raise measure.MeasureError(f"release at {t_release:.4g} s is not between power-down "
                                   f"at {t_pd:.4g} s and the end at {t[-1]:.4g} s")
    cm = (outp + outn) / 2
    t_up = measure.power_up_time(t, cm, vocm, t_release, float(t[-1]), CM_BAND)
    held = t >= t_pd
    least = float(min(outp[held].min(), outn[held].min()))
    return t_up, least


def main(argv):
    if len(argv) < 2 or argv[1] not in ("mode_change", "wakeup"):
        raise measure.MeasureError("usage: post_modes.py mode_change|wakeup [folder]")
    bench = argv[1]
    folder = Path(argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", "."))
    path = folder / f"{bench}.dat"
    d = measure.read_wrdata(path)
    t = measure.scale(d)

    if bench == "mode_change":
        cm_err, dm_err, dm_ref = (measure.column(d, k, str(path)) for k in ("cm_err", "dm_err", "dm_ref"))
        peak, settle, settled = mode_change(t, cm_err, dm_err, dm_ref, _event(d, "t_switch", path))
        if not settled:
            print("post_modes: not settled by the record's end, or no signal in the end setting; "
                  "settle_us is the record's length after the change, a lower bound", file=sys.stderr)
        print(f"cm_peak_mv = {peak * 1e3:.5g}")
        print(f"settle_us = {settle * 1e6:.5g}")
    else:
        outp, outn, vocm = (measure.column(d, k, str(path)) for k in ("outp", "outn", "vocm"))
        t_up, least = wakeup(t, outp, outn, vocm, _event(d, "t_pd", path), _event(d, "t_release", path))
        print(f"wake_us = {t_up * 1e6:.5g}")
        print(f"out_min_v = {least:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (measure.MeasureError, OSError) as e:
        print(f"post_modes: {e}", file=sys.stderr)
        sys.exit(1)
