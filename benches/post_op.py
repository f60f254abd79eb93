#!/usr/bin/env python3
# ============================================================================
# post_op.py
# Headroom and bias-replica ratios from the op bench
# ============================================================================
# A drawn block comes back from extraction as one device a finger with
# numbered names, so devices are found by their nets in the leaf netlists
# that the run simulated (cells.spice in the run folder), not by name.
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
CELLS   = "cells.spice"
BLOCKS  = {"xb": "hailin_bias", "x1": "hailin_fc", "x2": "hailin_cs", "xcm": "hailin_cmfb"}
TAG     = re.compile(r"^\*\s*\[(\w+)\](.*)$")
PARAMS  = ("vds", "vdsat", "id", "gm")
MOS     = re.compile(r"sky130_fd_pr__[np]fet_01v8\b", re.IGNORECASE)
SAME_FINGER = 1e-3     # drawn widths sit on a 5 nm grid: 0.05 % off the schematic's
OFF_A   = 1e-8         # a device below 10 nA is switched off (a cut half), not biased

# bias line: its feed devices in hailin_bias (the halves of a switched line)
LINES = {
    "vbn":  ("xm7a", "xm7b"),
    "vbnt": ("xm9a", "xm9b"),
    "vbp":  ("xm10a", "xm10b"),
    "vbpt": ("xm12a", "xm12b"),
    "vbnc": ("xm8",),
    "vbpc": ("xm11",),
    "nm":   ("xm5",),
    "core": ("xm3",),
}

# consumer group: (block instance, gate net, drain nets, replica as instance/device)
GROUPS = {
    "tail":     ("x1",  "vbpt",  ("tail",),         "xb/xrpt"),
    "fold_src": ("x1",  "vbp",   ("sp", "sn"),      "xb/xrp"),
    "load2":    ("x2",  "vbp",   ("outp", "outn"),  "xb/xrp"),
    "sink_fix": ("x1",  "vbn",   ("fp", "fn"),      "xb/xrn"),
    "sink_cm":  ("x1",  "vcmfb", ("fp", "fn"),      "xcm/xd"),
    "cm_tail":  ("xcm", "vtl",   ("ct",),           "xcm/xtl"),
}


class ShowError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    drain: str
    gate: str
    source: str
    w: float
    l: float
    nf: int

    @property
    def finger(self):
        return self.w / self.nf

    @property
    def dummy(self):
        return self.drain == self.source


# ---- inputs ---------------------------------------------------------------------

def parse_table(text):
    """{device path: {parameter: value}} from the tables that `show m : ...` prints."""
    out, names = {}, None
    for ln in text.splitlines():
        parts = ln.split()
        if not parts:
            continue
        if parts[0] == "device":
            names = parts[1:]
        elif parts[0] in PARAMS and names is not None:
            values = [float(x) for x in parts[1:]]
            if len(values) != len(names):
                raise ShowError(f"show table columns disagree near: {ln.strip()}")
            for n, v in zip(names, values):
                out.setdefault(n.lower(), {})[parts[0]] = v
    if not out:
        raise ShowError("no device rows in the show output")
    return out


def parse_show(text):
    """{device path: (vds, vdsat)} from the tables that `show m : vds vdsat` prints."""
    out = {}
    for n, p in parse_table(text).items():
        if "vds" not in p or "vdsat" not in p:
            raise ShowError(f"no vds or vdsat for {n}")
        out[n] = (p["vds"], p["vdsat"])
    return out


def read_cells(text):
    """{subcircuit: {device: Device}} of every MOS in a SPICE netlist, names lower case."""
    lines = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    out, current = {}, None
    for ln in lines:
        parts = ln.split()
        if not parts or parts[0].startswith("*"):
            continue
        head = parts[0].lower()
        if head == ".subckt":
            current = out.setdefault(parts[1].lower(), {})
        elif head == ".ends":
            current = None
        elif current is not None and head[0] in "xm" and MOS.search(ln):
            params = {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", ln)}
            try:
                w, l = float(params["w"]), float(params["l"])
                nf = int(float(params.get("nf", 1)))
            except (KeyError, ValueError):
                raise ShowError(f"no W or L in: {ln.strip()[:80]}") from None
            d, g, s = (p.lower() for p in parts[1:4])
            current[head] = Device(d, g, s, w, l, nf)
    if not out:
        raise ShowError("no subcircuit in the netlist")
    return out


def excluded(block):
    """Devices (lower case) tagged as start-up or "no-headroom" in ip/<block>.spice."""
    text = (ROOT / "ip" / f"{block}.spice").read_text().splitlines()
    skip = set()
    for i, ln in enumerate(text[:-1]):
        m = TAG.match(ln)
        if m and (m.group(1).endswith("_start") or "no-headroom" in m.group(2).lower()):
            skip.add(text[i + 1].split()[0].lower())
    return skip


# ---- figures ----------------------------------------------------------------------

def switched_off(table):
    """Device paths whose |Id| is below OFF_A: cut halves and idle switches."""
    return {n for n, p in table.items() if "id" in p and abs(p["id"]) < OFF_A}


def margins(devs, cells, off=frozenset()):
    """{block: (least |Vds| - |Vdsat|, device)} over the devices meant to be saturated
    and carrying current (paths in off are left out)."""
    per_block = {}
    skips = {b: excluded(f) for b, f in BLOCKS.items()}
    for path, (vds, vdsat) in devs.items():
        parts = path.split(".")
        if len(parts) < 4 or parts[0] != "m":
            raise ShowError(f"unexpected device path {path}")
        inst, dev = parts[2], parts[3]
        if inst not in BLOCKS or dev in skips[inst] or path in off:
            continue
        device = cells.get(BLOCKS[inst], {}).get(dev)
        if device is None:
            raise ShowError(f"{inst}/{dev} is in the show output but not in the netlist")
        if device.dummy:
            continue
        m = abs(vds) - abs(vdsat)
        block = BLOCKS[inst]
        if block not in per_block or m < per_block[block][0]:
            per_block[block] = (m, dev)
    missing = set(BLOCKS.values()) - set(per_block)
    if missing:
        raise ShowError(f"no devices of {sorted(missing)} in the show output")
    return per_block


def find(table, inst, dev):
    hits = [p for n, p in table.items()
            if n.split(".")[1:4] == ["xd", inst, dev] and "id" in p and "gm" in p]
    if len(hits) != 1:
        raise ShowError(f"{inst}/{dev}: {len(hits)} rows with id and gm in the show output")
    return hits[0]


def ratios(table, cells, groups=GROUPS):
    """{group: (current over design value of the side furthest from 1, its gm/Id)}.

    The design value is the side's finger count over the replica's, times the
    replica's current at this corner."""
    out = {}
    for group, (inst, gate, drains, replica) in groups.items():
        block = cells.get(BLOCKS[inst])
        rep_inst, rep_name = replica.split("/")
        rep = cells.get(BLOCKS[rep_inst], {}).get(rep_name)
        if block is None or rep is None:
            raise ShowError(f"{group}: {BLOCKS[inst]} or {replica} not in the netlist")
        rep_id = abs(find(table, rep_inst, rep_name)["id"])
        worst = None
        for drain in drains:
            side = {n: d for n, d in block.items() if d.gate == gate and d.drain == drain and not d.dummy}
            if not side:
                raise ShowError(f"{group}: no device of {BLOCKS[inst]} with gate {gate} and drain {drain}")
            for n, d in side.items():
                if abs(d.finger / rep.finger - 1) > SAME_FINGER or abs(d.l / rep.l - 1) > SAME_FINGER:
                    raise ShowError(f"{group}: {n} and {replica} have different fingers")
            rows = [find(table, inst, n) for n in side]
            current = sum(abs(r["id"]) for r in rows)
            if rep_id == 0 or current == 0:
                raise ShowError(f"{group}: {drain} side or {replica} carries no current")
            fingers = sum(d.nf for d in side.values())
            r = current / (fingers / rep.nf * rep_id)
            gm_id = sum(abs(r_["gm"]) for r_ in rows) / current
            if worst is None or abs(r - 1) > abs(worst[0] - 1):
                worst = (r, gm_id)
        out[group] = worst
    return out


def line_currents(table, lines=LINES):
    """{line: current of its feed devices in hailin_bias, A}."""
    return {line: sum(abs(find(table, "xb", dev)["id"]) for dev in devs)
            for line, devs in lines.items()}


def group_currents(table, cells, groups=GROUPS):
    """{group: total current of its consumer devices over every drain, A}."""
    out = {}
    for group, (inst, gate, drains, _) in groups.items():
        block = cells.get(BLOCKS[inst], {})
        names = [n for n, d in block.items() if d.gate == gate and d.drain in drains and not d.dummy]
        if not names:
            raise ShowError(f"{group}: no device of {BLOCKS[inst]} with gate {gate}")
        out[group] = sum(abs(find(table, inst, n)["id"]) for n in names)
    return out


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    text = (folder / "op_show.txt").read_text()
    cells = read_cells((folder / CELLS).read_text())

    table = parse_table(text)
    per_block = margins(parse_show(text), cells, switched_off(table))
    for block, (m, dev) in sorted(per_block.items()):
        print(f"sat_{block.split('_', 1)[1]}_mv = {m * 1e3:.4g}")
        print(f"post_op: least in {block}: {dev}", file=sys.stderr)
    print(f"min_sat_mv = {min(m for m, d in per_block.values()) * 1e3:.4g}")

    groups = ratios(table, cells)
    currents = group_currents(table, cells)
    for group, (r, gm_id) in groups.items():
        print(f"ratio_{group} = {r:.5g}")
        print(f"gmid_{group} = {gm_id:.4g}")
        print(f"i_{group}_ua = {currents[group] * 1e6:.5g}")
    for line, current in line_currents(table).items():
        print(f"i_line_{line}_ua = {current * 1e6:.5g}")
    print(f"bias_ratio_err_pct = {max(abs(r - 1) for r, g in groups.values()) * 100:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (ShowError, OSError, ValueError) as e:
        print(f"post_op: {e}", file=sys.stderr)
        sys.exit(1)
