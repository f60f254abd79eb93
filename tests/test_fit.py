# ============================================================================
# test_fit.py
# Known answers for the model's fit and its linear equations
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import fit  # noqa: E402
import measure  # noqa: E402
from linear import Linear  # noqa: E402

# A parameter set like the amplifier's at tt
NOMINAL = {
    "rg_ohm": 5000.0, "rf_ohm": 20000.0, "rsh_ohm": 5000.0, "cx_f": 2.4e-12,
    "gm1_s": 1.14e-3, "r1_ohm": 4.5e6, "c1_f": 1.4e-12, "gm2_s": 1.28e-3,
    "r2_ohm": 5.0e4, "c2_f": 1.8e-12, "cc_f": 3.0e-12, "rz_ohm": 1450.0,
}


# ---------------------------------------------------------------------------
# Linear equations
# ---------------------------------------------------------------------------
def test_loop_gain_at_dc_is_the_stages_times_the_feedback_factor():
    p = NOMINAL
    lin = Linear(p)
    g_sum = lin.g_in + lin.g_f + lin.g_sh
    g_out = 1 / p["r2_ohm"] + lin.g_f * (1 - lin.g_f / g_sum)
    expected = (lin.g_f / g_sum) * p["gm1_s"] * p["r1_ohm"] * p["gm2_s"] / g_out
    t = lin.loop_gain([1e-3])[0]
    assert t.real == pytest.approx(expected, rel=1e-6)
    assert abs(t.imag) < 1e-5 * t.real


def test_stage2_forced_gain_and_short_current():
    p = NOMINAL
    lin = Linear(p)
    g_sum = lin.g_in + lin.g_f + lin.g_sh
    g_out = 1 / p["r2_ohm"] + lin.g_f * (1 - lin.g_f / g_sum)
    assert lin.stage2([1e-3])[0].real == pytest.approx(-p["gm2_s"] / g_out, rel=1e-6)
    assert lin.stage2_short([1e-3])[0].real == pytest.approx(-p["gm2_s"], rel=1e-6)
    # the Miller branch above its own corner: a series R and C
    f = 1e6
    y = lin.stage2_short([f])[0] + p["gm2_s"]
    z = 1 / y
    assert z.real == pytest.approx(p["rz_ohm"], rel=1e-3)
    assert -1 / (2 * math.pi * f * z.imag) == pytest.approx(p["cc_f"], rel=1e-3)


def test_network_divides_by_the_feedback_factor_with_one_pole():
    lin = Linear(NOMINAL)
    g_sum = lin.g_in + lin.g_f + lin.g_sh
    f_pole = g_sum / (2 * math.pi * NOMINAL["cx_f"])
    h0, hp = lin.network([1.0, f_pole])
    assert h0.real == pytest.approx(-lin.g_f / g_sum, rel=1e-9)
    assert abs(hp) == pytest.approx(abs(h0) / math.sqrt(2), rel=1e-9)


# ---------------------------------------------------------------------------
# Readings of the benches
# ---------------------------------------------------------------------------
def synthetic_ac(p, f):
    lin = Linear(p)
    a1, ao = lin.open_loop(f)
    return {"f": f, "a1": a1, "ao": ao, "a2": lin.stage2(f), "y2": lin.stage2_short(f),
            "hx": lin.network(f)}


def test_capacitance_fit_recovers_known_values_from_twice_and_half():
    f = np.logspace(0, 9, 181)
    data = synthetic_ac(NOMINAL, f)
    start = dict(NOMINAL)
    for name, factor in (("cx_f", 2.0), ("c1_f", 0.5), ("c2_f", 2.0), ("cc_f", 0.5), ("rz_ohm", 2.0)):
        start[name] *= factor
    got, rms = fit.fit_capacitances(start, data)
    assert rms < 1e-8
    for name in ("cx_f", "c1_f", "c2_f", "cc_f", "rz_ohm"):
        assert got[name] == pytest.approx(NOMINAL[name], rel=1e-5), name


def test_low_frequency_reads_only_low_points_and_fails_without_them():
    f = np.array([1.0, 5.0, 10.0, 1e3])
    y = np.array([2.0, 2.0, 2.0, 9.0]) + 0j
    assert fit.low_frequency(f, y) == 2.0
    with pytest.raises(fit.FitError):
        fit.low_frequency(np.array([100.0, 1e3]), np.array([1.0, 1.0]) + 0j)


def ramp_record(rise, fall):
    t = np.linspace(0, 3e-6, 30001)
    v = np.full_like(t, -1.0)
    up = (t >= 1e-6) & (t < 2e-6)
    v[up] = np.minimum(-1.0 + rise * (t[up] - 1e-6), 1.0)
    top = np.minimum(-1.0 + rise * 1e-6, 1.0)
    down = t >= 2e-6
    v[down] = np.maximum(top - fall * (t[down] - 2e-6), -1.0)
    return t, v


@pytest.mark.parametrize("rise,fall", [(40e6, 20e6), (20e6, 40e6)])
def test_slew_rates_in_each_direction(rise, fall):
    t, v = ramp_record(rise, fall)
    r, f = fit.slew_rates(t, v, 1e-6, 2e-6)
    assert r == pytest.approx(rise, rel=1e-3)
    assert f == pytest.approx(fall, rel=1e-3)


def test_slew_rates_fail_without_a_falling_edge():
    t = np.linspace(0, 3e-6, 3001)
    v = np.where(t > 1e-6, 1.0, -1.0) * 1.0
    with pytest.raises(fit.FitError):
        fit.slew_rates(t, v, 1e-6, 2e-6)


@pytest.mark.parametrize("rise,fall,sign", [(97e-6, 80e-6, 1.0), (80e-6, 97e-6, 1.0), (97e-6, 80e-6, -1.0)])
def test_stage1_limits_of_each_side_and_orientation(rise, fall, sign):
    gm1 = 1.02e-3
    v = np.linspace(-0.3, 0.3, 121)
    i = np.where(v >= 0, rise * np.tanh(gm1 * v / rise), fall * np.tanh(gm1 * v / fall)) * sign
    got_rise, got_fall = fit.stage1_limits(v, i, gm1)
    assert got_rise == pytest.approx(rise, rel=1e-4)
    assert got_fall == pytest.approx(fall, rel=1e-4)


def test_stage1_limits_fail_on_a_flat_or_one_sided_curve():
    v = np.linspace(-0.3, 0.3, 121)
    with pytest.raises(fit.FitError):
        fit.stage1_limits(v, np.zeros_like(v), 1e-3)
    with pytest.raises(fit.FitError):
        fit.stage1_limits(v[v >= 0], v[v >= 0] * 1e-3, 1e-3)


def sweep(high, low, o1):
    x = np.linspace(0, 1, 21)
    return {"v-sweep": x, "v(outp)": 0.8 + (high - 0.8) * x, "v(outn)": 0.8 - (0.8 - low) * x,
            "v1": -o1 * x}


def mirrored(up, o1_share=1.0):
    return {"v-sweep": up["v-sweep"], "v(outp)": up["v(outn)"], "v(outn)": up["v(outp)"],
            "v1": -up["v1"] * o1_share}


def test_swing_limits_take_each_pins_extremes():
    up = sweep(1.75, 0.04, 1.66)
    down = mirrored(up, 0.99)
    headroom, floor, o1 = fit.swing_limits(1.8, up, down)
    assert headroom == pytest.approx(0.05, abs=1e-9)
    assert floor == pytest.approx(0.04, abs=1e-9)
    assert o1 == pytest.approx(1.66 * 0.99, rel=1e-9)


def test_swing_limits_fail_when_out_of_range():
    up = sweep(1.9, 0.04, 1.0)
    with pytest.raises(fit.FitError):
        fit.swing_limits(1.8, up, mirrored(up))


def synthetic_open_loop(p, terms, vo_peak, f0=20e3, n=4000):
    """(t, vx, v1, vo) over 2 periods that satisfy the output node's balance
    with the current fit.odd_current(vo, *terms) leaving it: vo is a cosine
    with small odd harmonics, vx = -0.12 vo, and v1 is solved harmonic by
    harmonic."""
    lin = Linear(p)
    t = np.arange(n) * (2 / f0) / n
    w = 2 * math.pi * f0
    vo = vo_peak * (np.cos(w * t) + 3e-3 * np.cos(3 * w * t + 0.7) + 1e-3 * np.cos(5 * w * t - 0.4))
    vx = -0.12 * vo
    inl = fit.odd_current(vo, *terms)
    spec = {name: np.fft.rfft(x) for name, x in (("vo", vo), ("vx", vx), ("inl", inl))}
    v1_spec = np.zeros_like(spec["vo"])
    for k in range(1, spec["vo"].size):
        s = 1j * w * k / 2
        y_cc = 1 / (p["rz_ohm"] + 1 / (s * p["cc_f"]))
        v1_spec[k] = -((lin.g_f + lin.g2 + s * lin.c2_total + y_cc) * spec["vo"][k] + lin.g_f * spec["vx"][k]
                       + spec["inl"][k]) / (p["gm2_s"] - y_cc)
    v1 = np.fft.irfft(v1_spec, n)
    t_closed = np.append(t, 2 / f0)
    close = lambda x: np.append(x, x[0])
    return t_closed, close(vx), close(v1), close(vo)


@pytest.mark.parametrize("terms", [(2e-6, 3e-9, 0.1), (-2e-6, 1e-8, 0.15)])
def test_output_nonlinearity_recovers_both_terms(terms):
    records = [synthetic_open_loop(NOMINAL, terms, a) for a in (0.2, 0.8, 1.2)]
    got = fit.output_nonlinearity(records, NOMINAL, 20e3)
    for value, expect in zip(got, terms):
        assert value == pytest.approx(expect, rel=1e-3)


def test_output_nonlinearity_of_a_cubic_leaves_the_rail_term_out():
    records = [synthetic_open_loop(NOMINAL, (3e-6, 0.0, 1.0), a) for a in (0.4, 1.2)]
    g3, rail_g, _ = fit.output_nonlinearity(records, NOMINAL, 20e3)
    assert g3 == pytest.approx(3e-6, rel=1e-3) and rail_g < 1e-6 * g3


def test_the_rail_term_does_not_cancel_itself():
    vo = np.linspace(-1.2, 1.2, 241)
    current = fit.odd_current(vo, 0.0, 3e-9, 0.1)
    assert np.all(np.diff(current) > 0) and np.all(current * vo >= 0)


def test_output_nonlinearity_fails_on_a_linear_stage_and_a_short_record():
    with pytest.raises(fit.FitError):
        fit.output_nonlinearity([synthetic_open_loop(NOMINAL, (0.0, 0.0, 1.0), 1.2)], NOMINAL, 20e3)
    t, vx, v1, vo = synthetic_open_loop(NOMINAL, (1e-6, 0.0, 1.0), 1.2)
    half = t < t[-1] / 2
    with pytest.raises(measure.MeasureError):
        fit.output_nonlinearity([(t[half], vx[half], v1[half], vo[half])], NOMINAL, 20e3)


def test_cm_bandwidth_of_a_first_order_response():
    f = np.logspace(1, 9, 161)
    h = 1 / (1 + 1j * f / 9e6)
    assert fit.cm_bandwidth(f, h) == pytest.approx(9e6, rel=0.01)
    with pytest.raises(fit.FitError):
        fit.cm_bandwidth(f, np.ones_like(f) + 0j)


def test_loop_figures_of_the_nominal_set():
    pm, ugf, t0 = fit.loop_figures(NOMINAL)
    lin = Linear(NOMINAL)
    assert t0 == pytest.approx(20 * math.log10(lin.loop_gain([1e-3])[0].real), abs=1e-6)
    assert 30 < pm < 90 and 1e6 < ugf < 2e7


# ---------------------------------------------------------------------------
# Decks and logs
# ---------------------------------------------------------------------------
def test_parse_figures_reads_name_number_lines_only():
    text = "rg_ohm = 4999.2\nNote: x = y\nrf_ohm = 2e4\nbad line\nv(x) = 3\n"
    assert fit.parse_figures(text) == {"rg_ohm": 4999.2, "rf_ohm": 2e4}


def test_deck_body_drops_title_and_end_and_roots_includes(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* title\n.include ip/hailin.spice\nR1 a 0 1k\n.end\n")
    body = fit.deck_body(deck)
    assert body[0] == f'.include "{ROOT / "ip/hailin.spice"}"'
    assert body[1:] == ["R1 a 0 1k"]


@pytest.fixture
def empty(tmp_path, monkeypatch):
    """An empty header and netlist, with decks read from tmp_path."""
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    monkeypatch.setattr(fit, "ROOT", tmp_path)
    return path


def test_run_deck_fails_on_a_missing_figure_and_an_ngspice_error(tmp_path, empty):
    deck = tmp_path / "ok.sp"
    deck.write_text("* ok\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet i = -i(V1)\n"
                    "echo \"i_a = $&i\"\n.endc\n.end\n")
    got = fit.run_deck("ok.sp", tmp_path / "run1", empty, empty, needs=("i_a",))
    assert got["i_a"] == pytest.approx(1e-3, rel=1e-9)
    with pytest.raises(fit.FitError, match="printed no"):
        fit.run_deck("ok.sp", tmp_path / "run2", empty, empty, needs=("i_b",))
    bad = tmp_path / "bad.sp"
    bad.write_text("* bad\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = nosuchvector + 1\n.endc\n.end\n")
    with pytest.raises(fit.FitError, match="ngspice failed"):
        fit.run_deck("bad.sp", tmp_path / "run3", empty, empty)


def test_run_deck_puts_the_corners_params_after_the_decks_defaults(tmp_path, empty):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=1.62\n")
    deck = tmp_path / "vdd.sp"
    deck.write_text("* vdd\n.param vdd = 1.8\nV1 a 0 {vdd}\nR1 a 0 1k\n.control\nop\n"
                    "let v = v(a)\necho \"v_a = $&v\"\n.endc\n.end\n")
    got = fit.run_deck("vdd.sp", tmp_path / "run", header, empty, needs=("v_a",))
    assert got["v_a"] == pytest.approx(1.62, rel=1e-9)


# ---------------------------------------------------------------------------
# Wake-up time
# ---------------------------------------------------------------------------
def test_wake_time_of_a_decaying_cm_error():
    """0.1 V exp(-(t - 12 us) / 1 us) after release falls through 10 mV at ln(10) us."""
    t = np.linspace(0.0, 30e-6, 30001)
    err = np.where(t < 12e-6, 0.0, 0.1 * np.exp(-(t - 12e-6) / 1e-6))
    assert fit.wake_time(t, err, 12e-6) == pytest.approx(math.log(10) * 1e-6, rel=1e-3)
    # a negative error counts the same, and half the time constant halves the time
    err = np.where(t < 12e-6, 0.0, -0.1 * np.exp(-(t - 12e-6) / 0.5e-6))
    assert fit.wake_time(t, err, 12e-6) == pytest.approx(math.log(10) * 0.5e-6, rel=1e-3)


def test_wake_time_is_zero_when_the_cm_never_leaves_its_band():
    t = np.linspace(0.0, 30e-6, 301)
    assert fit.wake_time(t, np.full(t.size, 2e-3), 12e-6) == 0.0


@pytest.mark.parametrize("case", ["unsettled", "release_outside", "nan", "uneven"])
def test_wake_time_fails_on_bad_records(case):
    t = np.linspace(0.0, 30e-6, 301)
    err = np.full(t.size, 1e-3)
    release = 12e-6
    if case == "unsettled":
        err[-1] = 0.05
    elif case == "release_outside":
        release = 40e-6
    elif case == "nan":
        err[10] = np.nan
    else:
        err = err[:-1]
    with pytest.raises(fit.FitError):
        fit.wake_time(t, err, release)


def test_thd_points_cover_every_published_amplitude():
    sys.path.insert(0, str(ROOT / "model"))
    import sweeps
    compared = {a for _, f0, a, _, _ in fit.THD_POINTS if f0 == sweeps.SWEEP_HZ}
    assert set(sweeps.AMPLITUDES_VPPD) <= compared
    assert len(fit.DISTORTION_VPPD) > 3     # the cubic and rail terms' three values


def test_a_failed_fit_stops_the_decks_still_running(tmp_path):
    class Running:
        killed = False

        def kill(self):
            self.killed = True

    decks = fit.Decks(tmp_path, "header.spice", "cells.spice", 0, jobs=1)
    proc = Running()
    decks.running.add(proc)
    decks.close(failed=True)
    assert proc.killed
    decks = fit.Decks(tmp_path, "header.spice", "cells.spice", 0, jobs=1)
    proc = Running()
    decks.running.add(proc)
    decks.close()
    assert not proc.killed
