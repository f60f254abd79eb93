#!/usr/bin/env python3
"""Post script of benches/noise.sp: output noise 100 Hz..1 MHz and dynamic range.

Reads from $SIGNOFF_DIR (or the folder given as the first argument):
  noise_op.dat  "vdd outp outn vocm" and one line of values (the .op the noise used)
  noise.dat     wrdata of the noise1 plot ('all'): frequency, onoise_spectrum and
                every noise source's own spectrum (V/sqrt(Hz)), flicker ones
                named *1overf (MOS '.1overf', resistors '_1overf')
Prints
  noise_uv   = sqrt(integral of onoise_spectrum^2 over 100 Hz..1 MHz), uV rms
  dr_db      = 20 log10((1.6 / 2 / sqrt 2) / noise)
  flicker_uv = the integral of the sum of the *1overf spectra squared, uV rms
  white_uv   = sqrt(noise_uv^2 - flicker_uv^2): every other noise (thermal, shot)
The integral is made here, once (trapezoid, measure.noise_rms); ngspice's own
onoise_total is not used. Fails (exit 1) when the operating point is not one
of a working amplifier (output CM more than 20 mV from VOCM, or an output
within 0.2 V of a rail), when no flicker source is found, or when the sources'
spectra do not add up to onoise_spectrum within 1 %.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

F_LO, F_HI = 100.0, 1e6
FULL_SCALE_VPPD = 1.6
CM_TOL = 0.020
RAIL_MARGIN = 0.2


def check_op(path):
    d = measure.read_wrdata(path)
    vdd, outp, outn, vocm = (float(measure.column(d, n, str(path))[0])
                             for n in ("vdd", "outp", "outn", "vocm"))
    cm = (outp + outn) / 2
    if abs(cm - vocm) > CM_TOL:
        raise measure.MeasureError(f"{path}: output CM {cm:.4f} V is {abs(cm - vocm) * 1e3:.1f} mV "
                                   f"from VOCM {vocm:.4f} V: not a working operating point")
    for name, v in (("OUTP", outp), ("OUTN", outn)):
        if not RAIL_MARGIN < v < vdd - RAIL_MARGIN:
            raise measure.MeasureError(f"{path}: {name} = {v:.4f} V, within {RAIL_MARGIN} V of a rail")


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    check_op(folder / "noise_op.dat")
    path = folder / "noise.dat"
    d = measure.read_wrdata(path)
    f = measure.scale(d)
    total = measure.column(d, "onoise_spectrum", str(path))
    flicker_names = [n for n in d if n.startswith("onoise") and n.endswith("1overf")]
    if not flicker_names:
        raise measure.MeasureError(f"{path}: no *1overf noise source (written without pts_per_summary?)")
    # each source's own spectrum: names with no component suffix, i.e. whose
    # components (NAME.xxx or NAME_xxx) are also present
    sources = [n for n in d if n.startswith("onoise") and n != "onoise_spectrum"
               and any(m.startswith(n + ".") or m.startswith(n + "_") for m in d if m != n)]
    s_sum = sum(d[n] ** 2 for n in sources)
    dev = np.max(np.abs(np.sqrt(s_sum) / total - 1))
    if dev > 0.01:
        raise measure.MeasureError(f"{path}: the sources' spectra add up to onoise_spectrum only "
                                   f"within {dev * 100:.1f} %")
    flicker_density = np.sqrt(sum(d[n] ** 2 for n in flicker_names))
    noise = measure.noise_rms(f, total, F_LO, F_HI)
    flicker = measure.noise_rms(f, flicker_density, F_LO, F_HI)
    white = math.sqrt(max(noise ** 2 - flicker ** 2, 0.0))
    print(f"noise_uv = {noise * 1e6:.6g}")
    print(f"dr_db = {measure.dr_db(FULL_SCALE_VPPD, noise):.6g}")
    print(f"flicker_uv = {flicker * 1e6:.6g}")
    print(f"white_uv = {white * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except measure.MeasureError as e:
        print(f"post_noise: error: {e}", file=sys.stderr)
        sys.exit(1)
