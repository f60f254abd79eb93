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


def test_closed_loop_gain_is_rf_over_rg_plus_source():
    lin = Linear(NOMINAL)
    a = lin.closed_loop([1.0])[0]
    t = lin.loop_gain([1.0])[0].real
    ideal = NOMINAL["rf_ohm"] / (NOMINAL["rg_ohm"] + 1000.0)
    assert a.real == pytest.approx(ideal * t / (1 + t), rel=1e-4)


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


@pytest.mark.parametrize("g3", [3e-6, -3e-6, 6e-6])
def test_cubic_conductance_has_its_size_and_sign(g3):
    g_out, v1, f0 = 64e-6, 0.8, 20e3
    t = np.linspace(0, 2 / f0, 4001)
    w = 2 * math.pi * f0
    vo = v1 * np.cos(w * t + 0.4) - (g3 / g_out) * v1 ** 3 / 4 * np.cos(3 * (w * t + 0.4))
    got, amp = fit.cubic_conductance(t, vo, f0, g_out)
    assert got == pytest.approx(g3, rel=1e-3)
    assert amp == pytest.approx(v1, rel=1e-6)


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


def test_run_deck_fails_on_a_missing_figure_and_an_ngspice_error(tmp_path, monkeypatch):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    deck = tmp_path / "ok.sp"
    deck.write_text("* ok\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet i = -i(V1)\n"
                    "echo \"i_a = $&i\"\n.endc\n.end\n")
    monkeypatch.setattr(fit, "ROOT", tmp_path)
    got = fit.run_deck("ok.sp", tmp_path / "run1", empty, empty, needs=("i_a",))
    assert got["i_a"] == pytest.approx(1e-3, rel=1e-9)
    with pytest.raises(fit.FitError, match="printed no"):
        fit.run_deck("ok.sp", tmp_path / "run2", empty, empty, needs=("i_b",))
    bad = tmp_path / "bad.sp"
    bad.write_text("* bad\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = nosuchvector + 1\n.endc\n.end\n")
    with pytest.raises(fit.FitError, match="ngspice failed"):
        fit.run_deck("bad.sp", tmp_path / "run3", empty, empty)


def test_run_deck_puts_the_corners_params_after_the_decks_defaults(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=1.62\n")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    deck = tmp_path / "vdd.sp"
    deck.write_text("* vdd\n.param vdd = 1.8\nV1 a 0 {vdd}\nR1 a 0 1k\n.control\nop\n"
                    "let v = v(a)\necho \"v_a = $&v\"\n.endc\n.end\n")
    monkeypatch.setattr(fit, "ROOT", tmp_path)
    got = fit.run_deck("vdd.sp", tmp_path / "run", header, empty, needs=("v_a",))
    assert got["v_a"] == pytest.approx(1.62, rel=1e-9)
