#!/usr/bin/env python3
# ============================================================================
# fit.py
# Model parameters from block benches, and model against transistors
# ============================================================================
# The command bench `model` runs this at one corner and setting: every deck
# is simulated through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in its own folder
# under $SIGNOFF_DIR, the parameter file is written there, and the model runs
# in Icarus beside it. The full setting also fits and compares distortion.
import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import run_model  # noqa: E402
from linear import Linear  # noqa: E402

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------
SOURCE_OHM       = 1000.0            # bench source, each side
LOAD_F           = 2e-12             # bench load, each output
FIT_BAND_HZ      = (1e3, 5e7)        # AC points that the capacitances are fitted to
LOW_HZ           = 10.0              # below every pole: gm and gain read here
DISTORTION_HZ    = 20e3
DISTORTION_VPPD  = (0.2, 0.4, 0.8, 1.2, 1.6, 2.0, 2.4)   # open-loop runs that the odd terms are fitted to
ODD_HARMONICS    = (3, 5, 7, 9)      # harmonics that the cubic and rail terms are fitted to
RAIL_V_RANGE     = (0.02, 1.0)       # search range of the rail term's voltage scale, V
WAVE_POINTS      = 256               # samples a period that the terms' harmonics are read on
STEP_VSTEP       = 0.3               # fit_step: differential source step, V
STEP_UP_S        = 1e-6
STEP_DOWN_S      = 2e-6
SETTLE_VSTEP     = 0.15              # settle bench: differential source step, V
SETTLE_STEP_S    = 1e-6
SETTLE_EDGE_S    = 1e-9
SETTLE_BAND_V    = 1e-3              # 0.1 % of the 1 V step
BAND_CHECK_V     = (0.9e-3, 1.1e-3)
KICK_AT_S        = 0.5e-6            # kickback bench: sampling gates' edge
KICK_EDGE_S      = 1e-9
KICK_V           = 0.4               # precharge about VOCM
KICK_F           = 2e-12
KICK_END_S       = 1.5e-6
WAKE_RELEASE_S   = 12e-6 + 5e-9      # fit_wake: PD's falling edge, 50 % point
WAKE_BAND_V      = 10e-3
SWING_SOURCE_V   = 1.0               # fit_swing: each sweep's end, 0.1 V apart
SWING_LEVELS     = 11
JOBS             = int(os.environ.get("HAILIN_FIT_JOBS", "3"))   # decks side by side
# THD compared with the transistors: (tag, f0, output Vppd, tmax, figure), 2500
# steps a period (1000 at 1 MHz). Each figure is the worst |difference| of its
# group, and each group bounds one stretch of the model's sweeps: frequency at
# full scale up to 100 kHz, 1 MHz beyond it, amplitude at 20 kHz.
# The amplitude group holds every amplitude that the sweep against amplitude
# publishes, 1.6 Vppd being in the full-scale group.
THD_POINTS = (
    ("2k",       2e3, 1.6, 200e-9, "thd_diff_db"),
    ("20k",     20e3, 1.6,  20e-9, "thd_diff_db"),
    ("100k",   100e3, 1.6,   4e-9, "thd_diff_db"),
    ("1meg",     1e6, 1.6,   1e-9, "thd_hf_diff_db"),
    ("20k_0v2", 20e3, 0.2,  20e-9, "thd_amp_diff_db"),
    ("20k_0v4", 20e3, 0.4,  20e-9, "thd_amp_diff_db"),
    ("20k_0v8", 20e3, 0.8,  20e-9, "thd_amp_diff_db"),
    ("20k_1v2", 20e3, 1.2,  20e-9, "thd_amp_diff_db"),
    ("20k_2v0", 20e3, 2.0,  20e-9, "thd_amp_diff_db"),
    ("20k_2v4", 20e3, 2.4,  20e-9, "thd_amp_diff_db"),
)
THD_TDEL         = 10e-6             # thd bench: sine start, after the bias settles
THD_PERIODS      = 2
MODEL_SETTLE_S   = 5e-6              # model sine: start-up before the record

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class FitError(RuntimeError):
    """A block bench that failed or gave a figure the fit cannot use."""


# ---------------------------------------------------------------------------
# Running decks
# ---------------------------------------------------------------------------
def deck_body(path):
    """A deck's lines without its title and .end, includes made absolute."""
    lines = Path(path).read_text().splitlines()
    body = []
    for line in lines[1:]:
        word = line.strip().lower()
        if word == ".end":
            continue
        if word.startswith(".include"):
            target = line.split(None, 1)[1].strip().strip('"')
            if not os.path.isabs(target):
                target = str(ROOT / target)
            line = f'.include "{target}"'
        body.append(line)
    return body


def parse_figures(text):
    """name = number lines of an ngspice log."""
    figures = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name, value = parts[0].strip(), parts[1].strip()
        if not name.isidentifier():
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    return figures


def run_deck(deck, folder, header, netlist, params=None, needs=(), files=(), running=None):
    """Simulate deck in folder; return its printed figures, checking needs and files.

    running, a set, holds the ngspice process while it runs, so that a caller
    can stop it when another deck has failed.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    lines = [f"* {Path(deck).stem} at the fit's corner",
             f'.include "{header}"',
             f'.include "{netlist}"']
    lines += deck_body(ROOT / deck)
    # the corner's own .param lines again, after the deck's defaults (the last one wins)
    lines += [ln for ln in Path(header).read_text().splitlines() if ln.lower().startswith(".param")]
    for name, value in (params or {}).items():
        lines.append(f".param {name} = {value:.10g}")
    lines.append(".end")
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    for name in files:
        (folder / name).unlink(missing_ok=True)
    proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True)
    if running is not None:
        running.add(proc)
    try:
        out, err = proc.communicate()
    finally:
        if running is not None:
            running.discard(proc)
    done = subprocess.CompletedProcess(proc.args, proc.returncode, out, err)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [ln for ln in log.splitlines() if ln.lower().startswith("error")]
    if done.returncode != 0 or bad:
        raise FitError(f"{deck}: ngspice failed (exit {done.returncode}) in {folder}: "
                       + (bad[0] if bad else log.strip().splitlines()[-1] if log.strip() else ""))
    figures = parse_figures(log)
    missing = [n for n in needs if n not in figures]
    if missing:
        raise FitError(f"{deck}: printed no {', '.join(missing)} (see {folder / 'run.log'})")
    for name in files:
        if not (folder / name).is_file():
            raise FitError(f"{deck}: wrote no {name} in {folder}")
    return figures


def ac_columns(path, *names):
    data = measure.read_wrdata(path)
    f = measure.scale(data)
    return (f,) + tuple(np.asarray(measure.column(data, n, str(path)), dtype=complex) for n in names)


# ---------------------------------------------------------------------------
# Readings of the block benches
# ---------------------------------------------------------------------------
def low_frequency(f, y, f_max=LOW_HZ):
    """Median of a complex response over the points at or below f_max."""
    sel = f <= f_max
    if not np.any(sel):
        raise FitError(f"no AC point at or below {f_max:g} Hz")
    return complex(np.median(y[sel].real) + 1j * np.median(y[sel].imag))


def fit_capacitances(p, data, names=("cx_f", "c1_f", "c2_f", "cc_f", "rz_ohm"), rounds=40):
    """Gauss-Newton on log values: the model's AC responses against the benches'.

    data holds f and the five measured responses: open-loop v1/vx and vo/vx,
    stage 2's vo/v2 and short current per v2, and the network's vx/vfb.
    Returns (parameters, rms of the log error).
    """
    f = data["f"]
    sel = (f >= FIT_BAND_HZ[0]) & (f <= FIT_BAND_HZ[1])
    f = f[sel]
    measured = [data[k][sel] for k in ("a1", "ao", "a2", "y2", "hx")]

    def residual(x):
        q = dict(p)
        q.update({n: math.exp(v) for n, v in zip(names, x)})
        lin = Linear(q, SOURCE_OHM, LOAD_F)
        a1, ao = lin.open_loop(f)
        model = [a1, ao, lin.stage2(f), lin.stage2_short(f), lin.network(f)]
        r = np.concatenate([np.log(m / d) for m, d in zip(model, measured)])
        return np.concatenate([r.real, r.imag])

    x = np.log([p[n] for n in names])
    for _ in range(rounds):
        r = residual(x)
        jac = np.empty((r.size, x.size))
        for k in range(x.size):
            dx = np.zeros_like(x)
            dx[k] = 1e-6
            jac[:, k] = (residual(x + dx) - r) / 1e-6
        step = np.linalg.lstsq(jac, -r, rcond=None)[0]
        step = np.clip(step, -1.0, 1.0)
        x = x + step
        if np.max(np.abs(step)) < 1e-8:
            break
    else:
        raise FitError(f"the capacitance fit did not converge in {rounds} rounds")
    out = dict(p)
    out.update({n: math.exp(v) for n, v in zip(names, x)})
    return out, float(np.sqrt(np.mean(residual(x) ** 2)))


def slew_rates(t, vo, t_up, t_down):
    """(rise, fall) in V/s: the steepest slope of vo after each edge, both > 0."""
    t = np.asarray(t, dtype=float)
    vo = np.asarray(vo, dtype=float)
    slope = np.gradient(vo, t)
    up = (t > t_up) & (t < t_down)
    down = t > t_down
    if np.count_nonzero(up) < 3 or np.count_nonzero(down) < 3:
        raise FitError("the step record does not hold both edges")
    rise, fall = float(np.max(slope[up])), float(-np.min(slope[down]))
    if not (rise > 0 and fall > 0):
        raise FitError(f"the step record has no rising and falling edge (slopes {rise:.3g}, {-fall:.3g})")
    return rise, fall


def stage1_limits(v, i, gm1, rounds=60):
    """(i1_rise_a, i1_fall_a): I of I tanh(gm1 v / I) fitted to each half of
    stage 1's static curve, in least squares over every swept point.

    The curve is oriented by its slope at zero, so that positive v is the
    input that drives the output up.
    """
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    slope = np.gradient(i, v)[int(np.argmin(np.abs(v)))]
    if not (abs(slope) > 0 and np.any(v > 0) and np.any(v < 0)):
        raise FitError("stage 1's curve has no slope at zero or does not span both signs")
    i = (i - np.interp(0.0, v, i)) * np.sign(slope)
    limits = []
    for side in (v > 0, v < 0):
        vs, js = np.abs(v[side]), np.abs(i[side])
        if np.any(i[side] * np.sign(v[side]) <= 0):
            raise FitError("stage 1's curve changes sign away from zero")
        err = lambda big: float(np.sum((big * np.tanh(gm1 * vs / big) - js) ** 2))
        lo, hi = math.log(js.max()), math.log(10 * js.max())
        g = (math.sqrt(5) - 1) / 2
        for _ in range(rounds):
            a, b = hi - g * (hi - lo), lo + g * (hi - lo)
            if err(math.exp(a)) < err(math.exp(b)):
                hi = b
            else:
                lo = a
        limits.append(math.exp((lo + hi) / 2))
    return tuple(limits)


def swing_limits(vdd, up, down):
    """(out_headroom_v, out_floor_v, o1_limit_v) from the two DC sweeps.

    Each pin's highest and lowest level over both sweeps, averaged over the
    two pins; O1's limit is the smaller of its two extremes.
    """
    highs, lows, o1 = [], [], []
    for pin in ("v(outp)", "v(outn)"):
        both = np.concatenate([up[pin], down[pin]])
        highs.append(np.max(both))
        lows.append(np.min(both))
    o1 = [np.max(np.abs(data["v1"])) for data in (up, down)]
    headroom = vdd - float(np.mean(highs))
    floor = float(np.mean(lows))
    if not (0 < headroom < vdd / 2 and 0 < floor < vdd / 2):
        raise FitError(f"swing limits out of range: headroom {headroom:.3g} V, floor {floor:.3g} V")
    return headroom, floor, float(np.min(o1))


def odd_current(vo, g3, rail_g, rail_v):
    """Current that leaves the output node: g3 vo^3 + rail_g rail_v (sinh(vo / rail_v) - vo / rail_v)."""
    vo = np.asarray(vo, dtype=float)
    return g3 * vo ** 3 + rail_g * rail_v * (np.sinh(vo / rail_v) - vo / rail_v)


def output_nonlinearity(records, p, f0, harmonics=ODD_HARMONICS, periods=2):
    """(g3_s_per_v2, rail_g_s, rail_v) of the current odd_current() that leaves the output node.

    Each record is (t, vx, v1, vo) of an open-loop run at f0. At each odd
    harmonic k the output node's balance with the fitted linear elements
    leaves the nonlinear current
        I_k = -[gm2 V1 + (Gf + G2 + j k w c2) Vo + Gf Vx - Ycc (V1 - Vo)],
    and it is matched, in least squares, to the harmonics of each term on one
    period of vo rebuilt from its measured harmonics. Every harmonic is weighted by the model's closed-loop output
    impedance at its frequency, which carries it to the output, and each
    record by the size of its own weighted harmonics: every amplitude then
    counts by its relative error, as the THD compares it in dB, and a false
    null between the terms costs as much as a doubling. At a given rail_v the
    two conductances are linear; rail_v is searched on a log grid over
    RAIL_V_RANGE and refined by golden section. A rail term that comes out
    negative is left out (rail_g = 0).
    """
    lin = Linear(p, SOURCE_OHM, LOAD_F)
    z = np.abs(lin.output_impedance(np.array(harmonics) * f0))
    measured, waves = [], []
    for t, vx, v1, vo in records:
        nh = max(harmonics)
        ph = {name: measure.phasors(t, v, f0, periods, nh) for name, v in (("vx", vx), ("v1", v1), ("vo", vo))}
        i_k = []
        for k in harmonics:
            s = 2j * np.pi * k * f0
            y_cc = 1.0 / (p["rz_ohm"] + 1.0 / (s * p["cc_f"]))
            v1k, vok, vxk = ph["v1"][k - 1], ph["vo"][k - 1], ph["vx"][k - 1]
            i_k.append(-(p["gm2_s"] * v1k + (lin.g_f + lin.g2 + s * lin.c2_total) * vok + lin.g_f * vxk
                         - y_cc * (v1k - vok)))
        i_k = z * np.array(i_k)
        size = np.linalg.norm(i_k)
        # below 1e-12 of the swing a record holds only rounding
        if not size > 1e-12 * abs(ph["vo"][0]):
            raise FitError("an open-loop run carries no odd harmonic current")
        measured.append(i_k / size)
        # one period of vo from its own harmonics, so each term is read on a steady wave
        theta = 2 * np.pi * np.arange(WAVE_POINTS) / WAVE_POINTS
        wave = sum((ph["vo"][k - 1] * np.exp(1j * k * theta)).real for k in range(1, nh + 1))
        waves.append((wave, size))

    def basis(wave, rail_v):
        vo, size = wave
        cols = []
        for term in (vo ** 3, odd_current(vo, 0.0, 1.0, rail_v)):
            h = 2 * np.fft.rfft(term) / WAVE_POINTS
            cols.append(z * np.array([h[k] for k in harmonics]) / size)
        return np.array(cols).T

    def solve(rail_v):
        """(g3, rail_g, sum of squares) at this rail_v."""
        a = np.vstack([basis(w, rail_v) for w in waves])
        b = np.concatenate(measured)
        a, b = np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag])
        g = np.linalg.lstsq(a, b, rcond=None)[0]
        if not g[1] > 0:
            g = np.array([np.linalg.lstsq(a[:, :1], b, rcond=None)[0][0], 0.0])
        return float(g[0]), float(g[1]), float(np.sum((a @ g - b) ** 2))

    # log grid, then golden section between the best point's neighbours
    grid = np.geomspace(*RAIL_V_RANGE, 41)
    k = int(np.argmin([solve(v)[2] for v in grid]))
    lo, hi = math.log(grid[max(k - 1, 0)]), math.log(grid[min(k + 1, grid.size - 1)])
    gold = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        a, b = hi - gold * (hi - lo), lo + gold * (hi - lo)
        if solve(math.exp(a))[2] < solve(math.exp(b))[2]:
            hi = b
        else:
            lo = a
    rail_v = math.exp((lo + hi) / 2)
    g3, rail_g, _ = solve(rail_v)
    if not all(math.isfinite(x) for x in (g3, rail_g, rail_v)):
        raise FitError("the output nonlinearity fit gave a non-finite term")
    return g3, rail_g, rail_v


def cm_bandwidth(f, h):
    """Frequency where |vcm / vocm| first falls to 1/sqrt(2) of its low-frequency value."""
    mag = np.abs(h)
    target = mag[0] / math.sqrt(2.0)
    below = np.nonzero(mag < target)[0]
    if below.size == 0 or below[0] == 0:
        raise FitError("the CM response never falls 3 dB")
    i = int(below[0])
    a = (math.log(mag[i - 1]) - math.log(target)) / (math.log(mag[i - 1]) - math.log(mag[i]))
    return float(math.exp(math.log(f[i - 1]) + a * (math.log(f[i]) - math.log(f[i - 1]))))


def wake_time(t, cm_error, t_release, band=WAKE_BAND_V):
    """Time from t_release to the last exit of |cm_error| from band, 0 if it never leaves.

    Raises FitError when the error is outside the band at the record's end,
    or the release lies outside the record.
    """
    t = np.asarray(t, dtype=float)
    err = np.abs(np.asarray(cm_error, dtype=float))
    if t.size != err.size or t.size < 2 or not np.all(np.isfinite(err)):
        raise FitError("the wake-up record is empty, uneven or not finite")
    if not t[0] <= t_release < t[-1]:
        raise FitError(f"release at {t_release:.4g} s lies outside the record")
    out = np.nonzero((t >= t_release) & (err > band))[0]
    if out.size == 0:
        return 0.0
    i = int(out[-1])
    if i == t.size - 1:
        raise FitError(f"the output CM is {err[-1] * 1e3:.3g} mV from VOCM at the record's end: no wake-up")
    # crossing between point i (outside) and i+1 (inside)
    w = (err[i] - band) / (err[i] - err[i + 1])
    return float(t[i] + w * (t[i + 1] - t[i]) - t_release)


def loop_figures(p):
    """(pm_deg, ugf_hz, DC loop gain in dB) of the model's loop."""
    lin = Linear(p, SOURCE_OHM, LOAD_F)
    f = np.logspace(2, 9.5, 3001)
    t = lin.loop_gain(f)
    pm, ugf = measure.phase_margin(f, t.real, t.imag)
    return pm, ugf, 20 * math.log10(abs(lin.loop_gain([1e-3])[0]))


# ---------------------------------------------------------------------------
# The fit
# ---------------------------------------------------------------------------
class Decks:
    """Runs the fit's decks at one corner and setting, side by side where independent."""

    def __init__(self, work, header, netlist, lp, jobs=JOBS):
        self.work, self.header, self.netlist, self.lp = Path(work), header, netlist, lp
        self.pool = ThreadPoolExecutor(max_workers=max(1, jobs))
        self.running = set()

    def start(self, deck, folder=None, params=None, **kw):
        """A future of run_deck; deck is a path from the project's root."""
        folder = self.work / (folder or Path(deck).stem)
        return self.pool.submit(run_deck, deck, folder, self.header, self.netlist,
                                params={"lp": self.lp, **(params or {})}, running=self.running, **kw)

    def close(self, failed=False):
        """Wait for the decks; after a failure, stop those still running first.

        A deck whose operating point fails can iterate for many minutes, and
        its figures are of no use once the fit has failed.
        """
        if failed:
            for proc in list(self.running):
                proc.kill()
        self.pool.shutdown(wait=True, cancel_futures=True)


def fit(decks, vdd, distortion=True, extra=()):
    """Every parameter of the model at this corner and setting, and the figures that check them.

    extra holds (key, deck, kwargs) of transistor benches to start with the
    fit's own; their figures come back under their key. Without distortion,
    the odd terms are left at zero.
    """
    work = decks.work
    p, checks = {}, {}

    # ---- independent decks first ---------------------------------------------
    network = decks.start("model/fit_network.sp", needs=("rg_ohm", "rf_ohm", "rsh_ohm"))
    opened = decks.start("model/fit_open.sp", files=("open.dat", "short1.dat"))
    stage2 = decks.start("model/fit_stage2.sp", files=("stage2.dat", "short2.dat"))
    swing = decks.start("model/fit_swing.sp", needs=("o1_cm_v", "vx_cm_v", "vcmfb_v"),
                        files=("swing_up.dat", "swing_down.dat"))
    cm = decks.start("model/fit_cm.sp", files=("cm.dat",))
    step = decks.start("model/fit_step.sp", files=("step.dat",))
    wake = decks.start("model/fit_wake.sp", files=("wake.dat",))
    stb = decks.start("benches/stb_dm.sp", needs=("pm_deg", "ugf_mhz"))
    others = {key: decks.start(deck, **kw) for key, deck, kw in extra}

    # network
    fig = network.result()
    p.update({k: fig[k] for k in ("rg_ohm", "rf_ohm", "rsh_ohm")})

    # AC of the stages
    opened.result()
    stage2.result()
    f, vx, v1, vo, vfb = ac_columns(work / "fit_open" / "open.dat", "vx", "v1", "vo", "vfb")
    f1, vx1, isc1 = ac_columns(work / "fit_open" / "short1.dat", "vx", "isc")
    f2, v2, vo2 = ac_columns(work / "fit_stage2" / "stage2.dat", "v2", "vo")
    f3, v2s, isc2 = ac_columns(work / "fit_stage2" / "short2.dat", "v2", "isc")
    if not (np.array_equal(f, f1) and np.array_equal(f, f2) and np.array_equal(f, f3)):
        raise FitError("the AC runs do not share one frequency grid")
    data = {"f": f, "a1": v1 / vx, "ao": vo / vx, "a2": vo2 / v2, "y2": isc2 / v2s, "hx": vx / vfb}

    # odd terms of stage 2's output: open loop at 20 kHz, CM loop closed
    gain = float(np.interp(DISTORTION_HZ, f, np.abs(data["ao"])))
    runs = []
    if distortion:
        for vppd in DISTORTION_VPPD:
            folder = f"fit_distortion_{vppd:g}".replace(".", "v")
            runs.append((folder, decks.start("model/fit_distortion.sp", folder, files=("distortion.dat",),
                                             params={"vxpk": vppd / 4.0 / gain, "f0": DISTORTION_HZ})))

    # low-frequency gains
    p["gm1_s"] = -low_frequency(f, isc1 / vx1).real
    p["r1_ohm"] = abs(low_frequency(f, data["a1"])) / p["gm1_s"]
    p["gm2_s"] = -low_frequency(f, data["y2"]).real
    lin = Linear({**p, "cx_f": 1e-12, "c1_f": 1e-12, "c2_f": 1e-12, "cc_f": 3e-12, "rz_ohm": 1e3,
                  "r2_ohm": 1e5}, SOURCE_OHM, LOAD_F)
    g_sum = lin.g_in + lin.g_f + lin.g_sh
    g_out = p["gm2_s"] / abs(low_frequency(f, data["a2"]))
    p["r2_ohm"] = 1.0 / (g_out - lin.g_f * (1.0 - lin.g_f / g_sum))
    for name in ("gm1_s", "r1_ohm", "gm2_s", "r2_ohm"):
        if not p[name] > 0:
            raise FitError(f"{name} = {p[name]:.4g} from the AC runs: not positive")

    # poles: capacitances and Rz
    p.update({"cx_f": 2e-12, "c1_f": 1e-12, "c2_f": 1.5e-12, "cc_f": 3e-12, "rz_ohm": 1e3})
    p, checks["fit_rms_pct"] = fit_capacitances(p, data)
    checks["fit_rms_pct"] *= 100.0

    # common-mode loop
    cm.result()
    fc, hcm = ac_columns(work / "fit_cm" / "cm.dat", "vcm")
    p["cm_bw_hz"] = cm_bandwidth(fc, hcm)

    # swing limits
    levels = swing.result()
    p["out_headroom_v"], p["out_floor_v"], p["o1_limit_v"] = swing_limits(
        vdd, measure.read_wrdata(work / "fit_swing" / "swing_up.dat"),
        measure.read_wrdata(work / "fit_swing" / "swing_down.dat"))

    # stage 1's current limits: its static curve at the idle levels
    decks.start("model/fit_stage1.sp", files=("stage1.dat",),
                params={"o1cm": levels["o1_cm_v"], "vxcm": levels["vx_cm_v"],
                        "vcmfb": levels["vcmfb_v"]}).result()
    s1 = measure.read_wrdata(work / "fit_stage1" / "stage1.dat")
    p["i1_rise_a"], p["i1_fall_a"] = stage1_limits(measure.scale(s1), measure.column(s1, "iout"),
                                                   p["gm1_s"])

    # odd terms
    if distortion:
        records = []
        for folder, job in runs:
            job.result()
            rec = measure.read_wrdata(work / folder / "distortion.dat")
            records.append((measure.scale(rec),) + tuple(measure.column(rec, n) for n in ("vx", "v1", "vo")))
        p["g3_s_per_v2"], p["rail_g_s"], p["rail_v"] = output_nonlinearity(records, p, DISTORTION_HZ)
    else:
        # not fitted: both terms off, rail_v a placeholder
        p["g3_s_per_v2"], p["rail_g_s"], p["rail_v"] = 0.0, 0.0, 1.0

    # wake-up from power-down
    wake.result()
    wk = measure.read_wrdata(work / "fit_wake" / "wake.dat")
    p["wake_us"] = 1e6 * wake_time(measure.scale(wk), measure.column(wk, "cm"), WAKE_RELEASE_S)

    # slew of the transistors, for the model's to be compared with
    step.result()
    st = measure.read_wrdata(work / "fit_step" / "step.dat")
    rise, fall = slew_rates(measure.scale(st), measure.column(st, "vo"), STEP_UP_S, STEP_DOWN_S)
    checks["transistor_slew_rise_vus"], checks["transistor_slew_fall_vus"] = rise / 1e6, fall / 1e6

    # loop against stb_dm
    fig = stb.result()
    pm, ugf, t0 = loop_figures(p)
    checks.update({"pm_deg": pm, "ugf_mhz": ugf / 1e6, "loop_gain_db": t0,
                   "transistor_pm_deg": fig["pm_deg"], "transistor_ugf_mhz": fig["ugf_mhz"],
                   "pm_err_deg": pm - fig["pm_deg"],
                   "pm_match_deg": abs(pm - fig["pm_deg"]),
                   "ugf_err_pct": 100.0 * (ugf / 1e6 / fig["ugf_mhz"] - 1.0)})
    return p, checks, {key: job.result() for key, job in others.items()}


def model_slopes(path, work, build, lp):
    """(rise, fall) in V/s of the model on fit_step's two edges."""
    slopes = []
    for sign in (1.0, -1.0):
        t, outp, outn = run_model.run_step(build, path, Path(work) / "model_slew", vstep=sign * STEP_VSTEP,
                                           t_step_ns=STEP_UP_S * 1e9, t_end_ns=2000.0, lp=lp,
                                           params_lower=path)
        slope = np.gradient(np.asarray(outp) - np.asarray(outn), np.asarray(t))
        slopes.append(float(np.max(sign * slope[np.asarray(t) > STEP_UP_S])))
    return tuple(slopes)


def write_parameters(p, work, corner, lp, what):
    setting = "lower" if lp else "full"
    path = Path(work) / "hailin.params"
    lines = [f"hailin model parameters at corner {corner}, {setting} setting",
             f"written by model/fit.py ({what}) from its block benches"]
    if not (p["g3_s_per_v2"] or p["rail_g_s"]):
        lines.append("fitted for settling only: the cubic and rail terms are not fitted and stand at zero")
    run_model.write_params(path, p, lines)
    return path


# ---------------------------------------------------------------------------
# Model against transistors
# ---------------------------------------------------------------------------
def settle_times(t, vd, bands):
    t0 = SETTLE_STEP_S + SETTLE_EDGE_S / 2
    return [measure.settle_time(t, vd, t0, band) for band in bands]


def compare_settling(p_path, decks, build, settle_fig):
    """Model against the settle bench's run (settle_fig its printed figures)."""
    work = decks.work
    data = measure.read_wrdata(work / "settle" / "settle.dat")
    bands = (SETTLE_BAND_V,) + BAND_CHECK_V
    t_tr = settle_times(measure.scale(data), measure.column(data, "vd"), bands)
    t, outp, outn = run_model.run_step(build, p_path, work / "model_settle", vstep=SETTLE_VSTEP,
                                       t_step_ns=SETTLE_STEP_S * 1e9,
                                       t_edge_ns=SETTLE_EDGE_S * 1e9, t_end_ns=2500.0,
                                       lp=decks.lp, params_lower=p_path)
    t_mod = settle_times(t, np.asarray(outp) - np.asarray(outn), bands)
    return {
        "settle_ns": t_mod[0] * 1e9,
        "transistor_settle_ns": t_tr[0] * 1e9,
        "transistor_bench_settle_ns": settle_fig["t_settle_ns"],
        "settle_err_pct": 100.0 * abs(t_mod[0] / t_tr[0] - 1.0),
        "transistor_band_spread_pct": 100.0 * abs(t_tr[1] - t_tr[2]) / t_tr[0],
        "band_spread_pct": 100.0 * abs(t_mod[1] - t_mod[2]) / t_mod[0],
    }


def compare_kick(p_path, decks, build, kick_fig):
    """Model against the kickback bench: the same capacitors through the gate's resistance."""
    work = decks.work
    data = measure.read_wrdata(work / "kickback" / "kickback.dat")
    t0 = KICK_AT_S + KICK_EDGE_S / 2
    t_tr = measure.settle_time(measure.scale(data), measure.column(data, "vd"), t0, SETTLE_BAND_V)
    # the model's switch closes at once, at the gates' 50 % point
    t, outp, outn = run_model.run_kick(build, p_path, work / "model_kick", kick_ohm=kick_fig["ron_ohm"],
                                       kick_ns=t0 * 1e9, kick_v=KICK_V, kick_f=KICK_F,
                                       t_end_ns=KICK_END_S * 1e9, lp=decks.lp, params_lower=p_path)
    t_mod = measure.settle_time(t, np.asarray(outp) - np.asarray(outn), t0, SETTLE_BAND_V)
    return {"kick_ns": t_mod * 1e9, "transistor_kick_ns": t_tr * 1e9,
            "transistor_bench_kick_ns": kick_fig["kick_ns"], "kick_ron_ohm": kick_fig["ron_ohm"],
            "kick_err_pct": 100.0 * abs(t_mod / t_tr - 1.0)}


def compare_swing(p_path, decks, build, vdd):
    """Model against fit_swing's two DC sweeps, level by level.

    Returns the worst |model - transistor| differential output over both
    sweeps, and the worst relative error at the sweeps' ends, where both
    pins are at their limits.
    """
    work = decks.work
    worst_mv, end_pct, ends = 0.0, 0.0, []
    for name, sign in (("swing_up", 1.0), ("swing_down", -1.0)):
        tr = measure.read_wrdata(work / "fit_swing" / f"{name}.dat")
        src = np.asarray(measure.scale(tr), dtype=float)
        vo_tr = np.asarray(measure.column(tr, "v(outp)")) - np.asarray(measure.column(tr, "v(outn)"))
        vd, outp, outn = run_model.run_levels(build, p_path, work / f"model_{name}", vstart=0.0,
                                              vstop=sign * SWING_SOURCE_V, levels=SWING_LEVELS,
                                              vdd=vdd, lp=decks.lp, params_lower=p_path)
        vo_mod = np.asarray(outp) - np.asarray(outn)
        if src.size != vd.size or np.max(np.abs(src - vd)) > 1e-9:
            raise FitError(f"{name}: the model's source levels are not the sweep's")
        worst_mv = max(worst_mv, 1e3 * float(np.max(np.abs(vo_mod - vo_tr))))
        end_pct = max(end_pct, 100.0 * abs(vo_mod[-1] / vo_tr[-1] - 1.0))
        ends.append(vo_tr[-1])
    return {"swing_worst_mv": worst_mv, "swing_end_err_pct": end_pct,
            "transistor_swing_vppd": abs(ends[0] - ends[1])}


def thd_of(t, vd, f0, periods):
    h1, amps = measure.harmonics(t, vd, f0, periods, 9)
    return measure.thd_from_amps(amps), 2 * h1


def thd_benches():
    """(key, deck, kwargs) of the transistor THD runs, one a compared point."""
    out = []
    for tag, f0, vppd, tmax, _ in THD_POINTS:
        vpin = vppd / 4.0 / 4.0
        out.append((f"thd_{tag}", "benches/thd.sp",
                    {"folder": f"thd_{tag}", "files": ("thd.dat",),
                     "params": {"f0": f0, "vpin": vpin, "tmax": tmax, "tdel": THD_TDEL,
                                "tstop": THD_TDEL + (THD_PERIODS + 1) / f0}}))
    return out


def compare_thd(p, p_path, decks, build):
    """Model against each transistor THD run; the model's runs go side by side."""
    work = decks.work

    def model_point(point):
        tag, f0, vppd, _, _ = point
        vsrc = 2 * (vppd / 16.0) * (p["rg_ohm"] + SOURCE_OHM) / p["rg_ohm"]
        t, outp, outn = run_model.run_sine(build, p_path, work / f"model_thd_{tag}", vsrc_pk=vsrc,
                                           freq_hz=f0, periods=1, per_period=1024,
                                           settle_ns=MODEL_SETTLE_S * 1e9, lp=decks.lp,
                                           params_lower=p_path)
        return thd_of(t, np.asarray(outp) - np.asarray(outn), f0, 1)

    build.executable(p_path, p_path)
    with ThreadPoolExecutor(max_workers=max(1, JOBS)) as pool:
        runs = list(pool.map(model_point, THD_POINTS))
    out = {group: 0.0 for *_, group in THD_POINTS}
    for (tag, f0, vppd, tmax, group), (thd_mod, vppd_mod) in zip(THD_POINTS, runs):
        data = measure.read_wrdata(work / f"thd_{tag}" / "thd.dat")
        thd_tr, vppd_tr = thd_of(measure.scale(data), measure.column(data, "vod"), f0, THD_PERIODS)
        diff = thd_mod - thd_tr
        out[group] = max(out[group], abs(diff))
        out.update({f"thd_{tag}_dbc": thd_mod, f"transistor_thd_{tag}_dbc": thd_tr,
                    f"thd_diff_{tag}_db": diff, f"vppd_{tag}": vppd_mod,
                    f"transistor_vppd_{tag}": vppd_tr})
    return out


# ---------------------------------------------------------------------------
# Command bench
# ---------------------------------------------------------------------------
def environment():
    need = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [n for n in need if not os.environ.get(n)]
    if missing:
        raise FitError(f"not run by signoff: {', '.join(missing)} unset")
    lp = os.environ.get("SIGNOFF_LP", "0").strip()
    if lp not in ("0", "1"):
        raise FitError(f"SIGNOFF_LP = {lp!r}: the setting is 0 (full) or 1 (lower)")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
            os.environ["SIGNOFF_CORNER"], int(lp))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fit.py", description="The model's fit at the corner and "
                                     "setting that signoff gives, and the model against transistors")
    parser.parse_args(argv)
    work, header, netlist, vdd, corner, lp = environment()

    # Only the full setting has THD rows, so only it fits the odd terms; the
    # lower setting's file leaves them at zero.
    distortion = lp == 0
    extra = [("settle", "benches/settle.sp", {"needs": ("t_settle_ns",), "files": ("settle.dat",)}),
             ("kick", "benches/kickback.sp",
              {"needs": ("kick_ns", "ron_ohm"), "files": ("kickback.dat",)})]
    if distortion:
        extra += thd_benches()
    decks = Decks(work, header, netlist, lp)
    try:
        p, checks, figures = fit(decks, vdd, distortion=distortion, extra=extra)
    except BaseException:
        decks.close(failed=True)
        raise
    decks.close()
    build = run_model.compile_model(work / "icarus", source_ohm=SOURCE_OHM, load_f=LOAD_F)
    p_path = write_parameters(p, work, corner, lp, "bench model")
    rise, fall = model_slopes(p_path, work, build, lp)
    checks["slew_rise_vus"], checks["slew_fall_vus"] = rise / 1e6, fall / 1e6
    checks.update(compare_settling(p_path, decks, build, figures["settle"]))
    checks.update(compare_kick(p_path, decks, build, figures["kick"]))
    checks.update(compare_swing(p_path, decks, build, vdd))
    if distortion:
        checks.update(compare_thd(p, p_path, decks, build))

    for name, value in list(p.items()) + list(checks.items()):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitError, measure.MeasureError, run_model.ModelError) as exc:
        print(f"fit: error: {exc}", file=sys.stderr)
        sys.exit(1)
