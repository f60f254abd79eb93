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
