#!/usr/bin/env python3
# ============================================================================
# fit.py
# Model parameters from block benches, and model against transistors
# ============================================================================
# The command benches `model` (settling) and `model_thd` (distortion) run
# this at one corner: every deck is simulated through $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST in its own folder under $SIGNOFF_DIR, the parameter file
# is written there, and the model runs in Icarus beside it.
import argparse
import math
import os
import subprocess
import sys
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
SOURCE_OHM     = 1000.0     # bench source, each side
LOAD_F         = 2e-12      # bench load, each output
FIT_BAND_HZ    = (1e3, 5e7) # AC points that the capacitances are fitted to
LOW_HZ         = 10.0       # below every pole: gm and gain read here
CUBIC_HZ       = 20e3
CUBIC_VPPD     = 1.6
STEP_VSTEP     = 0.3        # fit_step: differential source step, V
STEP_UP_S      = 1e-6
STEP_DOWN_S    = 2e-6
SETTLE_VSTEP   = 0.15       # settle bench: differential source step, V
SETTLE_STEP_S  = 1e-6
SETTLE_EDGE_S  = 1e-9
SETTLE_BAND_V  = 1e-3       # 0.1 % of the 1 V step
BAND_CHECK_V   = (0.9e-3, 1.1e-3)
SLEW_ROUNDS    = 4          # model runs that refine the slew currents
# THD compared with the transistors: (tag, f0, output Vppd, tmax), 2500 steps a
# period (1000 at 1 MHz). The points bound the model's sweeps; thd_diff_db is
# the worst at full scale, thd_amp_diff_db the worst of the other amplitudes.
THD_POINTS = (
    ("2k",      2e3, 1.6, 200e-9),
    ("20k",    20e3, 1.6,  20e-9),
    ("100k",  100e3, 1.6,   4e-9),
    ("1meg",    1e6, 1.6,   1e-9),
    ("20k_0v2", 20e3, 0.2,  20e-9),
    ("20k_2v4", 20e3, 2.4,  20e-9),
)
THD_TDEL       = 10e-6      # thd bench: sine start, after the bias settles
THD_FULL_SCALE_VPPD = 1.6   # frequency points; the others are amplitude points
THD_PERIODS    = 2
MODEL_SETTLE_S = 5e-6       # model sine: start-up before the record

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


def run_deck(deck, folder, header, netlist, params=None, needs=(), files=()):
    """Simulate deck in folder; return its printed figures, checking needs and files."""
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
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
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


def cubic_conductance(t, vo, f0, g_out):
    """g3 of i = -g3 vo^3 at the output, from the in-phase third harmonic of vo.

    A static output conductance g_out (1 + g3/g_out vo^2) driven to
    vo = V1 cos(wt) leaves -(g3 / g_out) V1^3 / 4 cos(3wt): compression
    (g3 > 0) puts the third harmonic in antiphase with the fundamental's cube.
    """
    amps = measure.phasors(t, vo, f0, 2, 3)
    h1, h3 = amps[0], amps[2]
    in_phase = (h3 * np.conj(h1) ** 3 / abs(h1) ** 3).real
    return -4.0 * g_out * in_phase / abs(h1) ** 3, abs(h1)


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
def fit(work, header, netlist, vdd):
    """Every parameter of the model at this corner, and the figures that check them."""
    work = Path(work)
    run = lambda deck, **kw: run_deck(f"model/{deck}.sp", work / deck, header, netlist, **kw)
    p, checks = {}, {}

    # network
    fig = run("fit_network", needs=("rg_ohm", "rf_ohm", "rsh_ohm"))
    p.update({k: fig[k] for k in ("rg_ohm", "rf_ohm", "rsh_ohm")})

    # AC of the stages
    run("fit_open", files=("open.dat", "short1.dat"))
    run("fit_stage2", files=("stage2.dat", "short2.dat"))
    f, vx, v1, vo, vfb = ac_columns(work / "fit_open" / "open.dat", "vx", "v1", "vo", "vfb")
    f1, vx1, isc1 = ac_columns(work / "fit_open" / "short1.dat", "vx", "isc")
    f2, v2, vo2 = ac_columns(work / "fit_stage2" / "stage2.dat", "v2", "vo")
    f3, v2s, isc2 = ac_columns(work / "fit_stage2" / "short2.dat", "v2", "isc")
    if not (np.array_equal(f, f1) and np.array_equal(f, f2) and np.array_equal(f, f3)):
        raise FitError("the AC runs do not share one frequency grid")
    data = {"f": f, "a1": v1 / vx, "ao": vo / vx, "a2": vo2 / v2, "y2": isc2 / v2s, "hx": vx / vfb}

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
    run("fit_cm", files=("cm.dat",))
    fc, hcm = ac_columns(work / "fit_cm" / "cm.dat", "vcm")
    p["cm_bw_hz"] = cm_bandwidth(fc, hcm)

    # swing limits
    run("fit_swing", files=("swing_up.dat", "swing_down.dat"))
    p["out_headroom_v"], p["out_floor_v"], p["o1_limit_v"] = swing_limits(
        vdd, measure.read_wrdata(work / "fit_swing" / "swing_up.dat"),
        measure.read_wrdata(work / "fit_swing" / "swing_down.dat"))

    # cubic term: stage 2 open loop at full swing
    a2_cubic = abs(np.interp(CUBIC_HZ, f, np.abs(data["a2"])))
    v2pk = CUBIC_VPPD / 4.0 / a2_cubic
    run("fit_cubic", params={"v2pk": v2pk, "f0": CUBIC_HZ}, files=("cubic.dat",))
    cub = measure.read_wrdata(work / "fit_cubic" / "cubic.dat")
    p["g3_s_per_v2"], checks["cubic_vo_pk"] = cubic_conductance(
        measure.scale(cub), measure.column(cub, "vo"), CUBIC_HZ, g_out)

    # slew: first guess from the steepest slopes, refined on the model below
    run("fit_step", files=("step.dat",))
    st = measure.read_wrdata(work / "fit_step" / "step.dat")
    rise, fall = slew_rates(measure.scale(st), measure.column(st, "vo"), STEP_UP_S, STEP_DOWN_S)
    checks["slew_rise_vus"], checks["slew_fall_vus"] = rise / 1e6, fall / 1e6
    p["i1_rise_a"], p["i1_fall_a"] = rise * p["cc_f"], fall * p["cc_f"]

    # loop against stb_dm
    fig = run_deck("benches/stb_dm.sp", work / "stb_dm", header, netlist, needs=("pm_deg", "ugf_mhz"))
    pm, ugf, t0 = loop_figures(p)
    checks.update({"pm_deg": pm, "ugf_mhz": ugf / 1e6, "loop_gain_db": t0,
                   "transistor_pm_deg": fig["pm_deg"], "transistor_ugf_mhz": fig["ugf_mhz"],
                   "pm_err_deg": pm - fig["pm_deg"],
                   "pm_match_deg": abs(pm - fig["pm_deg"]),
                   "ugf_err_pct": 100.0 * (ugf / 1e6 / fig["ugf_mhz"] - 1.0)})
    return p, checks


def model_slopes(path, work, vvp):
    """(rise, fall) in V/s of the model on fit_step's two edges."""
    slopes = []
    for sign in (1.0, -1.0):
        t, outp, outn = run_model.run_step(vvp, path, Path(work) / "model_slew", vstep=sign * STEP_VSTEP,
                                           t_step_ns=STEP_UP_S * 1e9, t_end_ns=2000.0)
        slope = np.gradient(np.asarray(outp) - np.asarray(outn), np.asarray(t))
        slopes.append(float(np.max(sign * slope[np.asarray(t) > STEP_UP_S])))
    return tuple(slopes)


def refine_slew(p, rise, fall, work, vvp, corner):
    """Scale i1_rise_a and i1_fall_a until the model's steepest slopes are the benches'."""
    for _ in range(SLEW_ROUNDS):
        path = write_parameters(p, work, corner)
        model_rise, model_fall = model_slopes(path, work, vvp)
        if abs(model_rise / rise - 1) < 0.002 and abs(model_fall / fall - 1) < 0.002:
            break
        p["i1_rise_a"] *= rise / model_rise
        p["i1_fall_a"] *= fall / model_fall
    path = write_parameters(p, work, corner)
    return path, model_slopes(path, work, vvp)


def write_parameters(p, work, corner):
    path = Path(work) / "hailin.params"
    run_model.write_params(path, p, [f"hailin model parameters at corner {corner}",
                                     "written by model/fit.py from its block benches"])
    return path


# ---------------------------------------------------------------------------
# Model against transistors
# ---------------------------------------------------------------------------
def settle_times(t, vd, bands):
    t0 = SETTLE_STEP_S + SETTLE_EDGE_S / 2
    return [measure.settle_time(t, vd, t0, band) for band in bands]


def compare_settling(p_path, work, header, netlist, vvp):
    fig = run_deck("benches/settle.sp", Path(work) / "settle", header, netlist,
                   needs=("t_settle_ns",), files=("settle.dat",))
    data = measure.read_wrdata(Path(work) / "settle" / "settle.dat")
    bands = (SETTLE_BAND_V,) + BAND_CHECK_V
    t_tr = settle_times(measure.scale(data), measure.column(data, "vd"), bands)
    t, outp, outn = run_model.run_step(vvp, p_path, Path(work) / "model_settle", vstep=SETTLE_VSTEP,
                                       t_step_ns=SETTLE_STEP_S * 1e9,
                                       t_edge_ns=SETTLE_EDGE_S * 1e9, t_end_ns=2500.0)
    t_mod = settle_times(t, np.asarray(outp) - np.asarray(outn), bands)
    return {
        "settle_ns": t_mod[0] * 1e9,
        "transistor_settle_ns": t_tr[0] * 1e9,
        "transistor_bench_settle_ns": fig["t_settle_ns"],
        "settle_err_pct": 100.0 * abs(t_mod[0] / t_tr[0] - 1.0),
        "transistor_band_spread_pct": 100.0 * abs(t_tr[1] - t_tr[2]) / t_tr[0],
        "band_spread_pct": 100.0 * abs(t_mod[1] - t_mod[2]) / t_mod[0],
    }


def thd_of(t, vd, f0, periods):
    h1, amps = measure.harmonics(t, vd, f0, periods, 9)
    return measure.thd_from_amps(amps), 2 * h1


def compare_thd(p, p_path, work, header, netlist, vvp):
    out, worst = {"thd_diff_db": 0.0, "thd_amp_diff_db": 0.0}, None
    for tag, f0, vppd, tmax in THD_POINTS:
        vpin = vppd / 4.0 / 4.0
        folder = Path(work) / f"thd_{tag}"
        run_deck("benches/thd.sp", folder, header, netlist, files=("thd.dat",),
                 params={"f0": f0, "vpin": vpin, "tmax": tmax, "tdel": THD_TDEL,
                         "tstop": THD_TDEL + (THD_PERIODS + 1) / f0})
        data = measure.read_wrdata(folder / "thd.dat")
        thd_tr, vppd_tr = thd_of(measure.scale(data), measure.column(data, "vod"), f0, THD_PERIODS)
        vsrc = 2 * vpin * (p["rg_ohm"] + SOURCE_OHM) / p["rg_ohm"]
        t, outp, outn = run_model.run_sine(vvp, p_path, Path(work) / f"model_thd_{tag}", vsrc_pk=vsrc,
                                           freq_hz=f0, periods=1, per_period=1024,
                                           settle_ns=MODEL_SETTLE_S * 1e9)
        thd_mod, vppd_mod = thd_of(t, np.asarray(outp) - np.asarray(outn), f0, 1)
        diff = thd_mod - thd_tr
        worst = "thd_diff_db" if vppd == THD_FULL_SCALE_VPPD else "thd_amp_diff_db"
        out[worst] = max(out[worst], abs(diff))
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
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
            os.environ["SIGNOFF_CORNER"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fit.py")
    parser.add_argument("what", choices=("settle", "thd"))
    args = parser.parse_args(argv)
    work, header, netlist, vdd, corner = environment()

    p, checks = fit(work, header, netlist, vdd)
    vvp = run_model.compile_model(work / "icarus", source_ohm=SOURCE_OHM, load_f=LOAD_F)
    p_path, (rise, fall) = refine_slew(p, checks["slew_rise_vus"] * 1e6, checks["slew_fall_vus"] * 1e6,
                                       work, vvp, corner)
    checks["model_slew_rise_vus"], checks["model_slew_fall_vus"] = rise / 1e6, fall / 1e6
    if args.what == "settle":
        checks.update(compare_settling(p_path, work, header, netlist, vvp))
    else:
        checks.update(compare_thd(p, p_path, work, header, netlist, vvp))

    for name, value in list(p.items()) + list(checks.items()):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitError, measure.MeasureError, run_model.ModelError) as exc:
        print(f"fit: error: {exc}", file=sys.stderr)
        sys.exit(1)
