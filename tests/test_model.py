# ============================================================================
# test_model.py
# Known answers of the real-number model in Icarus
# ============================================================================
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import run_model as rm  # noqa: E402

SOURCE_OHM = 1000.0
LOAD_F     = 2e-12


# ---------------------------------------------------------------------------
# Reference equations, written apart from the model
# ---------------------------------------------------------------------------
def system(p, source_ohm=SOURCE_OHM, load_f=LOAD_F):
    """A (4x4) and B (4x3) of x = (vx, v1, vo, vc), u = (vi, i1 - gm1 vx, -g3 vo^3)."""
    rin = p["rg_ohm"] + source_ohm
    co = p["c2_f"] + load_f
    rf, rsh, cx = p["rf_ohm"], p["rsh_ohm"], p["cx_f"]
    gm1, r1, c1 = p["gm1_s"], p["r1_ohm"], p["c1_f"]
    gm2, r2, cc, rz = p["gm2_s"], p["r2_ohm"], p["cc_f"], p["rz_ohm"]
    a = np.array([
        [-(1 / rin + 1 / rf + 1 / rsh) / cx, 0.0, -1 / (rf * cx), 0.0],
        [-gm1 / c1, -(1 / r1 + 1 / rz) / c1, 1 / (rz * c1), 1 / (rz * c1)],
        [-1 / (rf * co), (1 / rz - gm2) / co, -(1 / r2 + 1 / rz + 1 / rf) / co, -1 / (rz * co)],
        [0.0, 1 / (rz * cc), -1 / (rz * cc), -1 / (rz * cc)]])
    b = np.zeros((4, 3))
    b[0, 0] = 1 / (rin * cx)
    b[1, 1] = -1 / c1
    b[2, 2] = 1 / co
    return a, b


def dc_gain(p):
    a, b = system(p)
    return float(-np.linalg.solve(a, b[:, 0])[2])


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return folder, rm.compile_model(folder, SOURCE_OHM, LOAD_F)


def vo_of(t, outp, outn):
    return outp - outn


# ---------------------------------------------------------------------------
# First-order loop: 0.1 % settling is ln(1000) tau
# ---------------------------------------------------------------------------
def test_first_order_settling(build):
    """first_order.params: closed-loop poles -1.2000e7, -4.17e11, -5.0e11 and
    -1.0e15 rad/s; the exact step response differs from 1 - exp(-t/tau) by at
    most 5.9e-5 of the step (checked below), tau = 83.33 ns, so the 0.1 %
    settling time is ln(1000) tau = 575.6 ns."""
    folder, vvp = build
    p = rm.read_params(CASES / "first_order.params")
    a, b = system(p)
    lam, vec = np.linalg.eig(a)
    x_inf = -np.linalg.solve(a, b[:, 0])
    coef = np.linalg.solve(vec, -x_inf)
    tau = -1.0 / lam[np.argmin(np.abs(lam.real))].real
    tt = np.linspace(0.0, 20 * tau, 4001)
    exact = (x_inf[2] + (vec[2] * coef * np.exp(np.outer(tt, lam))).sum(axis=1)).real
    assert np.max(np.abs(exact / x_inf[2] - (1 - np.exp(-tt / tau)))) < 1e-4
    assert tau == pytest.approx(83.33e-9, rel=1e-3)

    t, outp, outn = rm.run_step(vvp, CASES / "first_order.params", folder, vstep=0.15,
                                t_step_ns=1000.0, t_edge_ns=0.0, t_end_ns=2500.0)
    vo = vo_of(t, outp, outn)
    # final value: +0.15 V differential at the sources times the DC gain
    assert vo[-1] == pytest.approx(0.15 * dc_gain(p), abs=1e-6)
    assert vo[-1] == pytest.approx(0.5, rel=1e-3)
    step = vo[-1] - vo[np.searchsorted(t, 999e-9)]
    ts = measure.settle_time(t, vo, 1000e-9, 1e-3 * step)
    assert ts == pytest.approx(math.log(1000) * tau, rel=0.01)


# ---------------------------------------------------------------------------
# Slew: I/Cc in each direction
# ---------------------------------------------------------------------------
def slope(t, vo, lo=0.2, hi=0.7):
    """Least-squares slope of vo over lo..hi of its transition."""
    v0, v1 = vo[0], vo[-1]
    frac = (vo - v0) / (v1 - v0)
    first = np.argmax(frac > lo)
    last = np.argmax(frac > hi)
    assert last > first + 20, "transition too short to fit"
    return float(np.polyfit(t[first:last], vo[first:last], 1)[0])


@pytest.mark.parametrize("swap", [False, True])
def test_slew_rates_up_and_down(build, tmp_path, swap):
    """slew.params: 20 uA up, 40 uA down on Cc = 4 pF: 5 and 10 V/us."""
    folder, vvp = build
    p = rm.read_params(CASES / "slew.params")
    if swap:
        p["i1_rise_a"], p["i1_fall_a"] = p["i1_fall_a"], p["i1_rise_a"]
    path = rm.write_params(tmp_path / "slew.params", p, ["slew limits swapped"] if swap else [])
    rise = p["i1_rise_a"] / p["cc_f"]
    fall = p["i1_fall_a"] / p["cc_f"]
    assert rise != fall
    got = {}
    for name, vstep in (("rise", 0.24), ("fall", -0.24)):
        t, outp, outn = rm.run_step(vvp, path, tmp_path, vstep=vstep, t_step_ns=200.0,
                                    t_edge_ns=1.0, t_end_ns=800.0)
        sel = t >= 200e-9
        got[name] = slope(t[sel], vo_of(t, outp, outn)[sel])
    assert got["rise"] == pytest.approx(rise, rel=0.02)
    assert got["fall"] == pytest.approx(-fall, rel=0.02)


# ---------------------------------------------------------------------------
# Swing limits and no windup
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("vdd", [1.8, 1.62])
def test_clip_at_swing_limits(build, tmp_path, vdd):
    """nominal.params: pins within [0.25 V, VDD - 0.25 V]. With VOCM midway
    between the limits, an input asking for +/-2 V differential holds both
    pins at their limits. After the input reverses, O1 first slews from its
    clamp: the output leaves the clip o1_limit (c1 + cc) / i1_rise = 45.7 ns
    later, whether it was overdriven 300 or 900 ns, and then crosses to the
    other clip at i1_rise / cc = 23.3 V/us."""
    folder, vvp = build
    p = rm.read_params(CASES / "nominal.params")
    high = vdd - p["out_headroom_v"]
    low = p["out_floor_v"]
    leave = {}
    for t_step in (300.0, 900.0):
        t, outp, outn = rm.run_step(vvp, CASES / "nominal.params", tmp_path, vstep=0.6,
                                    t_step_ns=t_step, t_edge_ns=1.0, t_end_ns=t_step + 700.0,
                                    vdd=vdd, vocm=(high + low) / 2)
        t0 = t_step * 1e-9
        before = (t > t0 - 100e-9) & (t < t0)
        after = t > t0 + 600e-9
        assert np.all(outp[before] == low) and np.all(outn[before] == high)
        assert np.all(outp[after] == high) and np.all(outn[after] == low)
        assert outp.min() >= low and outn.min() >= low
        assert outp.max() <= high and outn.max() <= high
        sel = t >= t0
        t, vo = t[sel] - t0, vo_of(t, outp, outn)[sel]
        span = 2 * (high - low)
        leave[t_step] = t[np.argmax(vo > -span / 2 + 1e-3)]
        cross = t[np.argmax(vo > -span / 2 + 0.9 * span)]
        slew = p["i1_rise_a"] / p["cc_f"]
        assert (cross - leave[t_step]) == pytest.approx(0.9 * span / slew, rel=0.1)
    o1_slew = p["o1_limit_v"] * (p["c1_f"] + p["cc_f"]) / p["i1_rise_a"]
    assert leave[300.0] == pytest.approx(o1_slew, rel=0.1)
    assert leave[900.0] == pytest.approx(leave[300.0], abs=0.15e-9)


# ---------------------------------------------------------------------------
# Cubic term: closed-loop HD3
# ---------------------------------------------------------------------------
def hd3_formula(p, v_peak):
    """Static closed loop: stage gains a = gm1 r1 gm2, summing node G = 1/rin +
    1/rf + 1/rsh, K = (a - 1/rf)/G, output conductance Gcl = 1/r2 + 1/rf + K/rf.
    vi = (rin/K)(Gcl vo + g3 vo^3), inverted to first order in g3:
    HD3 = g3 V^2 / (4 Gcl) for an output fundamental of peak V."""
    rin = p["rg_ohm"] + SOURCE_OHM
    rf = p["rf_ohm"]
    g = 1 / rin + 1 / rf + 1 / p["rsh_ohm"]
    k = (p["gm1_s"] * p["r1_ohm"] * p["gm2_s"] - 1 / rf) / g
    gcl = 1 / p["r2_ohm"] + 1 / rf + k / rf
    return p["g3_s_per_v2"] * v_peak ** 2 / (4 * gcl), gcl


def third_over_first(t, vo, f0, periods):
    """H3 / (H1/|H1|)^3 over whole periods of coherent samples (last one closes)."""
    spec = np.fft.rfft(vo[:-1])
    h1, h3 = spec[periods], spec[3 * periods]
    return complex(h3 / (h1 / abs(h1)) ** 3 / abs(h1))


def test_cubic_third_harmonic(build, tmp_path):
    folder, vvp = build
    p = rm.read_params(CASES / "hd3.params")
    f0, periods = 1e6, 2
    # quasi-static premise: closed-loop output impedance at 3 f0 equals DC within 0.1 %
    a, b = system(p)
    z = [np.linalg.solve(1j * w * np.eye(4) - a, b[:, 2])[2] for w in (0.0, 6 * np.pi * f0)]
    assert abs(abs(z[1]) / abs(z[0]) - 1) < 1e-3
    _, gcl = hd3_formula(p, 1.0)
    assert abs(z[0]) == pytest.approx(1 / gcl, rel=1e-6)

    signs = {}
    for sign in (1, -1):
        q = dict(p, g3_s_per_v2=sign * p["g3_s_per_v2"])
        path = rm.write_params(tmp_path / f"hd3_{sign}.params", q)
        t, outp, outn = rm.run_sine(vvp, path, tmp_path, vsrc_pk=0.2827, freq_hz=f0,
                                    periods=periods, per_period=256, settle_ns=200.0)
        vo = vo_of(t, outp, outn)
        h1, amps = measure.harmonics(t, vo, f0, periods, nharm=5)
        expect, _ = hd3_formula(q, h1)
        assert h1 == pytest.approx(0.8, rel=0.01)
        assert 20 * math.log10(amps[2] / h1) == pytest.approx(20 * math.log10(abs(expect)), abs=0.5)
        assert 20 * math.log10(abs(expect)) == pytest.approx(-60.0, abs=0.1)
        r = third_over_first(t, vo, f0, periods)
        assert abs(r.imag) < 0.1 * abs(r.real)
        signs[sign] = r.real
    # compression for g3 > 0: the third harmonic opposes the fundamental's peak
    assert signs[1] < 0 < signs[-1]


def test_rail_term_harmonics(build, tmp_path):
    """g3 = 0 and the rail term alone: i = rail_g rail_v (sinh(vo / rail_v) -
    vo / rail_v) puts on each odd harmonic the current that its series reads
    on a cosine of the output's peak (first order in the term). Each
    harmonic's current meets the loop's output impedance at its own
    frequency, |Z(k f0)|, from the model's A and B; the harmonics fall in
    turn and none vanishes."""
    folder, vvp = build
    p = rm.read_params(CASES / "hd3.params")
    f0, periods, v_peak, rail_v = 1e6, 2, 0.8, 0.2
    _, gcl = hd3_formula(p, 1.0)
    a, b = system(p)
    z = {k: abs(np.linalg.solve(2j * np.pi * k * f0 * np.eye(4) - a, b[:, 2])[2]) for k in (3, 5, 7)}
    theta = 2 * np.pi * np.arange(256) / 256
    x = v_peak * np.cos(theta) / rail_v
    share = 2 * np.abs(np.fft.rfft(rail_v * (np.sinh(x) - x))) / 256
    rail_g = 1e-5 * v_peak * gcl / share[3]     # -100 dB on the third harmonic
    q = dict(p, g3_s_per_v2=0.0, rail_g_s=rail_g, rail_v=rail_v)
    path = rm.write_params(tmp_path / "rail.params", q)
    t, outp, outn = rm.run_sine(vvp, path, tmp_path, vsrc_pk=0.2827, freq_hz=f0,
                                periods=periods, per_period=256, settle_ns=200.0)
    vo = vo_of(t, outp, outn)
    h1, amps = measure.harmonics(t, vo, f0, periods, nharm=7)
    assert h1 == pytest.approx(v_peak, rel=0.01)
    for k in (3, 5, 7):
        expect = rail_g * share[k] * z[k]
        assert 20 * math.log10(amps[k - 1] / h1) == pytest.approx(20 * math.log10(expect / h1), abs=0.5), k
    assert amps[2] > amps[4] > amps[6] > 0


def test_rail_term_stays_bounded_at_the_swing_limits(build, tmp_path):
    """A rail term steep enough that the held current would overshoot in one
    step: its argument stops there, and the clipped outputs hold still."""
    folder, vvp = build
    p = dict(rm.read_params(CASES / "nominal.params"), rail_g_s=1e-6, rail_v=0.02)
    path = rm.write_params(tmp_path / "steep.params", p)
    vd, outp, outn = rm.run_levels(vvp, path, tmp_path, vstart=0.0, vstop=1.0, levels=5)
    vo = np.asarray(outp) - np.asarray(outn)
    assert np.all(np.isfinite(vo)) and np.all(np.diff(vo) >= -1e-6)


# ---------------------------------------------------------------------------
# Exact discretisation
# ---------------------------------------------------------------------------
def test_step_size_does_not_change_the_response(build, tmp_path):
    """A linear loop (nominal.params with 1 A stage-1 limits and no cubic) and
    an ideal step on the grid: the zero-order hold is then exact, and 0.1 and
    0.05 ns steps agree to 1e-6 V. A held tanh or a sampled edge would not."""
    folder, vvp = build
    p = dict(rm.read_params(CASES / "nominal.params"), i1_rise_a=1.0, i1_fall_a=1.0,
             g3_s_per_v2=0.0)
    path = rm.write_params(tmp_path / "linear.params", p)
    fine = rm.compile_model(tmp_path / "fine", SOURCE_OHM, LOAD_F, step_ns=0.05)
    runs = []
    for vvp_k, sub in ((vvp, "coarse"), (fine, "fine")):
        t, outp, outn = rm.run_step(vvp_k, path, tmp_path / sub, vstep=0.15, t_step_ns=300.0,
                                    t_edge_ns=0.0, t_end_ns=800.0)
        runs.append((t, vo_of(t, outp, outn)))
    (tc, vc), (tf, vf) = runs
    assert tf.size == 2 * tc.size - 1
    assert np.allclose(tf[::2], tc, rtol=0, atol=1e-18)
    assert np.max(np.abs(vf[::2] - vc)) < 1e-6
    assert np.ptp(vc) > 0.9


def test_discretisation_to_double_precision(build):
    """nominal.params has four real, well separated poles (eigenvector matrix
    condition 11): Phi = V exp(L h) V^-1 and Gamma = V ((exp(L h) - 1)/L) V^-1 B
    are then accurate to about 1e-14, and the model must match them to 1e-12."""
    folder, vvp = build
    p = rm.read_params(CASES / "nominal.params")
    a, b = system(p)
    h = 0.1e-9
    lam, vec = np.linalg.eig(a)
    assert np.all(np.abs(lam.imag) == 0) and np.linalg.cond(vec) < 20
    inv = np.linalg.inv(vec)
    phi = (vec @ np.diag(np.exp(lam * h)) @ inv).real
    gamma = (vec @ np.diag(np.expm1(lam * h) / lam) @ inv @ b).real
    got_phi, got_gamma = rm.discretisation(vvp, CASES / "nominal.params", folder)
    assert np.max(np.abs(got_phi - phi)) < 1e-12 * np.max(np.abs(phi))
    for col in range(3):
        scale = np.max(np.abs(gamma[:, col]))
        assert np.max(np.abs(got_gamma[:, col] - gamma[:, col])) < 1e-12 * scale


# ---------------------------------------------------------------------------
# Parameter file faults
# ---------------------------------------------------------------------------
FAULTS = [
    ("no_such_file.params", "cannot open"),
    ("missing_name.params", "missing name 'cm_bw_hz'"),
    ("duplicated_name.params", "duplicated name 'cc_f'"),
    ("unknown_name.params", "unknown name 'rload_ohm'"),
    ("garbled_value.params", "value of 'gm1_s' does not parse"),
    ("negative_value.params", "value of 'rz_ohm' must be > 0"),
    ("two_values.params", "item 'r1_ohm' needs exactly one value"),
]


@pytest.mark.parametrize("name,message", FAULTS)
def test_parameter_file_faults_stop_the_model(build, tmp_path, name, message):
    folder, vvp = build
    with pytest.raises(rm.ModelError) as exc:
        rm.run_step(vvp, CASES / name, tmp_path, t_end_ns=1100.0)
    text = str(exc.value)
    assert "FATAL" in text and message in text and name in text


@pytest.mark.parametrize("name,message", FAULTS)
def test_parameter_file_faults_in_the_reader(name, message):
    with pytest.raises(rm.ModelError) as exc:
        rm.read_params(CASES / name)
    assert message in str(exc.value) and name in str(exc.value)


def test_write_and_read_params(tmp_path):
    p = rm.read_params(CASES / "nominal.params")
    assert p["g3_s_per_v2"] == 1.0e-5 and p["cc_f"] == 3.0e-12 and len(p) == 22
    path = rm.write_params(tmp_path / "copy.params", p, ["copy of nominal"])
    assert path.read_text().startswith("# copy of nominal\n")
    assert rm.read_params(path) == p
    with pytest.raises(rm.ModelError, match="missing name 'rz_ohm'"):
        rm.write_params(tmp_path / "x.params", {k: v for k, v in p.items() if k != "rz_ohm"})
    with pytest.raises(rm.ModelError, match="unknown name 'rx_ohm'"):
        rm.write_params(tmp_path / "x.params", dict(p, rx_ohm=1.0))
    with pytest.raises(rm.ModelError, match="'cc_f' must be > 0"):
        rm.write_params(tmp_path / "x.params", dict(p, cc_f=0.0))
    with pytest.raises(rm.ModelError, match="'cc_f' is not finite|'cc_f' does not parse"):
        rm.write_params(tmp_path / "x.params", dict(p, cc_f=float("inf")))


@pytest.mark.parametrize("name,message", [("bad_row.txt", "not numbers"),
                                          ("bad_header.txt", "header"),
                                          ("no_such_record.txt", "cannot read")])
def test_record_faults(name, message):
    with pytest.raises(rm.ModelError, match=message):
        rm.read_samples(CASES / name)


def test_missing_plusargs_fail(build, tmp_path):
    folder, vvp = build
    with pytest.raises(rm.ModelError, match="freq_hz"):
        rm._simulate(vvp, CASES / "nominal.params", tmp_path, "sine",
                     {"vsrc_pk": 0.1, "periods": 1, "per_period": 16})


# ---------------------------------------------------------------------------
# Lint
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("files", [["model/hailin.sv"], ["model/hailin_tb.sv", "model/hailin.sv"],
                                   ["model/hailin_edge_tb.sv", "model/hailin.sv"],
                                   ["model/hailin_speed_tb.sv", "model/hailin.sv"]])
def test_verilator_lint_is_clean(files, tmp_path):
    exe = shutil.which("verilator")
    assert exe, "verilator is not on PATH"
    proc = subprocess.run([exe, "--lint-only", "-Wall", "--Mdir", str(tmp_path)] + files,
                          cwd=ROOT, capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    assert proc.returncode == 0 and "%Warning" not in text and "%Error" not in text, text


# ---------------------------------------------------------------------------
# Lower setting, levels and kickback
# ---------------------------------------------------------------------------
def test_lp_selects_the_lower_files_parameters(build, tmp_path):
    """The lower file has Rg 7.5 kohm: with LP high the final value follows its DC gain."""
    folder, vvp = build
    full = rm.read_params(CASES / "nominal.params")
    lower = dict(full, rg_ohm=7.5e3)
    path = rm.write_params(tmp_path / "lower.params", lower)
    finals = {}
    for lp in (0.0, 1.0):
        t, outp, outn = rm.run_step(vvp, CASES / "nominal.params", tmp_path / f"lp{lp:g}", vstep=0.05,
                                    t_step_ns=200.0, t_edge_ns=0.0, t_end_ns=1500.0, lp=lp,
                                    params_lower=path)
        finals[lp] = (outp - outn)[-1]
    assert finals[0.0] == pytest.approx(0.05 * dc_gain(full), rel=1e-4)
    assert finals[1.0] == pytest.approx(0.05 * dc_gain(lower), rel=1e-4)
    assert dc_gain(lower) < 0.8 * dc_gain(full)


def test_levels_follow_the_dc_gain_then_each_pin_clips(build, tmp_path):
    """nominal.params: a small level gives DC gain times the source; at 0.6 V both pins sit
    at their own limits, VDD - 0.25 V and 0.25 V, whatever VOCM."""
    folder, vvp = build
    p = rm.read_params(CASES / "nominal.params")
    for vocm in (0.8, 1.1):
        vd, outp, outn = rm.run_levels(vvp, CASES / "nominal.params", tmp_path / f"v{vocm:g}",
                                       vstart=0.0, vstop=0.6, levels=5, vocm=vocm)
        assert vd == pytest.approx([0.0, 0.15, 0.3, 0.45, 0.6])
        assert (outp - outn)[1] == pytest.approx(0.15 * dc_gain(p), rel=1e-4)
        assert outp[-1] == pytest.approx(1.8 - p["out_headroom_v"], abs=1e-9)
        assert outn[-1] == pytest.approx(p["out_floor_v"], abs=1e-9)
    # at VOCM 1.1 V the level 0.3 V clips OUTP only: the differential output is kept
    assert (outp - outn)[2] == pytest.approx(0.3 * dc_gain(p), rel=1e-4)
    assert outp[2] == pytest.approx(1.8 - p["out_headroom_v"], abs=1e-9)


def test_kick_pulls_each_output_toward_its_capacitor_and_recovers(build, tmp_path):
    """2 pF at VOCM + 0.4 V onto OUTP and VOCM - 0.4 V onto OUTN through 400 ohm (a time constant of several steps): the
    first steps share charge with the 2.1 pF output node, so vo jumps positive, by less
    than 0.8 V x 2 / 4.1; the loop then brings vo back to 0 and the CM to VOCM."""
    folder, vvp = build
    p = rm.read_params(CASES / "nominal.params")
    t, outp, outn = rm.run_kick(vvp, CASES / "nominal.params", tmp_path, kick_ohm=400.0,
                                kick_ns=200.0, t_end_ns=2000.0)
    vo = outp - outn
    before = t < 199e-9
    assert np.max(np.abs(vo[before])) < 1e-9
    bound = 0.8 * 2e-12 / (2e-12 + p["c2_f"] + LOAD_F)
    assert 0.3 * bound < np.max(vo) < bound
    assert -np.min(vo) < 0.2 * np.max(vo)
    assert abs(vo[-1]) < 1e-6
    assert abs(0.5 * (outp[-1] + outn[-1]) - 0.8) < 1e-6
    # with the precharge reversed the jump is negative
    t, outp, outn = rm.run_kick(vvp, CASES / "nominal.params", tmp_path, kick_ohm=400.0,
                                kick_ns=200.0, kick_v=-0.4, t_end_ns=600.0)
    assert np.min(outp - outn) < -0.3 * bound


# ---------------------------------------------------------------------------
# Committed parameter files from a run
# ---------------------------------------------------------------------------
import params as committed  # noqa: E402


def fake_run(folder, settle_ns=115.0):
    """A run folder as signoff leaves it: each fit's parameter file and command log."""
    for corner in committed.CORNERS:
        for setting, (bench, suffix) in committed.SETTINGS.items():
            run = folder / "spec" / bench / f"{corner}{suffix}"
            run.mkdir(parents=True)
            (run / "hailin.params").write_text((CASES / "nominal.params").read_text())
            (run / "command.log").write_text(
                f"rg_ohm = 5000\nsettle_ns = {settle_ns}\ntransistor_settle_ns = 113.2\n"
                "settle_err_pct = 1.6\n")
    return folder


def test_params_written_with_their_run_and_figures(tmp_path):
    run = fake_run(tmp_path / "run", settle_ns=117.25)
    path = committed.write(run, tmp_path / "out", "ss_cold", "lower", "signoff sim of the model benches")
    text = path.read_text()
    assert path.name == "hailin_ss_cold_lower.params"
    assert "corner ss_cold, lower setting" in text and "generated by model/params.py" in text
    assert "bench model at ss_cold_lp_1" in text and "signoff sim of the model benches" in text
    assert committed.read_carried(path) == {"settle_ns": 117.25, "transistor_settle_ns": 113.2,
                                            "settle_err_pct": 1.6}
    assert rm.read_params(path) == rm.read_params(CASES / "nominal.params")


def test_params_from_a_run_without_a_corner_or_a_figure_fail(tmp_path):
    run = fake_run(tmp_path / "run")
    (run / "spec" / "model" / "tt" / "hailin.params").unlink()
    with pytest.raises(committed.ParamsError, match="hailin.params: missing"):
        committed.write(run, tmp_path / "out", "tt", "full", "run")
    (run / "spec" / "model" / "tt_lp_1" / "command.log").write_text("settle_ns = 1\n")
    with pytest.raises(committed.ParamsError, match="transistor_settle_ns"):
        committed.write(run, tmp_path / "out", "tt", "lower", "run")
    bad = tmp_path / "bad.params"
    bad.write_text("# run settle_ns = fast\n")
    with pytest.raises(committed.ParamsError, match="not a number"):
        committed.read_carried(bad)


COMMITTED = ROOT / "model" / "params"


@pytest.mark.parametrize("setting", list(committed.SETTINGS))
@pytest.mark.parametrize("corner", list(committed.CORNERS))
def test_a_bare_icarus_run_of_a_committed_file_gives_the_ci_settling(tmp_path, corner, setting):
    """iverilog and vvp alone, the file named on the instance: the settle bench's step
    settles to 0.1 % in the time that the CI run printed beside the file's values."""
    path = COMMITTED / committed.file_name(corner, setting)
    figures = committed.read_carried(path)
    vvp = tmp_path / "hailin_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), f'-Phailin_tb.PARAMS_FULL="{path}"',
                    f'-Phailin_tb.PARAMS_LOWER="{path}"', "model/hailin_tb.sv", "model/hailin.sv"],
                   cwd=ROOT, check=True, capture_output=True)
    out = tmp_path / "step.txt"
    done = subprocess.run(["vvp", "-n", str(vvp), f"+out={out}", "+wave=step", "+vstep=0.15",
                           "+t_step_ns=1000", "+t_edge_ns=1", "+t_end_ns=2500",
                           f"+lp={1 if setting == 'lower' else 0}"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and "warning" not in done.stdout, done.stdout + done.stderr
    t, outp, outn = rm.read_samples(out)
    settle = measure.settle_time(t, outp - outn, 1000.5e-9, 1e-3)
    assert settle * 1e9 == pytest.approx(figures["settle_ns"], rel=2e-3)
    assert figures["settle_err_pct"] <= 10.0


def test_edge_bench_passes_on_the_committed_files(tmp_path):
    vvp = tmp_path / "hailin_edge_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "model/hailin_edge_tb.sv", "model/hailin.sv"],
                   cwd=ROOT, check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(vvp)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and "hailin_edge_tb: PASS" in done.stdout, done.stdout + done.stderr


def test_edge_bench_with_a_wake_up_time(tmp_path):
    """The test files with a 2 us wake-up, and a lower file of another gain."""
    full = dict(rm.read_params(CASES / "nominal.params"), wake_us=2.0)
    lower = dict(full, rg_ohm=6.0e3)
    pf = rm.write_params(tmp_path / "full.params", full)
    pl = rm.write_params(tmp_path / "lower.params", lower)
    vvp = tmp_path / "hailin_edge_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), f'-Phailin_edge_tb.PARAMS_FULL="{pf}"',
                    f'-Phailin_edge_tb.PARAMS_LOWER="{pl}"', "model/hailin_edge_tb.sv", "model/hailin.sv"],
                   cwd=ROOT, check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(vvp)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and "hailin_edge_tb: PASS" in done.stdout, done.stdout + done.stderr
    # every case warned once on each instance
    for what in ("supply", "input common mode", "beyond the rails", "VOCM", "not a finite number"):
        assert sum(what in line for line in done.stdout.splitlines()) >= 2, what
