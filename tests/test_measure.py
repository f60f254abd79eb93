# ============================================================================
# test_measure.py
# Known answers of the bench measurements
# ============================================================================
import math
import os
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure as m  # noqa: E402


def raises(fn, *args, **kw):
    try:
        fn(*args, **kw)
    except m.MeasureError as exc:
        assert isinstance(exc, ValueError)
        return str(exc)
    raise AssertionError(f"{fn.__name__} did not raise MeasureError")


def nonuniform_grid(t_end, step, seed=1):
    """A time grid whose steps vary from 0.3x to 1.7x step (as a simulator's do)."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(1.2 * t_end / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < t_end]
    return np.append(t, t_end)


F0 = 20e3
T0 = 1 / F0


def distorted(t, a1=0.8, h2_dbc=-60.0, h3_dbc=-90.0, dc=0.05):
    w = 2 * np.pi * F0
    return (dc + a1 * np.sin(w * t + 0.3)
            + a1 * 10 ** (h2_dbc / 20) * np.sin(2 * w * t + 1.1)
            + a1 * 10 ** (h3_dbc / 20) * np.cos(3 * w * t - 0.4))


# ------------------------------------------------------------------ harmonics

def test_thd_two_harmonics_nonuniform_grid():
    t = nonuniform_grid(3 * T0, 50e-9)
    v = distorted(t)
    exact = 10 * math.log10(10 ** (-60 / 10) + 10 ** (-90 / 10))
    got = m.thd_dbc(t, v, F0, 2)
    assert abs(got - exact) < 0.1, (got, exact)
    h1, amps = m.harmonics(t, v, F0, 2)
    assert abs(h1 / 0.8 - 1) < 1e-5
    assert amps[0] == h1 and len(amps) == 9
    assert abs(20 * math.log10(amps[1] / h1) + 60) < 0.05
    assert abs(20 * math.log10(amps[2] / h1) + 90) < 0.5
    # the other harmonics are empty: below -120 dBc
    for k in range(3, 9):
        assert 20 * math.log10(amps[k] / h1 + 1e-30) < -120, (k + 1, amps[k])


def test_thd_resolves_minus_100_dbc_third():
    t = nonuniform_grid(3 * T0, 50e-9, seed=7)
    v = distorted(t, h2_dbc=-200, h3_dbc=-100)
    assert abs(m.thd_dbc(t, v, F0, 2) + 100) < 0.5


def test_thd_uses_only_the_last_periods():
    # a first period of garbage (a start-up transient) must not leak in
    t = nonuniform_grid(4 * T0, 50e-9, seed=3)
    v = distorted(t, h3_dbc=-200)
    v = v + np.where(t < 0.5 * T0, 0.3 * np.exp(-t / 5e-6) + 0.2, 0.0)
    assert abs(m.thd_dbc(t, v, F0, 2) + 60) < 0.05
    assert abs(m.thd_dbc(t, v, F0, 3) + 60) < 0.05
    # four periods take in the garbage, which is no steady periodic signal
    raises(m.thd_dbc, t, v, F0, 4)


def test_thd_fewer_harmonics_counted():
    t = nonuniform_grid(3 * T0, 50e-9)
    v = distorted(t, h2_dbc=-200, h3_dbc=-70)
    assert abs(m.thd_dbc(t, v, F0, 2, nharm=3) + 70) < 0.05
    assert m.thd_dbc(t, v, F0, 2, nharm=2) < -150


def test_period_mismatch_sees_a_drift():
    t = nonuniform_grid(3 * T0, 50e-9)
    v = distorted(t)
    assert m.period_mismatch(t, v, F0, 2) < 1e-6
    assert m.period_mismatch(t, v + 1e3 * t, F0, 2) > 0.05
    assert m.period_mismatch(t, v + 1e3 * t, F0, 2) < 0.1


def test_harmonics_checks_whole_periods():
    t = nonuniform_grid(3 * T0, 50e-9)
    v = distorted(t)
    raises(m.harmonics, t, v, 1.05 * F0, 2)              # f0 off by 5 %: leaks
    raises(m.harmonics, t, v + 1e4 * t, F0, 2)            # still moving (0.5 V over 2 periods)
    # a square wave (every odd harmonic, large) is whole periods: accepted
    sq = np.sign(np.sin(2 * np.pi * F0 * t + 0.1))
    h1, amps = m.harmonics(t, sq, F0, 2)
    assert abs(h1 / (4 / np.pi) - 1) < 0.01 and abs(amps[2] / h1 - 1 / 3) < 0.01


def test_harmonics_bad_inputs():
    t = nonuniform_grid(3 * T0, 50e-9)
    v = distorted(t)
    raises(m.harmonics, t, v, F0, 4)                      # record shorter than 4 periods
    raises(m.harmonics, t, v, F0, 1.5)                    # not whole periods
    raises(m.harmonics, t, v, F0, 0)
    raises(m.harmonics, t, v, -F0, 2)
    raises(m.harmonics, t, v[:-1], F0, 2)                 # lengths differ
    bad = v.copy()
    bad[len(v) // 2] = np.nan
    raises(m.harmonics, t, bad, F0, 2)
    raises(m.harmonics, t[::-1], v, F0, 2)               # time not increasing
    raises(m.harmonics, [], [], F0, 1)
    tc = np.linspace(0, 2 * T0, 9)                        # far too coarse
    raises(m.harmonics, tc, np.sin(2 * np.pi * F0 * tc), F0, 2)
    raises(m.harmonics, t, np.zeros_like(t), F0, 2)       # no fundamental
    raises(m.thd_dbc, t, 0.8 * np.sin(2 * np.pi * F0 * t), F0, 2, 1)   # no harmonic asked


# ----------------------------------------------------------------------- gain

def test_gain_sign_and_size():
    t = nonuniform_grid(2 * T0, 50e-9)
    vin = 0.2 * np.sin(2 * np.pi * F0 * t)
    lag = np.radians(5)
    vout = 0.8 * np.sin(2 * np.pi * F0 * t - lag) + 0.8
    g = m.gain(t, vin, vout, F0, 1)
    assert abs(g - 4) < 1e-4, g
    g_inv = m.gain(t, vin, 1.6 - vout, F0, 1)
    assert abs(g_inv + 4) < 1e-4, g_inv
    mag, ph = m.gain_phase(t, vin, vout, F0, 1)
    assert abs(mag - 4) < 1e-4 and abs(ph + 5) < 0.01
    # half the output is half the gain
    assert abs(m.gain(t, vin, 0.5 * vout, F0, 1) - 2) < 1e-4
    # quadrature: the sign would be a guess
    raises(m.gain, t, vin, 0.8 * np.cos(2 * np.pi * F0 * t), F0, 1)
    raises(m.gain, t, np.zeros_like(t), vout, F0, 1)


# ------------------------------------------------------------------- settling

TAU = 20e-9
T_STEP = 100e-9


def step(t, rising=True):
    x = np.where(t >= T_STEP, 1 - np.exp(-(t - T_STEP) / TAU), 0.0)
    return 0.3 + (x if rising else 1 - x)


def test_settle_rising_and_falling():
    t = nonuniform_grid(1.5e-6, 0.5e-9)
    exact = TAU * math.log(1000)
    for rising in (True, False):
        ts = m.settle_time(t, step(t, rising), T_STEP, 1e-3)
        assert abs(ts / exact - 1) < 0.01, (rising, ts, exact)
    # a band twice as wide settles a tau*ln(2) sooner, an error the test sees
    ts2 = m.settle_time(t, step(t), T_STEP, 2e-3)
    assert abs(ts2 / (TAU * math.log(500)) - 1) < 0.01


def test_settle_counts_from_t0():
    t = nonuniform_grid(1.5e-6, 0.5e-9)
    exact = TAU * math.log(1000)
    ts = m.settle_time(t, step(t), 50e-9, 1e-3)
    assert abs(ts / (exact + 50e-9) - 1) < 0.01


def test_settle_takes_the_last_exit_in_both_orders():
    t = nonuniform_grid(2e-6, 0.5e-9)
    base = np.full_like(t, 0.5)

    def bump(tc, height, width=10e-9):
        return height * np.exp(-((t - tc) / width) ** 2)
    # a large excursion then a small late one, and a small one then a large late one
    for first, second in ((0.1, 0.004), (0.004, 0.1)):
        v = base + bump(200e-9, first) + bump(600e-9, second)
        ts = m.settle_time(t, v, 0.0, 1e-3)
        # the later bump leaves +/-1 mV at 600 ns + width*sqrt(ln(height/1 mV))
        expect = 600e-9 + 10e-9 * math.sqrt(math.log(second / 1e-3))
        assert abs(ts - expect) < 0.5e-9, (first, second, ts, expect)


def test_settle_failures():
    t = nonuniform_grid(1.5e-6, 0.5e-9)
    v = step(t)
    raises(m.settle_time, t, v + 1e-2 * np.sin(2 * np.pi * 30e6 * t), T_STEP, 1e-3)  # never settles
    ramp = 0.3 + t / t[-1]                                     # still moving at the end
    raises(m.settle_time, t, ramp, T_STEP, 1e-3)
    raises(m.settle_time, t, np.full_like(t, 0.7), T_STEP, 1e-3)   # no step at all
    raises(m.settle_time, t, v, 2e-6, 1e-3)                   # t0 after the record
    raises(m.settle_time, t, v, T_STEP, 0.0)
    short = t < 150e-9                                        # cut before it settles
    raises(m.settle_time, t[short], v[short], T_STEP, 1e-3)
    bad = v.copy()
    bad[3] = np.inf
    raises(m.settle_time, t, bad, T_STEP, 1e-3)


# --------------------------------------------------------------- phase margin

def two_pole(a0, f1, f2, f):
    s = 1j * f
    return a0 / ((1 + s / f1) * (1 + s / f2))


def two_pole_pm(a0, f1, f2):
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - a0 ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(fc / f1) + math.atan(fc / f2)), fc


def test_phase_margin_two_pole():
    f = np.logspace(0, 9, 9 * 20 + 1)           # dec 20, as a bench sweeps
    for f2 in (20e6, 3e6, 1e6):
        T = two_pole(1e4, 100.0, f2, f)
        pm, ugf = m.phase_margin(f, T.real, T.imag)
        pm_x, fc_x = two_pole_pm(1e4, 100.0, f2)
        assert abs(pm - pm_x) < 0.5, (f2, pm, pm_x)
        assert abs(ugf / fc_x - 1) < 0.01, (f2, ugf, fc_x)


def test_phase_margin_past_minus_180_unwrapped():
    # three poles: the phase passes -180 before |T| = 1 -> negative margin
    f = np.logspace(0, 9, 181)
    s = 1j * f
    T = 1e4 / ((1 + s / 100) * (1 + s / 1e5) * (1 + s / 2e5))
    pm, _ = m.phase_margin(f, T.real, T.imag)
    assert pm < -10, pm


def test_phase_margin_picks_the_worst_crossing_in_both_orders():
    f = np.logspace(3, 9, 121)
    lf = np.log10(f)
    # |T| falls through 1 at 10^5 Hz, rises above 1, falls again at 10^7 Hz
    mag = np.where(lf < 6, 10 ** (5 - lf), 10 ** (1 - abs(lf - 6.5) * 2))
    mag = np.where(lf < 5.75, 10 ** (5 - lf), mag)
    for ph_a, ph_b in ((-120.0, -150.0), (-150.0, -120.0)):
        ph = np.interp(lf, [3, 5, 6, 7, 9], [-90, ph_a, -100, ph_b, -170])
        T = mag * np.exp(1j * np.radians(ph))
        pm, ugf = m.phase_margin(f, T.real, T.imag)
        assert abs(pm - 30) < 0.5, (ph_a, ph_b, pm)
        f_worst = 1e5 if ph_a < ph_b else 1e7
        assert abs(math.log10(ugf / f_worst)) < 0.02, (ugf, f_worst)


def test_phase_margin_failures():
    f = np.logspace(0, 9, 181)
    T = two_pole(1e4, 100.0, 20e6, f)
    raises(m.phase_margin, f, -T.real, -T.imag)          # inverted: positive feedback sign
    T_low = two_pole(0.5, 100.0, 20e6, f)
    raises(m.phase_margin, f, T_low.real, T_low.imag)     # starts below 1
    T_nc = two_pole(1e4, 100.0, 20e6, f[:81])             # stops at 10 kHz, never crosses
    raises(m.phase_margin, f[:81], T_nc.real, T_nc.imag)
    raises(m.phase_margin, f, T.real[:-1], T.imag)
    bad = T.real.copy()
    bad[5] = np.nan
    raises(m.phase_margin, f, bad, T.imag)


# ---------------------------------------------------------------------- noise

def test_noise_flat_exact():
    f = np.logspace(1, 7, 121)
    d = np.full_like(f, 10e-9)
    got = m.noise_rms(f, d, 150.0, 7e5)                  # edges between grid points
    assert abs(got / math.sqrt(1e-16 * (7e5 - 150)) - 1) < 1e-12
    got = m.noise_rms(f, d, 100.0, 1e6)                  # edges on grid points
    assert abs(got / math.sqrt(1e-16 * (1e6 - 100)) - 1) < 1e-12


def test_noise_one_over_f():
    f = np.logspace(2, 6, 81)                            # dec 20
    k = (50e-9) ** 2 * 1e3                               # 50 nV/rtHz at 1 kHz
    d = np.sqrt(k / f)
    exact = math.sqrt(k * math.log(1e6 / 1e2))
    got = m.noise_rms(f, d, 100.0, 1e6)
    assert abs(got / exact - 1) < 2e-3, (got, exact)
    # flicker plus white: powers add
    w = 10e-9
    got = m.noise_rms(f, np.sqrt(k / f + w ** 2), 100.0, 1e6)
    assert abs(got / math.sqrt(exact ** 2 + w ** 2 * (1e6 - 100)) - 1) < 2e-3


def test_noise_failures():
    f = np.logspace(2, 6, 81)
    d = np.full_like(f, 1e-8)
    raises(m.noise_rms, f, d, 50.0, 1e6)                 # band starts below the record
    raises(m.noise_rms, f, d, 100.0, 2e6)
    raises(m.noise_rms, f, d, 1e5, 1e3)                  # swapped edges
    raises(m.noise_rms, f, -d, 100.0, 1e6)
    bad = d.copy()
    bad[10] = np.nan
    raises(m.noise_rms, f, bad, 100.0, 1e6)
    raises(m.noise_rms, f[:1], d[:1], 100.0, 1e6)


def test_dr_db():
    assert abs(m.dr_db(1.6, 115e-6) - 73.8375) < 1e-3
    assert abs(m.dr_db(1.6, 230e-6) - (73.8375 - 6.0206)) < 1e-3
    raises(m.dr_db, 1.6, 0.0)
    raises(m.dr_db, 1.6, float("nan"))
    raises(m.dr_db, -1.6, 1e-4)


def test_sigma():
    assert abs(m.sigma([1.0, 2.0, 3.0, 4.0]) - math.sqrt(5 / 3)) < 1e-12
    assert abs(m.sigma([4.0, 1.0, 3.0, 2.0]) - math.sqrt(5 / 3)) < 1e-12
    raises(m.sigma, [1.0])
    raises(m.sigma, [])
    raises(m.sigma, [1.0, float("nan")])


# --------------------------------------------------------------------- wrdata

def _write(text):
    fd, path = tempfile.mkstemp(suffix=".dat")
    with os.fdopen(fd, "w") as fh:
        fh.write(text)
    return path


GOOD = (" time            v(outp,outn)    v(inp)         \n"
        " 0.00000000e+00  1.00000000e-03  2.00000000e-01 \n"
        " 1.00000000e-07  2.50000000e-03  2.10000000e-01 \n")

AC = (" frequency       v(ret)          v(ret)         \n"
      " 1.00000000e+01  9.96067682e-01 -6.25847783e-02 \n"
      " 3.16227766e+01  9.62020936e-01 -1.91145638e-01 \n")


def test_read_wrdata_good():
    d = m.read_wrdata(_write(GOOD))
    assert list(d) == ["time", "v(outp,outn)", "v(inp)"]
    assert np.allclose(d["time"], [0, 1e-7])
    assert np.allclose(m.column(d, "V(OUTP,OUTN)"), [1e-3, 2.5e-3])
    assert np.allclose(m.scale(d), [0, 1e-7])
    raises(m.column, d, "v(outn)")
    # 'wrdata FILE all' writes the scale twice: the copy is dropped
    rep = m.read_wrdata(_write(" frequency frequency onoise_spectrum\n 1e2 1e2 3e-7\n 2e2 2e2 2e-7\n"))
    assert list(rep) == ["frequency", "onoise_spectrum"]
    raises(m.read_wrdata, _write(" time v(a) v(b) v(a)\n 0 1 2 3\n 1 1 2 3\n"))   # same name, other data
    a = m.read_wrdata(_write(AC))
    assert np.iscomplexobj(a["v(ret)"])
    assert abs(a["v(ret)"][1] - (0.962020936 - 0.191145638j)) < 1e-12


def test_read_wrdata_bad():
    missing = os.path.join(tempfile.gettempdir(), "no_such_dir_x", "none.dat")
    raises(m.read_wrdata, missing)
    raises(m.read_wrdata, _write(""))
    raises(m.read_wrdata, _write("\n \n"))
    raises(m.read_wrdata, _write(GOOD.splitlines()[0] + "\n"))            # header only
    raises(m.read_wrdata, _write(GOOD + " 2.0e-07  3.0e-03\n"))            # short line
    raises(m.read_wrdata, _write(GOOD + " 2.0e-07  3.0e-03 0.2 0.3\n"))    # long line
    raises(m.read_wrdata, _write(GOOD + " 2.0e-07  abc  0.2\n"))           # garbled
    raises(m.read_wrdata, _write(GOOD + " 2.0e-07  nan  0.2\n"))           # NaN
    raises(m.read_wrdata, _write("".join(GOOD.splitlines(True)[1:])))    # no names


# ---------------------------------------------------------------------- CLI

def test_cli(capsys=None):
    t = nonuniform_grid(3 * T0, 50e-9)
    v = distorted(t, h3_dbc=-200)
    lines = [" time  v(outp,outn)"] + [f" {a:.12e}  {b:.12e}" for a, b in zip(t, v)]
    path = _write("\n".join(lines) + "\n")
    import io
    import contextlib
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        rc = m.main(["thd", path, "--f0", "20e3", "--periods", "2", "--col", "v(outp,outn)"])
    assert rc == 0
    out = dict(ln.split(" = ") for ln in buf.getvalue().splitlines())
    assert abs(float(out["thd_dbc"]) + 60) < 0.05
    err = io.StringIO()
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(err):
        rc = m.main(["thd", path + ".missing", "--f0", "20e3", "--col", "v(outp,outn)"])
    assert rc == 1 and "error" in err.getvalue()
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
        rc = m.main(["thd", path, "--f0", "20e3", "--periods", "9", "--col", "v(outp,outn)"])
    assert rc == 1


if __name__ == "__main__":
    names = [n for n in sorted(globals()) if n.startswith("test_")]
    passed = failed = 0
    for n in names:
        try:
            globals()[n]()
            passed += 1
        except Exception as exc:  # noqa: BLE001
            failed += 1
            print(f"FAIL {n}: {exc!r}")
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
