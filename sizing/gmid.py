"""gm/Id look-up on the table that sizing/characterise.py generates.

    t = Table.load("sizing/gmid_table.csv")
    p = t.lookup("nfet_01v8", "tt", l_um=1.0, gm_id=10.0, vds=0.45)
    p.id_w, p.vgs, p.vdsat, p.gm_gds, p.ft_hz
    w_um = t.width("nfet_01v8", "tt", 1.0, 10.0, 0.45, id_a=100e-6)

Each (device, corner, L, Vds) curve is read along Vgs from the point of
highest gm/Id upward, where gm/Id falls monotonically; a query gm/Id is
placed on that branch by linear interpolation between the two bracketing
Vgs points. Between grid values of L and Vds the results are interpolated
linearly (L on a log scale); at grid values they are exact.
"""
import bisect
import csv
import math
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ["device", "corner", "l_um", "vds", "vgs", "id_w", "gm_id", "gm_gds", "ft_hz", "vdsat"]
ID_FLOOR = 1e-9          # A/um: below it the curve is leakage, not a bias point
FIELDS = ["vgs", "id_w", "gm_gds", "ft_hz", "vdsat"]


class TableError(Exception):
    """The table is missing, garbled, or cannot answer a query."""


@dataclass
class Point:
    vgs: float
    id_w: float       # A per um of width
    gm_gds: float
    ft_hz: float
    vdsat: float


class Table:
    def __init__(self, rows):
        self.curves = {}
        for r in rows:
            key = (r["device"], r["corner"], r["l_um"], r["vds"])
            self.curves.setdefault(key, []).append(r)
        if not self.curves:
            raise TableError("gm/Id table has no rows")
        for key, pts in self.curves.items():
            pts.sort(key=lambda r: r["vgs"])
            # keep the falling branch: from the highest gm/Id upward in Vgs,
            # above the leakage floor where gm/Id no longer means inversion
            live = [i for i in range(len(pts)) if pts[i]["id_w"] >= ID_FLOOR] or [len(pts) - 1]
            k = max(live, key=lambda i: pts[i]["gm_id"])
            branch = [pts[k]]
            for r in pts[k + 1:]:
                if r["gm_id"] < branch[-1]["gm_id"]:
                    branch.append(r)
            self.curves[key] = branch
        self.grid = {}
        for dev, corner, l, vds in self.curves:
            g = self.grid.setdefault((dev, corner), (set(), set()))
            g[0].add(l)
            g[1].add(vds)
        self.grid = {k: (sorted(v[0]), sorted(v[1])) for k, v in self.grid.items()}

    @classmethod
    def load(cls, path):
        p = Path(path)
        if not p.is_file():
            raise TableError(f"gm/Id table not found: {p}")
        lines = [ln for ln in p.read_text().splitlines() if ln.strip() and not ln.startswith("#")]
        if not lines:
            raise TableError(f"gm/Id table is empty: {p}")
        reader = csv.DictReader(lines)
        if reader.fieldnames != COLUMNS:
            raise TableError(f"gm/Id table {p}: header {reader.fieldnames} is not {COLUMNS}")
        rows = []
        for n, r in enumerate(reader, start=2):
            try:
                row = {"device": r["device"], "corner": r["corner"]}
                for c in COLUMNS[2:]:
                    v = float(r[c])
                    if not math.isfinite(v):
                        raise ValueError(c)
                    row[c] = v
            except (TypeError, ValueError, KeyError) as e:
                raise TableError(f"gm/Id table {p}: garbled row {n}: {e}") from None
            rows.append(row)
        return cls(rows)

    def _curve_point(self, key, gm_id):
        br = self.curves[key]
        # branch gm_id falls with index; find i with br[i].gm_id >= gm_id >= br[i+1].gm_id
        g = [-r["gm_id"] for r in br]
        i = bisect.bisect_left(g, -gm_id)
        if i < len(br) and br[i]["gm_id"] == gm_id:
            return {f: br[i][f] for f in FIELDS}
        if i == 0 or i >= len(br):
            lo, hi = br[-1]["gm_id"], br[0]["gm_id"]
            raise TableError(f"gm/Id {gm_id:g} outside {lo:.3g}..{hi:.3g} for {key}")
        a, b = br[i - 1], br[i]
        t = (a["gm_id"] - gm_id) / (a["gm_id"] - b["gm_id"])
        return {f: a[f] + t * (b[f] - a[f]) for f in FIELDS}

    @staticmethod
    def _bracket(grid, x, what):
        if x < grid[0] - 1e-12 or x > grid[-1] + 1e-12:
            raise TableError(f"{what} {x:g} outside the table's {grid[0]:g}..{grid[-1]:g}")
        for v in grid:
            if abs(v - x) <= 1e-9 * max(1.0, abs(x)):
                return [(v, 1.0)]
        j = bisect.bisect_left(grid, x)
        a, b = grid[j - 1], grid[j]
        return a, b

    def lookup(self, device, corner, l_um, gm_id, vds):
        if (device, corner) not in self.grid:
            raise TableError(f"no {device} at corner {corner} in the table")
        ls, vs = self.grid[(device, corner)]
        lw = self._weights(ls, l_um, "L", log=True)
        vw = self._weights(vs, vds, "Vds", log=False)
        acc = {f: 0.0 for f in FIELDS}
        for l, wl in lw:
            for v, wv in vw:
                p = self._curve_point((device, corner, l, v), gm_id)
                for f in FIELDS:
                    acc[f] += wl * wv * p[f]
        return Point(**acc)

    def _density_point(self, key, id_w):
        """Point of a curve at a current density, interpolated in log(id_w)."""
        br = self.curves[key]
        ids = [r["id_w"] for r in br]       # rises along the branch
        if not br[0]["id_w"] <= id_w <= br[-1]["id_w"]:
            raise TableError(f"density {id_w:.3g} A/um outside {ids[0]:.3g}..{ids[-1]:.3g} for {key}")
        i = bisect.bisect_left(ids, id_w)
        if ids[i] == id_w:
            r = br[i]
            return {f: r[f] for f in FIELDS + ["gm_id"]}
        a, b = br[i - 1], br[i]
        t = (math.log(id_w) - math.log(a["id_w"])) / (math.log(b["id_w"]) - math.log(a["id_w"]))
        return {f: a[f] + t * (b[f] - a[f]) for f in FIELDS + ["gm_id"]}

    def at_density(self, device, corner, l_um, id_w, vds):
        """Operating point (with gm_id) of a device carrying id_w A/um."""
        if (device, corner) not in self.grid:
            raise TableError(f"no {device} at corner {corner} in the table")
        ls, vs = self.grid[(device, corner)]
        acc = {f: 0.0 for f in FIELDS + ["gm_id"]}
        for l, wl in self._weights(ls, l_um, "L", log=True):
            for v, wv in self._weights(vs, vds, "Vds", log=False):
                p = self._density_point((device, corner, l, v), id_w)
                for f in acc:
                    acc[f] += wl * wv * p[f]
        gm_id = acc.pop("gm_id")
        pt = Point(**acc)
        pt.gm_id = gm_id
        return pt

    def _weights(self, grid, x, what, log):
        br = self._bracket(grid, x, what)
        if isinstance(br, list):
            return br
        a, b = br
        if log:
            t = (math.log(x) - math.log(a)) / (math.log(b) - math.log(a))
        else:
            t = (x - a) / (b - a)
        return [(a, 1.0 - t), (b, t)]

    def width(self, device, corner, l_um, gm_id, vds, id_a):
        """W in um that carries id_a at this gm/Id and L."""
        return id_a / self.lookup(device, corner, l_um, gm_id, vds).id_w

    def lengths(self, device, corner):
        return list(self.grid[(device, corner)][0])
