#!/usr/bin/env python3
"""Post script of benches/main.sp: gain at the pins and output CM while amplifying.

Reads main.dat (wrdata of OUTP OUTN INP INN VOCM) from $SIGNOFF_DIR (or the
folder given as the first argument) and prints
    gain_err_pct = |gain/4 - 1| * 100, gain from the fundamentals of the last 20 kHz period
    gain = the signed in-phase gain itself
    vocm_err_mv  = |mean((OUTP+OUTN)/2 - VOCM)| over that period, in mV
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

F0 = 20e3
T_END = 140e-6


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    d = measure.read_wrdata(folder / "main.dat")
    t = d[next(iter(d))]
    cols = {k.lower(): v for k, v in d.items()}
    outp, outn, inp, inn, vocm = (cols[k] for k in ("outp", "outn", "inp", "inn", "vocm"))
    g = measure.gain(t, inp - inn, outp - outn, F0, 1)
    last = t >= T_END - 1 / F0
    if last.sum() < 10:
        raise measure.MeasureError("main.dat: fewer than 10 points in the last period")
    cm_err = abs(((outp + outn) / 2 - vocm)[last].mean())
    print(f"gain = {g:.6g}")
    print(f"gain_err_pct = {abs(g / 4 - 1) * 100:.6g}")
    print(f"vocm_err_mv = {cm_err * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (measure.MeasureError, KeyError, OSError) as e:
        print(f"post_main: {e}", file=sys.stderr)
        sys.exit(1)
