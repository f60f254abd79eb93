# ============================================================================
# split.py
# gm/Id resource allocation: splits, sizes, headroom, ranking
# ============================================================================
# An L realises a split where every group's W lies within the kit's range and
# its area floor and cap, and every headroom line holds by 50 mV at tt, ss
# (-40 C, 1.62 V) and ff (125 C, 1.98 V) with the currents scaled as the bias
# generator scales them. Pure computation; sizing/search.py simulates.
import itertools
import math
from dataclasses import dataclass, field

from gmid import TableError

TOTAL_A = 1.0e-3
STEP = 0.05
VDD = {"tt": 1.8, "ss": 1.62, "ff": 1.98}
MARGIN_V = 0.05          # every headroom line holds by this much
RESERVE_MIN = 0.05       # the split keeps at least this share of 1.0 mA unspent
W_MIN_UM = 0.42          # kit: least drawn width of a finger
W_FINGER_MAX_UM = 10.0   # widest finger this project draws
W_TOTAL_MAX_UM = 2000.0  # a group wider than this does not fit the cell
VOCM = 0.8
OUT_LO, OUT_HI = 0.4, 1.2
VICM = (0.0, 0.4)
# network (ip/hailin_fb.spice): Rg = Rsh = 1 unit, Rf = 4 units; 1 k source
R_UNIT, R_SRC = 5.0e3, 1.0e3


@dataclass(frozen=True)
class Role:
    device: str
    stage: str           # which share pays for it
    gm_id: float         # at tt
    l_factor: float      # L = l_factor * candidate L, snapped to the grid
    frac: float          # current of one device as a fraction of its stage's current
    area_floor: float    # um^2 per device (matching, flicker)
    area_cap: float      # um^2 per device
    vds: float           # Vds at which the table is read
    unit: bool = False   # drawn in unit fingers that a bias replica copies
    multiple: int = 1    # finger count the layout's rows take (ABBA rows, interdigitated pairs)


# Fractions of each stage's current: stage 1 = tail 0.4, fold sources and both
# cascodes 0.3 a side, sinks 0.5 a side (fixed 0.25 + CMFB 0.25: fixed < top
# source, DR-11); stage 2 = 0.5 a side; CMFB = tail 0.4, error pair 0.2 each
# (the rest of the CMFB share feeds its mirrors and the VCMFB diode).
# L factors: the candidate L is the L of the current sources (tail, fold
# sources, stage-2 loads, stage-2 NMOS); the pair and the cascodes take half of
# it, the sinks and the CMFB tail twice it (matching and flicker by area).
ROLES = {
    "pair":     Role("pfet_01v8", "stage1", 16.5, 0.5, 0.20, 150.0, 1000.0, 0.45),
    "tail":     Role("pfet_01v8", "stage1", 14.0, 1.0, 0.40, 0.0, 2000.0, 0.2, unit=True, multiple=4),
    "fold_src": Role("pfet_01v8", "stage1", 10.0, 1.0, 0.30, 100.0, 1000.0, 0.45, unit=True, multiple=8),
    "pcasc":    Role("pfet_01v8", "stage1", 15.0, 0.5, 0.30, 0.0, 1000.0, 0.45),
    "sink_fix": Role("nfet_01v8", "stage1", 10.0, 2.0, 0.25, 100.0, 1000.0, 0.45, unit=True, multiple=4),
    "sink_cm":  Role("nfet_01v8", "stage1", 10.0, 2.0, 0.25, 100.0, 1000.0, 0.45, unit=True, multiple=4),
    "ncasc":    Role("nfet_01v8", "stage1", 15.0, 0.5, 0.30, 0.0, 1000.0, 0.45),
    "cs2":      Role("nfet_01v8", "stage2", 8.0, 1.0, 0.50, 0.0, 1000.0, 0.45),
    "load2":    Role("pfet_01v8", "stage2", 10.0, 1.0, 0.50, 0.0, 1000.0, 0.45, unit=True),
    "cm_pair":  Role("nfet_01v8", "cmfb", 21.0, 0.5, 0.13, 0.0, 500.0, 0.45),
    "cm_tail":  Role("nfet_01v8", "cmfb", 19.0, 2.0, 0.27, 0.0, 1000.0, 0.2, unit=True),
    "cm_load":  Role("pfet_01v8", "cmfb", 14.0, 0.5, 0.13, 0.0, 500.0, 0.45),
    "cm_mirror": Role("pfet_01v8", "cmfb", 14.0, 0.5, 0.107, 0.0, 500.0, 0.45),
}
STAGES = ("bias", "stage1", "stage2", "cmfb")
# How the bias generator scales every current away from tt (weak-inversion
# beta multiplier: I = n Ut ln K / R; ss: cold and high R, ff: hot and low R).
SPREAD = {"tt": 1.0, "ss": 0.70, "ff": 1.45}


@dataclass
class Group:
    name: str
    l_um: float
    current_a: float
    w_um: float
    nf: int
    gm_id: float
    corners: dict = field(default_factory=dict)   # corner -> table Point


@dataclass
class Candidate:
    split: dict
    l_um: float
    which: str                 # "shortest" or "longest"
    groups: dict
    lines: dict                # headroom line -> least slack over corners and vicm (V)
    figures: dict = field(default_factory=dict)
    margins: dict = field(default_factory=dict)
    headroom_rank: int = 0     # rank of its split by headroom (the order of simulation)

    @property
    def headroom_margin(self):
        """Least slack beyond the 50 mV that every line already keeps, in units of 50 mV."""
        return min(self.lines.values()) / MARGIN_V


def splits(bias=(0.05, 0.10), stage1=(0.30, 0.50), stage2=(0.25, 0.45), cmfb=(0.05, 0.15),
           reserve_min=0.0):
    """Every split on the 0.05 grid within the ranges, summing to 1 with reserve >= reserve_min."""
    def rng(lo, hi):
        n0, n1 = round(lo / STEP), round(hi / STEP)
        return [round(k * STEP, 2) for k in range(n0, n1 + 1)]
    out = []
    for b, s1, s2, c in itertools.product(rng(*bias), rng(*stage1), rng(*stage2), rng(*cmfb)):
        res = round(1.0 - b - s1 - s2 - c, 2) + 0.0
        if res >= reserve_min - 1e-9:
            out.append({"bias": b, "stage1": s1, "stage2": s2, "cmfb": c, "reserve": res})
    return out


def check_split(split):
    if set(split) != set(STAGES) | {"reserve"}:
        raise ValueError(f"split needs {STAGES} and reserve, got {sorted(split)}")
    if any(v < 0 for v in split.values()):
        raise ValueError(f"split has a negative share: {split}")
    if abs(sum(split.values()) - 1.0) > 1e-6:
        raise ValueError(f"split sums to {sum(split.values()):.3f}, not 1")


def snap(grid, x):
    return min(grid, key=lambda g: (abs(math.log(g) - math.log(x)), g))


def size_group(table, name, role, l_um, current_a):
    """W and nf of one device of a group at tt, or None where it cannot be drawn."""
    p = table.lookup(role.device, "tt", l_um, role.gm_id, role.vds)
    w = current_a / p.id_w
    nf = max(1, math.ceil(w / W_FINGER_MAX_UM))
    if w / nf < W_MIN_UM or w > W_TOTAL_MAX_UM:
        return None
    area = w * l_um
    if area < role.area_floor or area > role.area_cap:
        return None
    return Group(name, l_um, current_a, w, nf, role.gm_id)


def summing_node(vicm):
    """DC voltage of VIP/VIN: Rf from VOCM, Rg + source from vicm, Rsh to 0."""
    gf, gg, gs = 1 / (4 * R_UNIT), 1 / (R_UNIT + R_SRC), 1 / R_UNIT
    return (VOCM * gf + vicm * gg) / (gf + gg + gs)


def headroom(groups, corner):
    """Slack in volts of each headroom line at one corner (worst over vicm)."""
    vdd = VDD[corner]
    p = {n: g.corners[corner] for n, g in groups.items()}
    vs_hi = max(summing_node(v) for v in VICM)
    lines = {}
    # DR-1 / DR-7: tail and pair under the summing node at its highest
    lines["pair_tail"] = vdd - vs_hi - p["pair"].vgs - p["tail"].vdsat - MARGIN_V
    # DR-4: O1 sits at the stage-2 NMOS Vgs; sink and cascode fit below it
    o1 = p["cs2"].vgs
    lines["o1_stack"] = o1 - p["sink_fix"].vdsat - p["ncasc"].vdsat - 0.1
    # PMOS side of stage 1: source and cascode fit above O1
    lines["o1_top"] = vdd - o1 - p["fold_src"].vdsat - p["pcasc"].vdsat - MARGIN_V
    # VBPC stays above ground: VDD - Vsd,src - Vsg,casc >= 0.1 V
    lines["vbpc"] = vdd - (p["fold_src"].vdsat + MARGIN_V) - p["pcasc"].vgs - 0.1
    # DR-5: stage-2 load at the highest output, NMOS at the lowest
    lines["load2"] = vdd - OUT_HI - p["load2"].vdsat - MARGIN_V
    lines["cs2_low"] = OUT_LO - p["cs2"].vdsat - MARGIN_V
    # DR-2: CMFB NMOS pair with its gate at VOCM over its tail
    lines["cm_pair"] = VOCM - p["cm_pair"].vgs - p["cm_tail"].vdsat - MARGIN_V
    return lines


class Infeasible(Exception):
    """A split cannot be realised at an L; the message says why."""


def realise(table, split, l_um, spread=SPREAD):
    """(groups, lines) of a split at one candidate L; raises Infeasible with the reason."""
    check_split(split)
    grid = table.lengths("nfet_01v8", "tt")
    groups = {}
    for name, role in ROLES.items():
        l = snap(grid, min(max(role.l_factor * l_um, grid[0]), grid[-1]))
        current = TOTAL_A * split[role.stage] * role.frac
        try:
            g = size_group(table, name, role, l, current)
        except TableError as e:
            raise Infeasible(f"{name}: {e}") from None
        if g is None:
            p = table.lookup(role.device, "tt", l, role.gm_id, role.vds)
            w = current / p.id_w
            raise Infeasible(f"{name}: W {w:.3g} um, area {w * l:.3g} um^2 at L {l:g} "
                             f"outside W {W_MIN_UM}..{W_TOTAL_MAX_UM}, area {role.area_floor:g}..{role.area_cap:g}")
        for corner in ("tt", "ss", "ff"):
            try:
                g.corners[corner] = table.at_density(role.device, corner, l,
                                                     spread[corner] * current / g.w_um, role.vds)
            except TableError as e:
                raise Infeasible(f"{name} at {corner}: {e}") from None
        groups[name] = g
    lines = {}
    for corner in ("tt", "ss", "ff"):
        for k, v in headroom(groups, corner).items():
            if v < lines.get(k, (math.inf, None))[0]:
                lines[k] = (v, corner)
    bad = [f"{k} {v * 1e3:.0f} mV short at {c}" for k, (v, c) in lines.items() if v < 0]
    if bad:
        raise Infeasible("; ".join(bad))
    return groups, {k: v for k, (v, c) in lines.items()}


def candidates(table, split, lengths=None):
    """The shortest and the longest feasible L of a split (one if they coincide, none if infeasible)."""
    lengths = lengths or table.lengths("nfet_01v8", "tt")
    feasible, reasons = [], {}
    for l in sorted(lengths):
        try:
            feasible.append((l, realise(table, split, l)))
        except Infeasible as e:
            reasons[l] = str(e)
    if not feasible:
        raise Infeasible("no L realises the split: " +
                         " | ".join(f"L {l:g}: {r}" for l, r in reasons.items()))
    picks = [("shortest", feasible[0])]
    if feasible[-1][0] != feasible[0][0]:
        picks.append(("longest", feasible[-1]))
    return [Candidate(split, l, which, groups, lines) for which, (l, (groups, lines)) in picks]


def normalised_margin(value, lo=None, hi=None):
    """(value - limit)/|limit| for a minimum, (limit - value)/|limit| for a maximum; the worse of both."""
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return -math.inf
    m = math.inf
    if lo is not None:
        m = min(m, (value - lo) / abs(lo))
    if hi is not None:
        m = min(m, (hi - value) / abs(hi))
    return m


def sorted_margins(margins):
    """(name, margin) pairs from the worst up; equal margins in name order."""
    return sorted(margins.items(), key=lambda kv: (kv[1], kv[0]))


def worst(margins):
    """Name and value of the smallest margin (ties: first name in sorted order)."""
    if not margins:
        raise ValueError("no margins to rank")
    name = min(sorted(margins), key=lambda k: margins[k])
    return name, margins[name]


TIE = 0.01   # smallest margins closer than this (1 % of a limit) to the best count as equal


def _best(cands, k=0):
    """The best candidate: the largest k-th smallest margin; those within TIE of it
    go on to the (k+1)-th smallest. Equal to the end: the first given."""
    if len(cands) == 1:
        return cands[0]
    vals = [sorted(c.margins.values()) for c in cands]
    if k >= min(len(v) for v in vals):
        return cands[0]
    top = max(v[k] for v in vals)
    group = [c for c, v in zip(cands, vals) if v[k] == top or (math.isfinite(top) and v[k] >= top - TIE)]
    return _best(group, k + 1)


def rank(cands):
    """Candidates best first by their margins sorted from the worst (lexicographic,
    margins within TIE of the best counting as equal at each place)."""
    left = [c for c in cands if c.margins]
    out = []
    while left:
        b = _best(left)
        out.append(b)
        left.remove(b)
    return out + [c for c in cands if not c.margins]
