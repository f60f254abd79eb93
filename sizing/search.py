#!/usr/bin/env python3
# ============================================================================
# search.py
# Split search of hailin and its record
# ============================================================================
# A candidate's netlists are those of ip/ with each tagged device of a
# sizing/split.py group resized to the candidate's current and L; the netlists
# in ip/ are then set to the choice by hand, and tests/test_netlists.py holds
# them to sizing/choice.json.
import argparse
import csv
import json
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import split as S  # noqa: E402
from gmid import Table  # noqa: E402

CELLS = ["hailin_bias", "hailin_fc", "hailin_cs", "hailin_cmfb", "hailin_fb"]
# The short benches and the limits their figures are held to (the specification's).
FIGURES = {
    "dc_gain": ("ol", "dc_gain_db", 78.0, None, "dB"),
    "pm_dm": ("stb_dm", "pm_deg", 55.0, None, "deg"),
    "pm_cm": ("stb_cm", "pm_deg", 45.0, None, "deg"),
    "settle": ("settle", "t_settle_ns", None, 400.0, "ns"),
    "dynamic_range": ("noise", "dr_db", 68.0, None, "dB"),
}
POST = {"noise": "python3 benches/post_noise.py"}
# Candidates are judged at the signoff corners, each figure at its worst.
CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_TOML = """[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 125
res = "low"
cap = "low"
"""
CELL_STAGE = {"hailin_bias": "bias", "hailin_fc": "stage1", "hailin_cs": "stage2",
              "hailin_cmfb": "cmfb", "hailin_fb": None}
TAG = re.compile(r"^\*\s*\[(\w+)\]")
DEV = re.compile(r"^(X\S+)\s.*sky130_fd_pr__([np]fet_01v8)\b", re.I)


def design_split(path=HERE / "design_split.json"):
    d = json.loads(Path(path).read_text())
    S.check_split(d)
    return d


def set_param(line, name, value):
    pat = re.compile(rf"(\s{name}\s*=\s*)([^\s]+)", re.I)
    if not pat.search(line):
        raise ValueError(f"no {name}= in: {line.strip()}")
    return pat.sub(lambda m: f"{m.group(1)}{value}", line, count=1)


def get_param(line, name):
    m = re.search(rf"\s{name}\s*=\s*([^\s]+)", line, re.I)
    if not m:
        raise ValueError(f"no {name}= in: {line.strip()}")
    return float(m.group(1))


def tagged_devices(text):
    """(line index, group, device line) of every MOS preceded by a [group] tag."""
    lines = text.split("\n")
    out = []
    for i, ln in enumerate(lines):
        m = TAG.match(ln)
        if m and i + 1 < len(lines) and DEV.match(lines[i + 1]):
            out.append((i + 1, m.group(1), lines[i + 1]))
    return out


def resize(text, cell, table, base, cand):
    """The netlist text of one cell with every tagged device of a ROLES group resized.

    A current source drawn in unit fingers that a bias replica copies keeps its
    finger current: a share moves its finger count, rounded up to whole groups
    of the layout's rows. Every other device keeps its
    finger count and scales its width. An L moves the finger width so that a
    finger carries the same current at the group's gm/Id."""
    lines = text.split("\n")
    stage = CELL_STAGE[cell]
    for idx, group, line in tagged_devices(text):
        if group not in S.ROLES:
            continue
        role = S.ROLES[group]
        g = cand.groups[group]
        w0, l0, nf0 = get_param(line, "W"), get_param(line, "L"), int(get_param(line, "nf"))
        j0 = table.lookup(role.device, "tt", l0, role.gm_id, role.vds).id_w
        j1 = table.lookup(role.device, "tt", g.l_um, role.gm_id, role.vds).id_w
        scale = cand.split[stage] / base[stage] if stage else 1.0
        if role.unit:
            # whole layout groups, rounded up so that no group falls short of its share
            # the rows' multiple binds the drawn consumers, not their replicas elsewhere
            multiple = role.multiple if stage == role.stage else 1
            groups = max(1, math.ceil(nf0 * scale / multiple - 1e-6))
            finger, nf = round(w0 / nf0 * j0 / j1, 4), groups * multiple
        else:
            finger, nf = round(w0 / nf0 * j0 / j1 * scale, 4), nf0
        w = finger * nf
        ad = round(0.29 * finger * (nf + 1) / 2, 3)
        pd = round(2 * (finger + 0.58) * (nf + 1) / 2, 3)
        new = set_param(set_param(line, "W", f"{w:.6g}"), "L", f"{g.l_um:g}")
        new = set_param(new, "nf", str(nf))
        for k, v in (("ad", ad), ("as", ad), ("pd", pd), ("ps", pd)):
            new = set_param(new, k, f"{v:g}")
        lines[idx] = new
    return "\n".join(lines)


def cand_id(c):
    s = c.split
    return f"s{round(s['stage1']*100):02d}_{round(s['stage2']*100):02d}_{round(s['cmfb']*100):02d}_L{c.l_um:g}"


def write_candidate(c, table, base, outdir):
    d = outdir / cand_id(c)
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    for cell in CELLS:
        text = (ROOT / "ip" / f"{cell}.spice").read_text()
        (d / f"{cell}.spice").write_text(resize(text, cell, table, base, c))
    rel = d.relative_to(ROOT)
    rows = "\n".join(
        f'[[spec]]\nname = "{k}"\nfigure = "{b}.{f}"\n' + (f"min = {lo}\n" if lo is not None else "")
        + (f"max = {hi}\n" if hi is not None else "") + f'unit = "{u}"\n'
        for k, (b, f, lo, hi, u) in FIGURES.items())
    benches = "\n".join(f'[[bench]]\nname = "{b}"\ndeck = "benches/{b}.sp"\n'
                        + (f'post = "{POST[b]}"\n' if b in POST else "")
                        for b in sorted({v[0] for v in FIGURES.values()}))
    cfg = outdir / f"{cand_id(c)}.toml"
    cfg.write_text(f'''# split-search candidate, generated by sizing/search.py
kind = "models"
kit = "sky130"
[models]
no_liberty = "split-search candidate: only its short benches are run"
{CORNER_TOML}[library]
cells = {json.dumps(CELLS)}
schematic = "{rel}/{{cell}}.spice"
[spice]
options = "reltol=1e-4"
{benches}
{rows}''')
    return cfg


def simulate(cfg, bench):
    """{row: every value over the corners} of one bench of a candidate, and the return code."""
    r = subprocess.run(["signoff", "sim", str(cfg.relative_to(ROOT)), bench, "--corner", ",".join(CORNERS),
                        "-j", "1"], cwd=ROOT, capture_output=True, text=True, timeout=1800)
    values = ROOT / "build" / "signoff" / f"{cfg.stem}.sim.{bench}" / "spec" / "values.csv"
    out = {}
    if values.is_file():
        with values.open() as f:
            for row in csv.DictReader(f):
                try:
                    v = float(row["value"])
                except ValueError:
                    v = math.nan
                out.setdefault(row["row"], []).append(v)
    return out, r.returncode


def worst_value(values, lo, hi):
    """The value that holds the limit worst, over corners; NaN when a corner is missing or failed."""
    if len(values) != len(CORNERS) or any(not math.isfinite(v) for v in values):
        return math.nan
    return min(values) if lo is not None else max(values)


def score(c):
    c.margins = {"headroom": c.headroom_margin}
    for k, (b, f, lo, hi, u) in FIGURES.items():
        c.margins[k] = S.normalised_margin(c.figures.get(k), lo, hi)


def record(path, base, infeasible, cands, simulated, best, n_splits):
    L = [f"# hailin: split search record\n",
         "Generated by `python3 sizing/search.py` (make split); do not edit by hand. Figures are "
         "from the schematic at tt, ss_cold and ff_hot, each at its worst corner (signoff sim, one "
         "run folder per candidate and bench); "
         "headroom lines come from the gm/Id table at tt, ss -40 C and ff 125 C with the bias "
         f"spread {S.SPREAD}.\n",
         f"Total current {S.TOTAL_A * 1e3:g} mA; designed split {base}; {n_splits} splits tried, "
         f"{len(infeasible)} infeasible, {len(cands)} candidates, {len(simulated)} simulated.\n",
         "## Roles\n", "| group | device | stage | gm/Id | L factor | share of stage | area floor um^2 |",
         "|---|---|---|---|---|---|---|"]
    for n, r in S.ROLES.items():
        L.append(f"| {n} | {r.device} | {r.stage} | {r.gm_id:g} | {r.l_factor:g} | {r.frac:g} | {r.area_floor:g} |")
    L += ["", "## Candidates\n",
          "| candidate | split (s1/s2/cmfb/res) | L | which | least headroom mV | "
          + " | ".join(FIGURES) + " | margins, worst first |",
          "|---" * (5 + len(FIGURES) + 1) + "|"]
    for c in S.rank(cands):
        figs = " | ".join(f"{c.figures[k]:.4g}" if k in c.figures and math.isfinite(c.figures[k])
                          else ("failed" if c in simulated else "not simulated") for k in FIGURES)
        if c in simulated:
            sm = ", ".join(f"{k} {v:+.3f}" for k, v in S.sorted_margins(c.margins)[:3])
        else:
            sm = f"not simulated (headroom rank {c.headroom_rank})"
        s = c.split
        L.append(f"| {cand_id(c)} | {s['stage1']:g}/{s['stage2']:g}/{s['cmfb']:g}/{s['reserve']:g} | "
                 f"{c.l_um:g} | {c.which} | {min(c.lines.values()) * 1e3:.0f} | {figs} | {sm} |")
    L += ["", "## Infeasible splits\n", "| split (s1/s2/cmfb/res) | reason |", "|---|---|"]
    for s, why in infeasible:
        L.append(f"| {s['stage1']:g}/{s['stage2']:g}/{s['cmfb']:g}/{s['reserve']:g} | {why[:400]} |")
    if best is not None:
        L += ["", f"## Choice: {cand_id(best)}\n", "| group | L um | W um (one device) | nf | I uA | gm/Id |",
              "|---|---|---|---|---|---|"]
        for n, g in best.groups.items():
            L.append(f"| {n} | {g.l_um:g} | {g.w_um:.3g} | {g.nf} | {g.current_a * 1e6:.3g} | {g.gm_id:g} |")
    Path(path).write_text("\n".join(L) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description="split search of hailin")
    ap.add_argument("--table", default="build/sizing/gmid_table.csv")
    ap.add_argument("--out", default="doc/sizing.md")
    ap.add_argument("--choice", default="sizing/choice.json")
    ap.add_argument("--max-splits", type=int, default=200,
                    help="how many splits (best headroom first) have their candidates simulated")
    ap.add_argument("--jobs", type=int, default=6)
    a = ap.parse_args(argv)
    table = Table.load(ROOT / a.table)
    base = design_split()
    infeasible, cands = [], []
    all_splits = S.splits(bias=(base["bias"], base["bias"]), reserve_min=S.RESERVE_MIN)
    for sp in all_splits:
        try:
            cands += S.candidates(table, sp)
        except S.Infeasible as e:
            infeasible.append((sp, str(e)))
    by_split = {}
    for c in cands:
        by_split.setdefault(json.dumps(c.split, sort_keys=True), []).append(c)
    order = sorted(by_split.values(), key=lambda cs: -max(c.headroom_margin for c in cs))
    for rank, cs in enumerate(order, 1):
        for c in cs:
            c.headroom_rank = rank
    simulated = [c for cs in order[:a.max_splits] for c in cs]
    outdir = ROOT / "build" / "split"
    outdir.mkdir(parents=True, exist_ok=True)
    tasks = []
    for c in simulated:
        cfg = write_candidate(c, table, base, outdir)
        tasks += [(c, cfg, b, k) for k, (b, f, lo, hi, u) in FIGURES.items()]
    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        results = list(ex.map(lambda t: simulate(t[1], t[2]), tasks))
    for (c, cfg, b, k), (vals, rc) in zip(tasks, results):
        c.figures[k] = worst_value(vals.get(k, []), *FIGURES[k][2:4])
    for c in simulated:
        score(c)
    ranked = S.rank(simulated)
    best = ranked[0] if ranked else None
    if best is None or not all(math.isfinite(best.figures.get(k, math.nan)) for k in FIGURES):
        record(ROOT / a.out, base, infeasible, cands, simulated, None, len(all_splits))
        print("search: no candidate has every figure; see the record", file=sys.stderr)
        return 1
    record(ROOT / a.out, base, infeasible, cands, simulated, best, len(all_splits))
    if best is not None:
        devices = {}
        for cell in CELLS:
            text = (outdir / cand_id(best) / f"{cell}.spice").read_text()
            for idx, group, line in tagged_devices(text):
                if group in S.ROLES:
                    name = DEV.match(line).group(1)
                    devices[f"{cell}/{name}"] = {"group": group, "W": get_param(line, "W"),
                                                 "L": get_param(line, "L"), "nf": int(get_param(line, "nf"))}
        (ROOT / a.choice).write_text(json.dumps({
            "devices": devices,
            "generated_by": "python3 sizing/search.py (make split)",
            "candidate": cand_id(best), "split": best.split, "l_um": best.l_um,
            "groups": {n: {"l_um": g.l_um, "gm_id": g.gm_id, "current_ua": round(g.current_a * 1e6, 3)}
                       for n, g in best.groups.items()},
            "figures": best.figures}, indent=1) + "\n")
    print(f"search: {len(all_splits)} splits, {len(infeasible)} infeasible, {len(cands)} candidates, "
          f"{len(simulated)} simulated; record in {a.out}")
    if best is not None:
        print(f"search: best {cand_id(best)}: smallest margin {S.worst(best.margins)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
