# ============================================================================
# test_post_thd.py
# Known-answer tests of the THD bench's post script
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import post_thd  # noqa: E402

F0 = 20e3


def write_thd(path, vppd=1.6, hd3_dbc=-80.0, hd2_dbc=None, points=20001):
    """Three periods of a sine of vppd with a third (and second) harmonic."""
    t = np.linspace(0.0, 3 / F0, points)
    a1 = vppd / 2
    v = a1 * np.sin(2 * np.pi * F0 * t)
    v += a1 * 10 ** (hd3_dbc / 20) * np.sin(2 * np.pi * 3 * F0 * t)
    if hd2_dbc is not None:
        v += a1 * 10 ** (hd2_dbc / 20) * np.cos(2 * np.pi * 2 * F0 * t)
    with open(path / "thd.dat", "w") as f:
        f.write(" time vod\n")
        for row in zip(t, v):
            f.write(f"{row[0]:.12e} {row[1]:.12e}\n")


def run(tmp_path, capsys):
    assert post_thd.main(["post_thd.py", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    return {k: float(v) for k, v in (line.split(" = ") for line in lines)}


def test_known_third_harmonic(tmp_path, capsys):
    write_thd(tmp_path, hd3_dbc=-80.0)
    r = run(tmp_path, capsys)
    assert r["thd_dbc"] == pytest.approx(-80.0, abs=0.05)
    assert r["out_vppd"] == pytest.approx(1.6, rel=1e-4)


def test_two_harmonics_add_in_power(tmp_path, capsys):
    # -80 dBc and -86 dBc: 10 log10(1e-8 + 10**-8.6) = -79.03 dBc, not the larger one
    write_thd(tmp_path, hd3_dbc=-80.0, hd2_dbc=-86.0)
    assert run(tmp_path, capsys)["thd_dbc"] == pytest.approx(-79.03, abs=0.05)
    write_thd(tmp_path, hd3_dbc=-86.0, hd2_dbc=-80.0)
    assert run(tmp_path, capsys)["thd_dbc"] == pytest.approx(-79.03, abs=0.05)


def test_swing_within_one_percent_passes(tmp_path, capsys):
    for vppd in (1.6 * 0.992, 1.6 * 1.008):
        write_thd(tmp_path, vppd=vppd)
        assert run(tmp_path, capsys)["out_vppd"] == pytest.approx(vppd, rel=1e-4)


@pytest.mark.parametrize("vppd", [1.6 * 0.985, 1.6 * 1.015, 0.8, 3.2])
def test_swing_off_full_scale_fails(tmp_path, vppd):
    write_thd(tmp_path, vppd=vppd)
    with pytest.raises(measure.MeasureError, match="full scale"):
        post_thd.main(["post_thd.py", str(tmp_path)])


def test_missing_or_garbled_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post_thd.main(["post_thd.py", str(tmp_path)])
    write_thd(tmp_path)
    lines = (tmp_path / "thd.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "thd.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        post_thd.main(["post_thd.py", str(tmp_path)])
    (tmp_path / "thd.dat").write_text(" time other\n0 0\n1e-6 0\n")
    with pytest.raises(measure.MeasureError):
        post_thd.main(["post_thd.py", str(tmp_path)])
