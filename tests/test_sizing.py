# ============================================================================
# test_sizing.py
# Known answers of the gm/Id look-up and split search
# ============================================================================
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
import gmid  # noqa: E402
import split  # noqa: E402

CASES = ROOT / "tests" / "cases"

# Synthetic square-law device: id/W = 0.5 K/L (Vgs - VT)^2, gm/Id = 2/(Vgs - VT).
K, VT = 200e-6, 0.5          # A/V^2 per square, V


def square_law_rows(device="nfet_01v8", corners=("tt",), lengths=(0.5, 1.0, 2.0), vds=(0.2, 0.9),
                    k_of=lambda c: K, vt=VT):
    rows = []
    for c in corners:
        for l in lengths:
            for v in vds:
                for i in range(1, 131):
                    vgs = vt + 0.01 * i
                    vov = vgs - vt
                    id_w = 0.5 * k_of(c) / l * vov ** 2 * (1 + 0.1 * v)
                    rows.append({"device": device, "corner": c, "l_um": l, "vds": v, "vgs": vgs,
                                 "id_w": id_w, "gm_id": 2 / vov, "gm_gds": 100 * l,
                                 "ft_hz": 1e9 / l ** 2 * vov, "vdsat": vov})
    return rows


def test_square_law_width_is_known():
    t = gmid.Table(square_law_rows())
    # gm/Id 10 -> Vov 0.2 V; id/W = 0.5*200u/1*0.04*(1.02) at Vds 0.2
    w = t.width("nfet_01v8", "tt", 1.0, 10.0, 0.2, id_a=100e-6)
    expected = 100e-6 / (0.5 * K / 1.0 * 0.2 ** 2 * 1.02)
    assert w == pytest.approx(expected, rel=1e-6)
    # twice the length, twice the width (a factor of 2 must show)
    w2 = t.width("nfet_01v8", "tt", 2.0, 10.0, 0.2, id_a=100e-6)
    assert w2 == pytest.approx(2 * expected, rel=1e-6)


def test_lookup_exact_at_grid_point():
    t = gmid.Table(square_law_rows())
    p = t.lookup("nfet_01v8", "tt", 0.5, 2 / 0.3, 0.9)     # Vgs = 0.8 is a grid point
    assert p.vgs == pytest.approx(0.8, abs=1e-12)
    assert p.vdsat == pytest.approx(0.3, abs=1e-12)
    assert p.id_w == pytest.approx(0.5 * K / 0.5 * 0.09 * 1.09, rel=1e-12)


def test_lookup_between_grid_points_is_linear():
    t = gmid.Table(square_law_rows())
    # between Vds 0.2 and 0.9 at their midpoint: the mean of both ends
    a = t.lookup("nfet_01v8", "tt", 1.0, 8.0, 0.2)
    b = t.lookup("nfet_01v8", "tt", 1.0, 8.0, 0.9)
    m = t.lookup("nfet_01v8", "tt", 1.0, 8.0, 0.55)
    assert m.id_w == pytest.approx((a.id_w + b.id_w) / 2, rel=1e-9)
    # between L 0.5 and 2 at the geometric mean 1.0 (log scale): exact grid point wins
    assert t.lookup("nfet_01v8", "tt", 1.0, 8.0, 0.2).gm_gds == pytest.approx(100.0)
    # gm/Id between two Vgs points: Vgs interpolated on the falling branch
    p = t.lookup("nfet_01v8", "tt", 1.0, (2 / 0.2 + 2 / 0.21) / 2, 0.2)
    assert 0.70 < p.vgs < 0.71


def test_at_density_inverts_lookup():
    t = gmid.Table(square_law_rows())
    p = t.lookup("nfet_01v8", "tt", 1.0, 10.0, 0.2)
    q = t.at_density("nfet_01v8", "tt", 1.0, p.id_w, 0.2)
    assert q.vgs == pytest.approx(p.vgs, abs=2e-3)
    assert q.gm_id == pytest.approx(10.0, rel=0.02)
    # four times the density doubles the overdrive
    q4 = t.at_density("nfet_01v8", "tt", 1.0, 4 * p.id_w, 0.2)
    assert q4.vdsat == pytest.approx(0.4, rel=0.02)


def test_lookup_outside_range_fails():
    t = gmid.Table(square_law_rows())
    with pytest.raises(gmid.TableError):
        t.lookup("nfet_01v8", "tt", 8.0, 10.0, 0.2)
    with pytest.raises(gmid.TableError):
        t.lookup("nfet_01v8", "tt", 1.0, 500.0, 0.2)
    with pytest.raises(gmid.TableError):
        t.lookup("nfet_01v8", "ss", 1.0, 10.0, 0.2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="not found"):
        gmid.Table.load(tmp_path / "none.csv")


def test_garbled_table_fails():
    with pytest.raises(gmid.TableError, match="garbled row"):
        gmid.Table.load(CASES / "gmid_garbled.csv")
    with pytest.raises(gmid.TableError, match="header"):
        gmid.Table.load(CASES / "gmid_bad_header.csv")


def test_empty_table_fails(tmp_path):
    p = tmp_path / "empty.csv"
    p.write_text("# nothing\n")
    with pytest.raises(gmid.TableError, match="empty"):
        gmid.Table.load(p)


# --- the split search on a synthetic table --------------------------------------

def synthetic_table():
    """Square-law nfet and pfet at three corners; ss slower (higher VT), ff faster."""
    rows = []
    for dev in ("nfet_01v8", "pfet_01v8"):
        rows += square_law_rows(dev, corners=("tt", "ss", "ff"),
                                lengths=(0.15, 0.5, 1.0, 2.0, 4.0), vds=(0.2, 0.45),
                                k_of=lambda c: {"tt": K, "ss": 0.8 * K, "ff": 1.25 * K}[c], vt=0.3)
    return gmid.Table(rows)


def test_split_shortest_and_longest(monkeypatch):
    t = synthetic_table()
    # Synthetic roles: every group square law, gm/Id 12, L factor 1; the pair has an
    # area floor of 10 um^2 (W = 28 L um: L >= 0.6) and no group may pass 150 um
    # (the tail, 160 uA, is 56.5 L um wide: L <= 2.6). Feasible L: 1 and 2.
    roles = {n: split.Role(r.device, r.stage, 12.0, 1.0, r.frac, 10.0 if n == "pair" else 0.0,
                           1e9, r.vds) for n, r in split.ROLES.items()}
    monkeypatch.setattr(split, "ROLES", roles)
    monkeypatch.setattr(split, "W_TOTAL_MAX_UM", 150.0)
    sp = {"bias": 0.05, "stage1": 0.40, "stage2": 0.35, "cmfb": 0.10, "reserve": 0.10}
    cands = split.candidates(t, sp)
    assert [(c.which, c.l_um) for c in cands] == [("shortest", 1.0), ("longest", 2.0)]
    with pytest.raises(split.Infeasible, match="pair"):
        split.realise(t, sp, 0.5)
    with pytest.raises(split.Infeasible, match="tail"):
        split.realise(t, sp, 4.0)
    # the pair's W at L 1 is the square-law answer
    g = cands[0].groups["pair"]
    assert g.w_um == pytest.approx(80e-6 / (0.5 * K * (2 / 12) ** 2 * (1 + 0.1 * 0.45)), rel=5e-3)


def test_split_infeasible_is_reported(monkeypatch):
    t = synthetic_table()
    roles = {n: split.Role(r.device, r.stage, 12.0, 1.0, r.frac, 0.0, 1e9, r.vds)
             for n, r in split.ROLES.items()}
    monkeypatch.setattr(split, "ROLES", roles)
    monkeypatch.setattr(split, "W_TOTAL_MAX_UM", 1.0)       # nothing fits
    sp = {"bias": 0.05, "stage1": 0.40, "stage2": 0.35, "cmfb": 0.10, "reserve": 0.10}
    with pytest.raises(split.Infeasible, match="no L realises"):
        split.candidates(t, sp)


def test_split_must_sum_to_one():
    with pytest.raises(ValueError, match="sums to"):
        split.check_split({"bias": 0.05, "stage1": 0.40, "stage2": 0.40, "cmfb": 0.10, "reserve": 0.10})
    with pytest.raises(ValueError, match="negative"):
        split.check_split({"bias": 0.05, "stage1": 0.60, "stage2": 0.40, "cmfb": 0.10, "reserve": -0.15})
    for s in split.splits():
        assert abs(sum(s.values()) - 1) < 1e-9


def test_normalised_margin_signs():
    assert split.normalised_margin(90, lo=78) == pytest.approx(12 / 78)
    assert split.normalised_margin(70, lo=78) == pytest.approx(-8 / 78)
    assert split.normalised_margin(200, hi=400) == pytest.approx(0.5)
    assert split.normalised_margin(-80, hi=-75) == pytest.approx(5 / 75)
    assert split.normalised_margin(float("nan"), lo=1) == -math.inf


def test_worst_margin_in_both_orders():
    a = {"dc_gain": 0.2, "pm_dm": -0.1, "settle": 0.5}
    b = dict(reversed(list(a.items())))
    assert split.worst(a) == ("pm_dm", -0.1)
    assert split.worst(b) == ("pm_dm", -0.1)
    with pytest.raises(ValueError):
        split.worst({})


def test_rank_orders_by_smallest_margin_both_ways():
    def cand(m):
        c = split.Candidate({}, 1.0, "shortest", {}, {"x": 0.1})
        c.margins = m
        return c
    c1, c2 = cand({"a": 0.3, "b": 0.05}), cand({"a": 0.1, "b": 0.2})
    assert split.rank([c1, c2]) == [c2, c1]
    assert split.rank([c2, c1]) == [c2, c1]
    # smallest margins within 1 % of each other tie; the next smallest decides
    c3, c4 = cand({"a": 0.052, "b": 0.08}), cand({"a": 0.050, "b": 0.14})
    assert split.rank([c3, c4]) == [c4, c3]
    assert split.rank([c4, c3]) == [c4, c3]
    # the tie is taken against the best, not in a chain: 0.039 is not tied with 0.052
    c6, c7, c8 = cand({"a": 0.052, "b": 0.08}), cand({"a": 0.045, "b": 0.12}), cand({"a": 0.039, "b": 0.9})
    for order in ([c6, c7, c8], [c8, c7, c6], [c7, c8, c6]):
        assert split.rank(order) == [c7, c6, c8]
    # a failed figure (-inf) ranks last
    c5 = cand({"a": -math.inf, "b": 1.0})
    assert split.rank([c5, c1])[-1] is c5


def test_rank_ignores_a_row_that_every_candidate_shares():
    """A synthetic tie: one row equal in every candidate (as dynamic range nearly is)
    is the smallest margin of all; the rows that differ set the order, in every input order."""
    import itertools

    def cand(pm, settle):
        c = split.Candidate({}, 1.0, "shortest", {}, {"x": 0.1})
        c.margins = {"dynamic_range": 0.045, "pm_dm": pm, "settle": settle}
        return c
    a, b, c = cand(0.30, 0.60), cand(0.20, 0.70), cand(0.30, 0.50)
    for order in itertools.permutations([a, b, c]):
        assert split.rank(list(order)) == [a, c, b]
    assert split.sorted_margins(a.margins) == [("dynamic_range", 0.045), ("pm_dm", 0.30), ("settle", 0.60)]
    # equal margins list in name order, whatever the dict order
    assert split.sorted_margins({"b": 0.1, "a": 0.1}) == [("a", 0.1), ("b", 0.1)]


def test_summing_node_matches_hand_calculation():
    # Rf 20 k from 0.8 V, Rg + Rs 6 k from 0.4 V, Rsh 5 k to 0
    v = (0.8 / 20e3 + 0.4 / 6e3) / (1 / 20e3 + 1 / 6e3 + 1 / 5e3)
    assert split.summing_node(0.4) == pytest.approx(v, rel=1e-12)
    assert split.summing_node(0.0) < split.summing_node(0.4)


def test_worst_value_over_corners_both_ways():
    import search
    assert search.worst_value([60.0, 55.0, 70.0], 45.0, None) == 55.0      # a minimum: the least
    assert search.worst_value([70.0, 55.0, 60.0], 45.0, None) == 55.0
    assert search.worst_value([100.0, 140.0, 90.0], None, 400.0) == 140.0  # a maximum: the most
    assert search.worst_value([90.0, 140.0, 100.0], None, 400.0) == 140.0
    assert math.isnan(search.worst_value([60.0, 55.0], 45.0, None))        # a corner missing
    assert math.isnan(search.worst_value([60.0, float("nan"), 70.0], 45.0, None))
