"""Known-answer tests of the bench post scripts written here (benches/post_op.py)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import post_op  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_show_parse_known_values():
    devs = post_op.parse_show((CASES / "op_show.txt").read_text())
    assert devs["m.xd.x1.xm1p.msky130_"] == (0.45, 0.1)
    assert devs["m.xd.xcm.xm1.msky130_"] == (-0.25, 0.15)
    assert len(devs) == 5


def test_margins_pick_least_per_block_in_both_orders(monkeypatch):
    monkeypatch.setattr(post_op, "excluded", lambda block: set())
    devs = post_op.parse_show((CASES / "op_show.txt").read_text())
    m = post_op.margins(devs)
    assert m["hailin_fc"] == (pytest.approx(0.18), "xm1n")      # 0.30 - 0.12 < 0.45 - 0.10
    assert m["hailin_cmfb"][0] == pytest.approx(0.10)            # |-0.25| - 0.15: sign of Vds ignored
    rev = dict(reversed(list(devs.items())))
    assert post_op.margins(rev) == m


def test_excluded_devices_are_left_out(monkeypatch):
    monkeypatch.setattr(post_op, "excluded", lambda block: {"xm1n"} if block == "hailin_fc" else set())
    m = post_op.margins(post_op.parse_show((CASES / "op_show.txt").read_text()))
    assert m["hailin_fc"] == (pytest.approx(0.35), "xm1p")


def test_garbled_show_fails():
    bad = (CASES / "op_show.txt").read_text().replace("0.120000", "")
    with pytest.raises(post_op.ShowError):
        post_op.parse_show(bad)
    with pytest.raises(post_op.ShowError):
        post_op.parse_show("")
    with pytest.raises(ValueError):
        post_op.parse_show((CASES / "op_show.txt").read_text().replace("0.450000", "abc"))


def test_missing_block_fails(monkeypatch):
    monkeypatch.setattr(post_op, "excluded", lambda block: set())
    text = "\n".join((CASES / "op_show.txt").read_text().splitlines()[:6])
    with pytest.raises(post_op.ShowError, match="no devices of"):
        post_op.margins(post_op.parse_show(text))


# --- benches/post_main.py ---------------------------------------------------------

import numpy as np  # noqa: E402
import post_main  # noqa: E402


def write_main(path, gain=4.0, cm=0.8, vocm=0.8, n=7001):
    t = np.linspace(0, 140e-6, n)
    s = np.where(t >= 40e-6, np.sin(2 * np.pi * 20e3 * (t - 40e-6)), 0.0)
    vin = 0.1 * s                         # each pin +/-0.1 V: 0.4 Vppd differential
    outp, outn = cm + gain * vin, cm - gain * vin
    with open(path, "w") as f:
        f.write(" time vdd outp outn inp inn vocm\n")
        for row in zip(t, np.full(n, 1.8), outp, outn, 0.2 + vin, 0.2 - vin, np.full(n, vocm)):
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def run_main(tmp_path, capsys, **kw):
    write_main(tmp_path / "main.dat", **kw)
    assert post_main.main(["post_main.py", str(tmp_path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    return {k: float(v) for k, v in out.items()}


def test_main_known_gain_and_cm(tmp_path, capsys):
    r = run_main(tmp_path, capsys)
    assert r["gain"] == pytest.approx(4.0, rel=1e-4)
    assert r["gain_err_pct"] < 0.01
    assert r["vocm_err_mv"] < 0.01
    r = run_main(tmp_path, capsys, cm=0.805)
    assert r["vocm_err_mv"] == pytest.approx(5.0, rel=1e-3)
    r = run_main(tmp_path, capsys, cm=0.795)                    # the other sign reads the same
    assert r["vocm_err_mv"] == pytest.approx(5.0, rel=1e-3)


def test_main_factor_of_two_and_sign(tmp_path, capsys):
    assert run_main(tmp_path, capsys, gain=2.0)["gain_err_pct"] == pytest.approx(50.0, rel=1e-3)
    assert run_main(tmp_path, capsys, gain=8.0)["gain_err_pct"] == pytest.approx(100.0, rel=1e-3)
    r = run_main(tmp_path, capsys, gain=-4.0)                   # outputs swapped
    assert r["gain"] == pytest.approx(-4.0, rel=1e-4)
    assert r["gain_err_pct"] == pytest.approx(200.0, rel=1e-3)


def test_main_missing_or_garbled_fails(tmp_path):
    import measure
    with pytest.raises(measure.MeasureError):
        post_main.main(["post_main.py", str(tmp_path)])
    write_main(tmp_path / "main.dat")
    text = (tmp_path / "main.dat").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "main.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError):
        post_main.main(["post_main.py", str(tmp_path)])
    (tmp_path / "main.dat").write_text(" time vdd outp outn inp inn\n0 1.8 0 0 0 0\n")
    with pytest.raises((measure.MeasureError, KeyError)):
        post_main.main(["post_main.py", str(tmp_path)])


# --- benches/post_op.py: bias-replica ratios ------------------------------------

def geometry_stub(nf):
    """(finger W, L, nf) with every group on one finger shape, nf from a table."""
    return lambda dev: (1.0, 1.0, nf[dev])


NF = {"x1/xmt": 64, "xb/xrpt": 2, "x1/xmsp": 24, "x1/xmsn": 24, "x2/xl2p": 35, "x2/xl2n": 35,
      "xb/xrp": 1, "x1/xmfp": 20, "x1/xmfn": 20, "xb/xrn": 1, "x1/xmkp": 20, "x1/xmkn": 20,
      "xcm/xd": 20, "xcm/xet": 8, "xb/xrnt": 1}


def id_table():
    return post_op.parse_table((CASES / "op_show_id.txt").read_text())


def test_ratios_known_values():
    r = post_op.ratios(id_table(), geometry=geometry_stub(NF))
    assert r["tail"][0] == pytest.approx(1.01)             # 161.6 uA over 32 x 5 uA
    assert r["tail"][1] == pytest.approx(14.0)
    assert r["load2"][0] == pytest.approx(1.02)
    assert r["cm_tail"][0] == pytest.approx(1.0)
    assert r["cm_tail"][1] == pytest.approx(19.0)


def test_ratios_pick_the_worst_device_in_both_orders():
    table = id_table()
    r = post_op.ratios(table, geometry=geometry_stub(NF))
    assert r["fold_src"][0] == pytest.approx(0.97)         # xmsn at -3 % beats xmsp at 0
    assert r["sink_fix"][0] == pytest.approx(1.025)
    assert r["sink_cm"][0] == pytest.approx(0.99)
    swapped = {k: dict(v) for k, v in table.items()}
    a, b = "m.xd.x1.xmsp.msky130_", "m.xd.x1.xmsn.msky130_"
    swapped[a], swapped[b] = swapped[b], swapped[a]
    assert post_op.ratios(swapped, geometry=geometry_stub(NF))["fold_src"][0] == pytest.approx(0.97)
    rev = dict(reversed(list(table.items())))
    assert post_op.ratios(rev, geometry=geometry_stub(NF)) == r


def test_ratio_catches_a_factor_of_two_and_a_wrong_finger_count():
    table = id_table()
    table["m.xd.x1.xmt.msky130_f"]["id"] *= 2
    assert post_op.ratios(table, geometry=geometry_stub(NF))["tail"][0] == pytest.approx(2.02)
    nf = dict(NF, **{"xb/xrpt": 4})
    assert post_op.ratios(id_table(), geometry=geometry_stub(nf))["tail"][0] == pytest.approx(2.02)


def test_ratio_refuses_unlike_fingers_and_missing_devices():
    with pytest.raises(post_op.ShowError, match="different fingers"):
        post_op.ratios(id_table(), geometry=lambda d: (2.0 if d == "xb/xrp" else 1.0, 1.0, NF[d]))
    table = id_table()
    del table["m.xd.xb.xrnt.msky130_"]
    with pytest.raises(post_op.ShowError, match="xrnt"):
        post_op.ratios(table, geometry=geometry_stub(NF))
    with pytest.raises(post_op.ShowError):                  # vds/vdsat only: no currents
        post_op.ratios(post_op.parse_table((CASES / "op_show.txt").read_text()),
                       geometry=geometry_stub(NF))


def test_fingers_read_from_the_netlists():
    w, l, nf = post_op.fingers("x1/xmt")
    assert (w, l, nf) == (pytest.approx(9.5922, rel=1e-4), 1.5, 64)
    assert post_op.fingers("xb/xrpt") == (pytest.approx(9.5922, rel=1e-4), 1.5, 2)
    assert post_op.fingers("xcm/xd")[2] == 20
    with pytest.raises(post_op.ShowError):
        post_op.fingers("x1/xnothere")


def test_main_prints_the_worst_group(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(post_op, "fingers", geometry_stub(NF))
    monkeypatch.setattr(post_op, "excluded", lambda block: set())
    text = (CASES / "op_show_id.txt").read_text()
    (tmp_path / "op_show.txt").write_text(text)
    assert post_op.main(["post_op.py", str(tmp_path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(out["bias_ratio_err_pct"]) == pytest.approx(3.0)
    assert float(out["ratio_fold_src"]) == pytest.approx(0.97)
    (tmp_path / "op_show.txt").write_text(text.replace("0.0001164", "x"))
    with pytest.raises(ValueError):
        post_op.main(["post_op.py", str(tmp_path)])
