# ============================================================================
# test_post_vocm.py
# Known-answer tests of the VOCM range's post script
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import post_vocm  # noqa: E402

GRID = np.round(np.arange(0.1, 1.7001, 0.05), 6)


def errors(bad):
    """A CM error of 1 mV, and 50 mV at each VOCM in bad."""
    return np.array([50e-3 if any(abs(v - b) < 1e-6 for b in bad) else 1e-3 for v in GRID])


def write(path, vocm, err, header="v-sweep vocm cm_err"):
    with open(path / "char_vocm.dat", "w") as f:
        f.write(header + "\n")
        for v, e in zip(vocm, err):
            f.write(f"{v:.12e} {v:.12e} {e:.12e}\n")


def run(path, capsys):
    assert post_vocm.main(["post_vocm.py", str(path)]) == 0
    out = capsys.readouterr().out.strip().splitlines()
    return {k: float(v) for k, v in (line.split(" = ") for line in out)}


def test_whole_sweep_follows():
    assert post_vocm.follow_range(GRID, errors([])) == (0.1, 1.7)


def test_ends_cut():
    lo, hi = post_vocm.follow_range(GRID, errors([0.1, 0.15, 0.5, 1.25, 1.6]))
    assert (lo, hi) == (pytest.approx(0.55), pytest.approx(1.2))


def test_good_points_beyond_a_gap_do_not_count():
    # good from 0.1 to 0.4, a gap at 0.45 to 0.55, good from 0.6: the range starts at 0.6
    lo, hi = post_vocm.follow_range(GRID, errors([0.45, 0.5, 0.55, 1.45]))
    assert lo == pytest.approx(0.6)
    assert hi == pytest.approx(1.4)


def test_gap_above_is_mirrored():
    lo, hi = post_vocm.follow_range(GRID, errors([0.3, 1.0, 1.05]))
    assert lo == pytest.approx(0.35)
    assert hi == pytest.approx(0.95)


def test_sign_of_the_error_does_not_matter():
    err = errors([])
    err[GRID > 1.3] = -50e-3
    err[GRID < 0.4] = -50e-3
    assert post_vocm.follow_range(GRID, err) == (pytest.approx(0.4), pytest.approx(1.3))


def test_band_edge():
    err = errors([])
    err[GRID > 1.0] = 9.9e-3
    err[GRID > 1.2] = 10.1e-3
    assert post_vocm.follow_range(GRID, err)[1] == pytest.approx(1.2)


def test_nominal_point_missed_fails_both_ends():
    lo, hi = post_vocm.follow_range(GRID, errors([0.8]))
    assert lo == pytest.approx(0.8) and hi == pytest.approx(0.8)


def test_no_nominal_point():
    with pytest.raises(measure.MeasureError):
        post_vocm.follow_range(GRID + 0.02, errors([]))


def test_falling_sweep():
    with pytest.raises(measure.MeasureError):
        post_vocm.follow_range(GRID[::-1], errors([]))


def test_file(tmp_path, capsys):
    write(tmp_path, GRID, errors([0.2, 1.5]))
    got = run(tmp_path, capsys)
    assert got["vocm_min_v"] == pytest.approx(0.25)
    assert got["vocm_max_v"] == pytest.approx(1.45)


def test_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        post_vocm.main(["post_vocm.py", str(tmp_path)])


def test_missing_column(tmp_path):
    write(tmp_path, GRID, errors([]), header="v-sweep vocm other")
    with pytest.raises(measure.MeasureError):
        post_vocm.main(["post_vocm.py", str(tmp_path)])


def test_garbled_line(tmp_path):
    write(tmp_path, GRID, errors([]))
    with open(tmp_path / "char_vocm.dat", "a") as f:
        f.write("0.9 0.9 nonsense\n")
    with pytest.raises(measure.MeasureError):
        post_vocm.main(["post_vocm.py", str(tmp_path)])
