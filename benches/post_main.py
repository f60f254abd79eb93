#!/usr/bin/env python3
# ============================================================================
# post_main.py
# Gain, output CM error and power-up time of main
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

F0           = 20e3       # signal frequency, Hz
T_END        = 150e-6     # end of the record
T_VOCM_STEP  = 30e-6      # the VOCM step: power-up must be over before it
CM_BAND      = 10e-3      # power-up ends when the output CM stays this close to VOCM
SUPPLY_FINAL = 1e-3       # VDD counts as final within this of its end value


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "main.dat"
    d = measure.read_wrdata(path)
    t = measure.scale(d)
    vdd, outp, outn, inp, inn, vocm = (measure.column(d, k, str(path))
                                       for k in ("vdd", "outp", "outn", "inp", "inn", "vocm"))

    # gain at the pins, last period
    g = measure.gain(t, inp - inn, outp - outn, F0, 1)
    last = t >= T_END - 1 / F0
    if last.sum() < 10:
        raise measure.MeasureError(f"{path}: fewer than 10 points in the last period")
    cm = (outp + outn) / 2
    cm_err = abs((cm - vocm)[last].mean())

    # power-up: from VDD final to the output CM held within the band
    final = vdd[-1]
    if not final > 1.0:
        raise measure.MeasureError(f"{path}: VDD ends at {final:.3g} V: no supply")
    t_supply = float(t[np.argmax(vdd >= final - SUPPLY_FINAL)])
    t_up = measure.power_up_time(t, cm, vocm, t_supply, T_VOCM_STEP, CM_BAND)

    print(f"gain = {g:.6g}")
    print(f"gain_err_pct = {abs(g / 4 - 1) * 100:.6g}")
    print(f"vocm_err_mv = {cm_err * 1e3:.6g}")
    print(f"power_up_us = {t_up * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (measure.MeasureError, OSError) as e:
        print(f"post_main: {e}", file=sys.stderr)
        sys.exit(1)
