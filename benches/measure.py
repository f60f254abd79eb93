#!/usr/bin/env python3
# ============================================================================
# measure.py
# Measurements of the hailin benches
# ============================================================================
import argparse
import math
import sys

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made from its input."""


# --------------------------------------------------------------------- input

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    The first line holds the names: the scale (time, frequency, ...) and then
    one name per column, where a complex vector is written as two columns of
    the same name (real, imaginary); a later column equal to an earlier one
    of the same name (the scale again, from 'wrdata FILE all') is dropped. Returns a dict from the lower-cased name
    to a numpy array (complex for such a pair), in file order. Raises
    MeasureError on a missing or empty file, a line of another length, a
    field that is not a number, a non-finite value, or a file with no data.
    """
    try:
        with open(path, "r") as fh:
            lines = fh.read().splitlines()
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read: {exc.strerror or exc}") from None
    lines = [ln for ln in lines if ln.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = [n.lower() for n in lines[0].split()]
    if not names:
        raise MeasureError(f"{path}: no column names")
    for n in names:
        if _is_number(n):
            raise MeasureError(f"{path}: first line holds numbers, not names "
                               "(write with 'set wr_vecnames')")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{k}: {len(fields)} fields, header names {len(names)}")
        try:
            vals = [float(x) for x in fields]
        except ValueError:
            raise MeasureError(f"{path}:{k}: not a number: {ln.strip()[:60]!r}") from None
        rows.append(vals)
    if not rows:
        raise MeasureError(f"{path}: header only, no data")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        bad = int(np.argwhere(~np.isfinite(data))[0][0]) + 2
        raise MeasureError(f"{path}:{bad}: non-finite value")
    out = {}
    i = 0
    while i < len(names):
        name = names[i]
        if i + 1 < len(names) and names[i + 1] == name and i > 0:
            col = data[:, i] + 1j * data[:, i + 1]
            i += 2
        else:
            col = data[:, i]
            i += 1
        if name in out:
            # 'wrdata FILE all' repeats the scale as a column: an identical copy is dropped
            if np.array_equal(out[name], col):
                continue
            raise MeasureError(f"{path}: column {name!r} appears twice with other values")
        out[name] = col
    return out


def column(data, name, path="data"):
    """One column of read_wrdata's dict, by case-insensitive name."""
    key = name.lower()
    if key not in data:
        raise MeasureError(f"{path}: no column {name!r} (have: {', '.join(data)})")
    return data[key]


def scale(data):
    """The scale column (the first one) of read_wrdata's dict."""
    return next(iter(data.values()))


def _is_number(s):
    try:
        float(s)
        return True
    except ValueError:
        return False


def _vec(x, name, n_min=2, complex_ok=False):
    try:
        a = np.asarray(x, dtype=complex if complex_ok else float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not numbers") from None
    if a.ndim != 1:
        raise MeasureError(f"{name}: not a one-dimensional record")
    if a.size < n_min:
        raise MeasureError(f"{name}: {a.size} points, need at least {n_min}")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name}: non-finite value")
    return a


def _num(x, name, positive=False):
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number: {x!r}") from None
    if not math.isfinite(v):
        raise MeasureError(f"{name}: non-finite ({v})")
    if positive and not v > 0:
        raise MeasureError(f"{name}: must be > 0, got {v}")
    return v


def _time_grid(t, name="t"):
    t = _vec(t, name)
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{name}: not strictly increasing")
    return t


# ----------------------------------------------------------- periodic signals

SAMPLES_PER_PERIOD = 1024
LEAK_MAX = 0.01     # share of the AC power allowed between harmonic bins


def _interp_cubic(t, v, tq):
    """Local cubic (4-point Lagrange) interpolation on a non-uniform grid.

    Error O(h^4): linear interpolation of a simulator's record (O(h^2)) would
    put its own distortion near -100 dBc at 1000 points a period.
    """
    n = t.size
    if n < 4:
        return np.interp(tq, t, v)
    i = np.searchsorted(t, tq, side="right") - 2
    i = np.clip(i, 0, n - 4)
    x = [t[i + k] for k in range(4)]
    y = [v[i + k] for k in range(4)]
    out = np.zeros_like(tq, dtype=float)
    for a in range(4):
        w = np.ones_like(tq, dtype=float)
        for b in range(4):
            if b != a:
                w *= (tq - x[b]) / (x[a] - x[b])
        out += w * y[a]
    return out


def _fundamentals(t, v, f0, n_periods, nharm):
    """Complex amplitudes of harmonics 1..nharm over the last whole periods."""
    t = _time_grid(t)
    v = _vec(v, "v")
    if v.size != t.size:
        raise MeasureError(f"t and v differ in length ({t.size}, {v.size})")
    f0 = _num(f0, "f0", positive=True)
    if int(n_periods) != n_periods or n_periods < 1:
        raise MeasureError(f"n_periods must be a whole number >= 1, got {n_periods}")
    n_periods = int(n_periods)
    if int(nharm) != nharm or nharm < 1:
        raise MeasureError(f"nharm must be a whole number >= 1, got {nharm}")
    nharm = int(nharm)
    m = max(SAMPLES_PER_PERIOD, 8 * nharm)
    t_end = t[-1]
    t_start = t_end - n_periods / f0
    span = t_end - t[0]
    if t_start < t[0] - 1e-9 * span:
        raise MeasureError(f"record too short: {span:.4g} s holds fewer than "
                           f"{n_periods} periods of {f0:.4g} Hz")
    # the simulator's points in the window: at least 8 a period, or the
    # resampled record would be invented between them
    inside = np.count_nonzero(t >= t_start)
    if inside < 8 * n_periods:
        raise MeasureError(f"only {inside} points in {n_periods} periods: record too coarse")
    n = n_periods * m
    # whole periods, end point excluded: bin n_periods * k is harmonic k exactly
    tq = t_start + np.arange(n) * (t_end - t_start) / n
    tq[0] = max(tq[0], t[0])
    vq = _interp_cubic(t, v, tq)
    spec = np.fft.rfft(vq) / n
    # whole periods of a steady signal put all its power on harmonic bins; a
    # wrong f0 or a record still moving leaks between them (no window helps)
    power = np.abs(spec[1:]) ** 2
    on_harm = np.abs(spec[n_periods::n_periods]) ** 2
    leak = float(np.sum(power) - np.sum(on_harm))
    if np.sum(power) > 0 and leak > LEAK_MAX * float(np.sum(power)):
        raise MeasureError(f"{leak / np.sum(power):.1%} of the power lies between the harmonics "
                           f"of {f0:.6g} Hz: not whole periods of a steady signal at f0")
    amps = np.array([2.0 * spec[k * n_periods] for k in range(1, nharm + 1)])
    return amps, vq, n_periods, m


def harmonics(t, v, f0, n_periods, nharm=9):
    """Amplitudes of the fundamental and its harmonics, in the units of v.

    Uses the last n_periods whole periods of f0 before the record's end,
    resampled uniformly (1024 points a period, local cubic interpolation:
    the simulator's step is not uniform) and one DFT whose bins fall exactly
    on the harmonics, so no window is needed; that this holds is checked:
    more than 1 % of the AC power between the harmonic bins (wrong f0, a
    record still drifting) raises MeasureError. Returns (h1, amps) with
    amps[k-1] the amplitude of harmonic k, k = 1..nharm (amps[0] == h1).
    """
    amps, _, _, _ = _fundamentals(t, v, f0, n_periods, nharm)
    mags = [float(abs(a)) for a in amps]
    if not mags[0] > 0:
        raise MeasureError("no fundamental (zero amplitude at f0)")
    return mags[0], mags


def phasors(t, v, f0, n_periods, nharm=3):
    """Complex amplitudes of harmonics 1..nharm, as harmonics() reads them.

    v = sum A_k cos(k w t + phi_k) gives A_k exp(j phi_k), with t measured
    from the start of the record's last n_periods whole periods.
    """
    amps, _, _, _ = _fundamentals(t, v, f0, n_periods, nharm)
    if not abs(amps[0]) > 0:
        raise MeasureError("no fundamental (zero amplitude at f0)")
    return amps


def period_mismatch(t, v, f0, n_periods):
    """Largest change between the last period and the one before, over h1.

    The DFT assumes a record of whole periods of a steady signal; a record
    still drifting or ringing leaks into every bin. The benches print this
    so a figure from an unsettled record can be seen (the DFT itself holds
    regardless). Needs n_periods >= 2.
    """
    if n_periods < 2:
        raise MeasureError("period_mismatch needs at least 2 periods")
    amps, vq, n_p, m = _fundamentals(t, v, f0, n_periods, 1)
    last = vq[-m:]
    prev = vq[-2 * m:-m]
    return float(np.max(np.abs(last - prev)) / abs(amps[0]))


def thd_from_amps(amps):
    """20 log10(sqrt(sum h_k^2, k >= 2) / h1) from a list amps[0] = h1."""
    if len(amps) < 2:
        raise MeasureError("thd needs the fundamental and at least one harmonic")
    h1 = _num(amps[0], "h1", positive=True)
    rest = np.array([_num(a, "harmonic") for a in amps[1:]])
    power = float(np.sum(rest ** 2))
    if not power > 0:
        raise MeasureError("no harmonic content at all (exactly zero): not a simulated record")
    return 10.0 * math.log10(power) - 20.0 * math.log10(h1)


def thd_dbc(t, v, f0, n_periods, nharm=9):
    """Total harmonic distortion, 20 log10(sqrt(sum h_k^2, k = 2..nharm) / h1), dBc."""
    _, amps = harmonics(t, v, f0, n_periods, nharm)
    return thd_from_amps(amps)


def gain(t, vin, vout, f0, n_periods, max_phase_deg=60.0):
    """Signed gain of the fundamental from vin to vout.

    Ratio of the fundamentals' amplitudes, with the sign of the in-phase
    part: negative when vout is inverted (a 180 deg swap). The phase of the
    ratio must lie within max_phase_deg of 0 or 180 deg, or the sign would
    be a guess: MeasureError. See gain_phase() for magnitude and phase.
    """
    mag, ph = gain_phase(t, vin, vout, f0, n_periods)
    dev = min(abs(ph), 180.0 - abs(ph))
    if dev > max_phase_deg:
        raise MeasureError(f"phase {ph:.1f} deg is {dev:.1f} deg from 0 or 180: sign undefined")
    return mag if abs(ph) < 90.0 else -mag


def gain_phase(t, vin, vout, f0, n_periods):
    """(|vout/vin|, phase in degrees in (-180, 180]) of the fundamentals."""
    ai, _, _, _ = _fundamentals(t, vin, f0, n_periods, 1)
    ao, _, _, _ = _fundamentals(t, vout, f0, n_periods, 1)
    if not abs(ai[0]) > 0:
        raise MeasureError("input has no fundamental")
    r = ao[0] / ai[0]
    return float(abs(r)), float(np.degrees(np.angle(r)))


# ------------------------------------------------------------------ settling

def settle_time(t, v, t0, band):
    """Time from t0 to the last exit of |v - v_final| from band (into it).

    v_final is the time-weighted mean of v over the last 2 % of the record.
    The crossing is interpolated linearly between the simulator's points.
    Raises MeasureError when v is outside the band at the record's end or
    settles only inside the final-value window (record too short), and when
    v never leaves the band after t0 (no step to time).
    """
    t = _time_grid(t)
    v = _vec(v, "v")
    if v.size != t.size:
        raise MeasureError(f"t and v differ in length ({t.size}, {v.size})")
    t0 = _num(t0, "t0")
    band = _num(band, "band", positive=True)
    if not t[0] <= t0 < t[-1]:
        raise MeasureError(f"t0 = {t0:.4g} outside the record [{t[0]:.4g}, {t[-1]:.4g}]")
    span = t[-1] - t[0]
    tw = t[-1] - 0.02 * span
    sel = t >= tw
    tt = np.concatenate(([tw], t[sel]))
    vv = np.concatenate(([np.interp(tw, t, v)], v[sel]))
    v_final = float(np.trapezoid(vv, tt) / (tt[-1] - tt[0])) if hasattr(np, "trapezoid") \
        else float(np.trapz(vv, tt) / (tt[-1] - tt[0]))
    err = np.abs(v - v_final)
    after = t >= t0
    out = np.nonzero(after & (err > band))[0]
    if out.size == 0:
        raise MeasureError(f"v never leaves +/-{band:.3g} of its final value after t0: no step")
    i = int(out[-1])
    if i == t.size - 1:
        raise MeasureError(f"not settled: |v - v_final| > {band:.3g} at the record's end")
    # crossing between point i (outside) and i+1 (inside)
    edge = v_final + band if v[i] > v_final else v_final - band
    frac = (v[i] - edge) / (v[i] - v[i + 1])
    t_exit = t[i] + frac * (t[i + 1] - t[i])
    if t_exit >= tw:
        raise MeasureError("settles only inside the final-value window (last 2 %): record too short")
    return float(max(t_exit, t0) - t0)


def power_up_time(t, v, ref, t0, t_end, band):
    """Time from t0 to the last exit of |v - ref| from band within [t0, t_end].

    ref is a number or a record on the same grid (a reference pin). Zero when
    v is inside the band from t0 on. Raises MeasureError when v is still
    outside the band at t_end, or the window holds fewer than 2 points.
    """
    t = _time_grid(t)
    v = _vec(v, "v")
    if v.size != t.size:
        raise MeasureError(f"t and v differ in length ({t.size}, {v.size})")
    r = np.broadcast_to(np.asarray(ref, dtype=float), t.shape) if np.ndim(ref) == 0 \
        else _vec(ref, "ref")
    if r.size != t.size:
        raise MeasureError(f"t and ref differ in length ({t.size}, {r.size})")
    t0 = _num(t0, "t0")
    t_end = _num(t_end, "t_end")
    band = _num(band, "band", positive=True)
    inside = (t >= t0) & (t <= t_end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than 2 points between t0 = {t0:.4g} and t_end = {t_end:.4g}")
    err = v - r
    idx = np.nonzero(inside)[0]
    out = idx[np.abs(err[idx]) > band]
    if out.size == 0:
        return 0.0
    i = int(out[-1])
    if i == idx[-1]:
        raise MeasureError(f"|v - ref| = {abs(err[i]):.3g} > {band:.3g} at t_end = {t_end:.4g}: not settled")
    edge = band if err[i] > 0 else -band
    frac = (err[i] - edge) / (err[i] - err[i + 1])
    return float(t[i] + frac * (t[i + 1] - t[i]) - t0)


# ----------------------------------------------------------------- stability

def phase_margin(f, re, im):
    """(pm_deg, ugf_hz) of a loop gain T(f) = re + j im.

    T is the loop gain whose phase is near 0 deg at low frequency for
    negative feedback (measured as -v(return)/v(drive)). PM = 180 deg plus
    the unwrapped phase where |T| falls through 1, with log|T| and the phase
    interpolated linearly in log f. With several crossings the smallest
    margin is returned with its frequency. Raises MeasureError when |T|
    starts at or below 1, never crosses 1, or the phase at the first point
    lies outside (-135, 45) deg (an inverted T, wrong sign convention).
    """
    f = _time_grid(f, "f")
    if f[0] <= 0:
        raise MeasureError("f must be > 0 (log interpolation)")
    re = _vec(re, "re")
    im = _vec(im, "im")
    if not (re.size == im.size == f.size):
        raise MeasureError(f"f, re, im differ in length ({f.size}, {re.size}, {im.size})")
    T = re + 1j * im
    mag = np.abs(T)
    if np.any(mag == 0):
        raise MeasureError("|T| is zero at some frequency")
    ph = np.degrees(np.unwrap(np.angle(T)))
    p0 = ph[0]
    if not -135.0 < p0 < 45.0:
        raise MeasureError(f"loop gain phase starts at {p0:.1f} deg, not near 0: "
                           "T must be -v(return)/v(drive) for negative feedback")
    if mag[0] <= 1.0:
        raise MeasureError(f"|T| starts at {mag[0]:.4g} <= 1: no loop gain to cross")
    lm = np.log(mag)
    lf = np.log(f)
    cross = np.nonzero((lm[:-1] > 0) & (lm[1:] <= 0))[0]
    if cross.size == 0:
        raise MeasureError(f"|T| never falls to 1 up to {f[-1]:.4g} Hz (ends at {mag[-1]:.4g})")
    best = None
    for i in cross:
        a = lm[i] / (lm[i] - lm[i + 1])
        lfc = lf[i] + a * (lf[i + 1] - lf[i])
        phc = ph[i] + a * (ph[i + 1] - ph[i])
        pm = 180.0 + phc
        if best is None or pm < best[0]:
            best = (float(pm), float(math.exp(lfc)))
    return best


# --------------------------------------------------------------------- noise

def noise_rms(f, density, f_lo, f_hi):
    """sqrt of the integral of density^2 over [f_lo, f_hi] (density in V/sqrt(Hz)).

    Trapezoid rule on density^2 at the given points; at the band edges
    density^2 is interpolated linearly in f. The band must lie inside the
    record.
    """
    f = _time_grid(f, "f")
    d = _vec(density, "density")
    if d.size != f.size:
        raise MeasureError(f"f and density differ in length ({f.size}, {d.size})")
    if np.any(d < 0):
        raise MeasureError("negative noise density")
    f_lo = _num(f_lo, "f_lo")
    f_hi = _num(f_hi, "f_hi")
    if not f_lo < f_hi:
        raise MeasureError(f"empty band [{f_lo:.4g}, {f_hi:.4g}]")
    tol = 1e-9 * (f[-1] - f[0])
    if f_lo < f[0] - tol or f_hi > f[-1] + tol:
        raise MeasureError(f"band [{f_lo:.4g}, {f_hi:.4g}] Hz not inside the record "
                           f"[{f[0]:.4g}, {f[-1]:.4g}]")
    f_lo = max(f_lo, f[0])
    f_hi = min(f_hi, f[-1])
    s = d ** 2
    inner = (f > f_lo) & (f < f_hi)
    ff = np.concatenate(([f_lo], f[inner], [f_hi]))
    ss = np.concatenate(([np.interp(f_lo, f, s)], s[inner], [np.interp(f_hi, f, s)]))
    power = float(np.sum(0.5 * (ss[1:] + ss[:-1]) * np.diff(ff)))
    return math.sqrt(power)


def dr_db(full_scale_vppd, noise_rms_v):
    """20 log10((vppd / 2 / sqrt 2) / noise_rms): full-scale sine rms over noise."""
    vppd = _num(full_scale_vppd, "full_scale_vppd", positive=True)
    n = _num(noise_rms_v, "noise_rms", positive=True)
    return 20.0 * math.log10(vppd / 2.0 / math.sqrt(2.0) / n)


def sigma(values):
    """Sample standard deviation (n - 1) of at least 2 values."""
    a = _vec(values, "values", n_min=2)
    return float(np.std(a, ddof=1))


# -------------------------------------------------------------- command line

def _fmt(x):
    return f"{x:.6g}"


def main(argv=None):
    p = argparse.ArgumentParser(prog="measure.py", description="measurements of the hailin benches")
    sub = p.add_subparsers(dest="cmd", required=True)
    a = sub.add_parser("thd", help="thd_dbc and the fundamental of a column")
    a.add_argument("file")
    a.add_argument("--f0", type=float, required=True)
    a.add_argument("--periods", type=int, default=2)
    a.add_argument("--nharm", type=int, default=9)
    a.add_argument("--col", required=True)
    a = sub.add_parser("gain", help="signed gain of the fundamental")
    a.add_argument("file")
    a.add_argument("--f0", type=float, required=True)
    a.add_argument("--periods", type=int, default=1)
    a.add_argument("--in", dest="vin", required=True)
    a.add_argument("--out", dest="vout", required=True)
    a = sub.add_parser("settle", help="settling time from t0 into a band")
    a.add_argument("file")
    a.add_argument("--t0", type=float, required=True)
    a.add_argument("--band", type=float, required=True)
    a.add_argument("--col", required=True)
    a = sub.add_parser("pm", help="phase margin of a complex loop-gain column")
    a.add_argument("file")
    a.add_argument("--col", required=True)
    a = sub.add_parser("noise", help="rms noise over a band, and the dynamic range")
    a.add_argument("file")
    a.add_argument("--flo", type=float, required=True)
    a.add_argument("--fhi", type=float, required=True)
    a.add_argument("--col", required=True)
    a.add_argument("--fs-vppd", type=float, default=None)
    args = p.parse_args(argv)
    try:
        data = read_wrdata(args.file)
        x = scale(data)
        if args.cmd == "thd":
            v = column(data, args.col, args.file)
            h1, amps = harmonics(x, v, args.f0, args.periods, args.nharm)
            print(f"thd_dbc = {_fmt(thd_from_amps(amps))}")
            print(f"h1 = {_fmt(h1)}")
        elif args.cmd == "gain":
            g = gain(x, column(data, args.vin, args.file), column(data, args.vout, args.file),
                     args.f0, args.periods)
            print(f"gain = {_fmt(g)}")
        elif args.cmd == "settle":
            ts = settle_time(x, column(data, args.col, args.file), args.t0, args.band)
            print(f"t_settle_ns = {_fmt(ts * 1e9)}")
        elif args.cmd == "pm":
            T = column(data, args.col, args.file)
            if not np.iscomplexobj(T):
                raise MeasureError(f"{args.file}: column {args.col!r} is not complex")
            pm, ugf = phase_margin(np.real(x), T.real, T.imag)
            print(f"pm_deg = {_fmt(pm)}")
            print(f"ugf_mhz = {_fmt(ugf / 1e6)}")
        elif args.cmd == "noise":
            d = column(data, args.col, args.file)
            n = noise_rms(np.real(x), np.abs(d), args.flo, args.fhi)
            print(f"noise_uv = {_fmt(n * 1e6)}")
            if args.fs_vppd is not None:
                print(f"dr_db = {_fmt(dr_db(args.fs_vppd, n))}")
    except MeasureError as exc:
        print(f"measure.py {args.cmd}: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
