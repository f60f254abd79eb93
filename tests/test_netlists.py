# ============================================================================
# test_netlists.py
# Netlists against the sizing choice and netlist rules
# ============================================================================
import json
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
import search  # noqa: E402
import split  # noqa: E402

CHOICE = json.loads((ROOT / "sizing" / "choice.json").read_text())
LEAVES = ["hailin_bias", "hailin_fc", "hailin_cs", "hailin_cmfb", "hailin_fb"]
ALLOWED = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
           "sky130_fd_pr__res_high_po_1p41", "sky130_fd_pr__cap_mim_m3_1"}


def devices(cell):
    text = (ROOT / "ip" / f"{cell}.spice").read_text()
    return {f"{cell}/{search.DEV.match(line).group(1)}": (group, line)
            for _, group, line in search.tagged_devices(text)}


def test_choice_is_the_record_of_the_search():
    assert CHOICE["generated_by"].startswith("python3 sizing/search.py")
    assert CHOICE["candidate"] in (ROOT / "doc" / "sizing.md").read_text()


@pytest.mark.parametrize("cell", LEAVES)
def test_sizes_match_the_choice(cell):
    """Every device of a sized group has the recorded L; outside the bias block also its W
    and nf (the bias block's reference widths are trimmed in simulation after the search)."""
    recorded = {k: v for k, v in CHOICE["devices"].items() if k.startswith(cell + "/")}
    found = {k: v for k, v in devices(cell).items() if v[0] in split.ROLES}
    assert set(found) == set(recorded)
    for name, (group, line) in found.items():
        rec = recorded[name]
        assert group == rec["group"], name
        assert search.get_param(line, "L") == pytest.approx(rec["L"]), name
        if cell != "hailin_bias":
            assert search.get_param(line, "W") == pytest.approx(rec["W"], rel=1e-6), name
            assert int(search.get_param(line, "nf")) == rec["nf"], name


@pytest.mark.parametrize("cell", LEAVES)
def test_every_mos_is_tagged_with_junctions(cell):
    lines = (ROOT / "ip" / f"{cell}.spice").read_text().split("\n")
    n = 0
    for i, line in enumerate(lines):
        m = re.match(r"^X\S+\s.*\b(sky130_fd_pr__\w+)", line)
        if not m:
            continue
        assert m.group(1) in ALLOWED, line
        if "fet_01v8" in m.group(1):
            n += 1
            assert re.match(r"^\*\s*\[\w+\] .*:", lines[i - 1]), f"no [group] reason above: {line}"
            for k in ("W", "L", "nf", "ad", "as", "pd", "ps"):
                search.get_param(line, k)
    if cell != "hailin_fb":
        assert n > 0


def test_resize_reproduces_the_choice_on_a_known_case():
    """A candidate at the designed split and L keeps every width (factor 1), and twice
    a stage's share doubles that stage's widths."""
    from gmid import Table
    table = Table.load(ROOT / "sizing" / "gmid_table.csv")
    base = search.design_split()
    groups, lines = split.realise(table, base, CHOICE["l_um"])
    c = split.Candidate(base, CHOICE["l_um"], "shortest", groups, lines)
    text = (ROOT / "ip" / "hailin_fc.spice").read_text()
    same = search.resize(text, "hailin_fc", table, base, c)
    for (_, _, a), (_, _, b) in zip(search.tagged_devices(text), search.tagged_devices(same)):
        assert search.get_param(b, "W") == pytest.approx(search.get_param(a, "W"), rel=0.02)
    double = dict(base, stage1=2 * base["stage1"])
    c2 = split.Candidate(double, CHOICE["l_um"], "shortest", groups, lines)
    twice = search.resize(text, "hailin_fc", table, base, c2)
    for (_, _, a), (_, _, b) in zip(search.tagged_devices(text), search.tagged_devices(twice)):
        assert search.get_param(b, "W") == pytest.approx(2 * search.get_param(a, "W"), rel=0.02)


def test_designed_split_is_the_chosen_one():
    """ip/ is sized at the chosen split, so the next search resizes from it."""
    assert search.design_split() == pytest.approx(CHOICE["split"])


def test_resize_moves_unit_fingers_in_whole_layout_groups():
    """At 0.875 of stage 1's share the unit-finger groups keep their finger and round their count up
    to whole layout groups (tail and sinks rows of 4, fold sources rows of 8); the pair keeps its
    48 fingers and scales its width."""
    from gmid import Table
    table = Table.load(ROOT / "sizing" / "gmid_table.csv")
    text = (ROOT / "ip" / "hailin_fc.spice").read_text()
    base = search.design_split()
    l_um = search.get_param(next(ln for ln in text.split("\n") if ln.startswith("XMT")), "L")
    groups, lines = split.realise(table, base, l_um)
    scaled = dict(base, stage1=0.875 * base["stage1"], reserve=base["reserve"] + 0.125 * base["stage1"])
    new = search.resize(text, "hailin_fc", table, base, split.Candidate(scaled, l_um, "shortest", groups, lines))
    old = {search.DEV.match(ln).group(1): ln for _, _, ln in search.tagged_devices(text)}
    got = {search.DEV.match(ln).group(1): ln for _, _, ln in search.tagged_devices(new)}
    nf = {k: int(search.get_param(v, "nf")) for k, v in got.items()}
    nf0 = {k: int(search.get_param(v, "nf")) for k, v in old.items()}
    assert nf["XMT"] == 4 * math.ceil(nf0["XMT"] * 0.875 / 4)
    assert nf["XMSP"] == 8 * math.ceil(nf0["XMSP"] * 0.875 / 8)
    assert nf["XMFP"] == 4 * math.ceil(nf0["XMFP"] * 0.875 / 4)
    assert nf["XM1P"] == nf0["XM1P"]
    finger = lambda ln: search.get_param(ln, "W") / search.get_param(ln, "nf")
    assert finger(got["XMT"]) == pytest.approx(finger(old["XMT"]), rel=1e-3)
    assert search.get_param(got["XM1P"], "W") == pytest.approx(0.875 * search.get_param(old["XM1P"], "W"), rel=1e-3)


def test_resize_keeps_the_replicas_fingers():
    """The bias block's replicas keep their finger counts: a layout multiple binds only the consumers."""
    from gmid import Table
    table = Table.load(ROOT / "sizing" / "gmid_table.csv")
    text = (ROOT / "ip" / "hailin_bias.spice").read_text()
    base = search.design_split()
    l_um = search.get_param(next(ln for ln in (ROOT / "ip" / "hailin_fc.spice").read_text().split("\n")
                                 if ln.startswith("XMT")), "L")
    groups, lines = split.realise(table, base, l_um)
    new = search.resize(text, "hailin_bias", table, base, split.Candidate(base, l_um, "shortest", groups, lines))
    for (_, _, a), (_, _, b) in zip(search.tagged_devices(text), search.tagged_devices(new)):
        assert search.get_param(a, "nf") == search.get_param(b, "nf"), a
