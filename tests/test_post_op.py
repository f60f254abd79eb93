# ============================================================================
# test_post_op.py
# Known answers of the headroom and replica-ratio figures
# ============================================================================
import itertools
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import post_op  # noqa: E402

CASES = ROOT / "tests" / "cases"


def cells():
    return post_op.read_cells((CASES / "op_cells.spice").read_text())


def id_table():
    return post_op.parse_table((CASES / "op_show_id.txt").read_text())


def show(rows):
    """`show m : vds vdsat id gm` text of {path: (vds, vdsat, id, gm)}."""
    names = list(rows)
    lines = ["     device " + " ".join(names)]
    for k, p in enumerate(post_op.PARAMS):
        lines.append(f"        {p} " + " ".join(str(rows[n][k]) for n in names))
    return "\n".join(lines) + "\n"


# ---- netlist -------------------------------------------------------------------

def test_read_cells_known_devices():
    c = cells()
    assert c["hailin_fc"]["xmt"] == post_op.Device("tail", "vbpt", "vdd", 64.0, 1.0, 64)
    assert c["hailin_fc"]["xmkp"].nf == 20                    # continuation line
    assert c["hailin_bias"]["xrpt"].finger == pytest.approx(1.0)
    assert "xr1" not in c["hailin_bias"]                      # resistors are not MOS


def test_read_cells_garbled_fails():
    with pytest.raises(post_op.ShowError):
        post_op.read_cells("")
    with pytest.raises(post_op.ShowError, match="no W or L"):
        post_op.read_cells(".subckt a\nX1 d g s b sky130_fd_pr__nfet_01v8 L=1\n.ends\n")


# ---- headroom ----------------------------------------------------------------------

def test_margins_pick_least_per_block_in_both_orders(monkeypatch):
    monkeypatch.setattr(post_op, "excluded", lambda block: set())
    devs = post_op.parse_show((CASES / "op_show.txt").read_text())
    m = post_op.margins(devs, cells())
    assert m["hailin_fc"] == (pytest.approx(0.18), "xm1n")        # 0.30 - 0.12 < 0.45 - 0.10
    assert m["hailin_cmfb"][0] == pytest.approx(0.10)             # |-0.25| - 0.15
    assert post_op.margins(dict(reversed(list(devs.items()))), cells()) == m


def test_excluded_and_dummy_devices_are_left_out(monkeypatch):
    monkeypatch.setattr(post_op, "excluded", lambda block: {"xm1n"} if block == "hailin_fc" else set())
    devs = post_op.parse_show((CASES / "op_show.txt").read_text())
    assert post_op.margins(devs, cells())["hailin_fc"] == (pytest.approx(0.35), "xm1p")
    # a shorted dummy (drain on its source) at Vds 0 does not count
    monkeypatch.setattr(post_op, "excluded", lambda block: set())
    c = cells()
    c["hailin_fc"]["xm1n"] = post_op.Device("tail", "tail", "tail", 1.0, 1.0, 1)
    assert post_op.margins(devs, c)["hailin_fc"] == (pytest.approx(0.35), "xm1p")


def test_headroom_failures(monkeypatch):
    monkeypatch.setattr(post_op, "excluded", lambda block: set())
    text = (CASES / "op_show.txt").read_text()
    with pytest.raises(post_op.ShowError, match="no devices of"):
        post_op.margins(post_op.parse_show("\n".join(text.splitlines()[:6])), cells())
    c = cells()
    del c["hailin_fc"]["xm1p"]
    with pytest.raises(post_op.ShowError, match="not in the netlist"):
        post_op.margins(post_op.parse_show(text), c)
    with pytest.raises(post_op.ShowError):
        post_op.parse_show(text.replace("0.120000", ""))
    with pytest.raises(ValueError):
        post_op.parse_show(text.replace("0.450000", "abc"))


# ---- replica ratios --------------------------------------------------------------

def test_ratios_known_values():
    r = post_op.ratios(id_table(), cells())
    assert r["tail"][0] == pytest.approx(1.01)              # 161.6 uA over 64/2 x 5 uA
    assert r["tail"][1] == pytest.approx(14.0)
    assert r["load2"][0] == pytest.approx(1.02)
    assert r["cm_tail"] == (pytest.approx(1.0), pytest.approx(19.0))


def test_ratios_pick_the_worst_side_in_both_orders():
    table = id_table()
    r = post_op.ratios(table, cells())
    assert r["fold_src"][0] == pytest.approx(0.97)          # SN at -3 % beats SP at 0
    assert r["sink_fix"][0] == pytest.approx(1.025)
    assert r["sink_cm"][0] == pytest.approx(0.99)
    swapped = {k: dict(v) for k, v in table.items()}
    a, b = "m.xd.x1.xmsp.msky130_", "m.xd.x1.xmsn.msky130_"
    swapped[a], swapped[b] = swapped[b], swapped[a]
    assert post_op.ratios(swapped, cells())["fold_src"][0] == pytest.approx(0.97)
    assert post_op.ratios(dict(reversed(list(table.items()))), cells()) == r


def test_ratio_catches_a_factor_of_two_and_a_wrong_finger_count():
    table = id_table()
    table["m.xd.x1.xmt.msky130_f"]["id"] *= 2
    assert post_op.ratios(table, cells())["tail"][0] == pytest.approx(2.02)
    c = cells()
    c["hailin_bias"]["xrpt"] = post_op.Device("pt", "vbpt", "vdd", 4.0, 1.0, 4)
    assert post_op.ratios(id_table(), c)["tail"][0] == pytest.approx(2.02)   # 161.6 uA over 64/4 x 5 uA


def test_ratios_sum_the_fingers_of_a_drawn_block():
    """An extracted stage: the tail as 64 numbered one-finger devices and a shorted dummy."""
    c = cells()
    fc = {n: d for n, d in c["hailin_fc"].items() if n != "xmt"}
    table = {k: v for k, v in id_table().items() if ".xmt." not in k}
    for k in range(64):
        fc[f"x{k}"] = post_op.Device("tail", "vbpt", "vdd", 1.0, 1.0, 1)
        table[f"m.xd.x1.x{k}.msky130_"] = {"vds": 0.6, "vdsat": 0.1, "id": 161.6e-6 / 64, "gm": 14 * 161.6e-6 / 64}
    fc["x99"] = post_op.Device("vdd", "vdd", "vdd", 1.0, 1.0, 1)
    table["m.xd.x1.x99.msky130_"] = {"vds": 0.0, "vdsat": 0.1, "id": 0.0, "gm": 0.0}
    c["hailin_fc"] = fc
    assert post_op.ratios(table, c)["tail"][0] == pytest.approx(1.01)


def test_ratio_refuses_unlike_fingers_and_missing_devices():
    c = cells()
    c["hailin_bias"]["xrp"] = post_op.Device("prp", "vbp", "vdd", 2.0, 1.0, 1)
    with pytest.raises(post_op.ShowError, match="different fingers"):
        post_op.ratios(id_table(), c)
    table = id_table()
    del table["m.xd.xcm.xtl.msky130_"]
    with pytest.raises(post_op.ShowError, match="xtl"):
        post_op.ratios(table, cells())
    c = cells()
    del c["hailin_fc"]["xmsn"]
    with pytest.raises(post_op.ShowError, match="drain sn"):
        post_op.ratios(id_table(), c)
    with pytest.raises(post_op.ShowError):                  # vds/vdsat only: no currents
        post_op.ratios(post_op.parse_table((CASES / "op_show.txt").read_text()), cells())


# ---- command ------------------------------------------------------------------------

def test_main_refuses_a_device_missing_from_the_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(post_op, "excluded", lambda block: set())
    (tmp_path / "op_show.txt").write_text((CASES / "op_show_id.txt").read_text())
    (tmp_path / "cells.spice").write_text((CASES / "op_cells.spice").read_text().replace("XMSN SN", "XMSQ SN"))
    with pytest.raises(post_op.ShowError, match="not in the netlist"):
        post_op.main(["post_op.py", str(tmp_path)])


def test_main_on_a_whole_case(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(post_op, "excluded", lambda block: set())
    rows = {}
    for path, p in id_table().items():
        rows[path] = (p["vds"], p["vdsat"], p["id"], p["gm"])
    rows["m.xd.xb.xm1.msky130_f"] = (0.5, 0.1, 5e-6, 1e-4)
    for line, devs in post_op.LINES.items():
        for dev in devs:
            rows[f"m.xd.xb.{dev}.msky130_"] = (0.5, 0.1, 5e-6 / len(devs), 1e-4)
    rows["m.xd.xb.xm7a.msky130_"] = (0.0, 0.1, 1e-12, 0.0)        # cut half: no current, no headroom
    (tmp_path / "op_show.txt").write_text(show(rows))
    feeds = "".join(f"{dev.upper()} D{k} G VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1\n"
                    for k, dev in enumerate(d for devs in post_op.LINES.values() for d in devs))
    netlist = (CASES / "op_cells.spice").read_text().replace("XR1  VR", feeds + "XR1  VR")
    (tmp_path / "cells.spice").write_text(netlist)
    assert post_op.main(["post_op.py", str(tmp_path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(out["bias_ratio_err_pct"]) == pytest.approx(3.0)
    assert float(out["ratio_fold_src"]) == pytest.approx(0.97)
    assert float(out["sat_fc_mv"]) == pytest.approx(110.0)     # sinks: 0.29 - 0.18
    assert float(out["i_line_vbn_ua"]) == pytest.approx(2.5)   # one half cut
    assert float(out["i_line_vbnc_ua"]) == pytest.approx(5.0)
    assert float(out["i_tail_ua"]) == pytest.approx(161.6)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(OSError):
        post_op.main(["post_op.py", str(tmp_path)])


# ---- settings: cut halves, line and group currents ---------------------------------

def test_switched_off_devices_leave_the_headroom_figure(monkeypatch):
    monkeypatch.setattr(post_op, "excluded", lambda block: set())
    devs = post_op.parse_show((CASES / "op_show.txt").read_text())
    path = next(n for n in devs if n.split(".")[3] == "xm1n")
    table = {n: {"id": 1e-4} for n in devs}
    table[path] = {"id": -2e-9}                                  # a cut half, either sign
    assert post_op.switched_off(table) == {path}
    m = post_op.margins(devs, cells(), post_op.switched_off(table))
    assert m["hailin_fc"] == (pytest.approx(0.35), "xm1p")
    table[path] = {"id": 2e-8}                                  # 20 nA is biased
    assert post_op.switched_off(table) == set()


def test_line_currents_add_the_halves():
    table = {"m.xd.xb.xm7a.msky130_": {"id": 2.5e-6, "gm": 1.0},
             "m.xd.xb.xm7b.msky130_": {"id": -2.4e-6, "gm": 1.0},
             "m.xd.xb.xm8.msky130_f": {"id": 5e-6, "gm": 1.0}}
    got = post_op.line_currents(table, {"vbn": ("xm7a", "xm7b"), "vbnc": ("xm8",)})
    assert got["vbn"] == pytest.approx(4.9e-6)
    assert got["vbnc"] == pytest.approx(5e-6)
    del table["m.xd.xb.xm7b.msky130_"]
    with pytest.raises(post_op.ShowError, match="xm7b"):
        post_op.line_currents(table, {"vbn": ("xm7a", "xm7b")})


def test_group_currents_known_values():
    got = post_op.group_currents(id_table(), cells())
    assert got["tail"] == pytest.approx(161.6e-6)
    assert got["fold_src"] == pytest.approx(236.4e-6)           # SP 120 uA + SN 116.4 uA
    c = cells()
    for name in [n for n, d in c["hailin_fc"].items() if d.gate == "vbpt"]:
        del c["hailin_fc"][name]
    with pytest.raises(post_op.ShowError, match="tail"):
        post_op.group_currents(id_table(), c)
