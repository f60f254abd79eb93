#!/usr/bin/env python3
# ============================================================================
# post_op.py
# Headroom and bias-replica ratios from the op bench
# ============================================================================
"""Post script of benches/op.sp: least Vds - Vdsat per block, from ngspice's `show`,
and each current-source group's current over its design value.

Reads op_show.txt from $SIGNOFF_DIR (or the folder given as argument). Device
paths look like m.xd.<instance>.<device>.msky130_fd_p...; the instance names
the block (ip/hailin.spice: XB X1 X2 XCM). A device is left out where its tag
line in ip/<block>.spice names a start-up group (*_start) or says "no-headroom"
with its reason (a replica held at the edge of saturation on purpose).
Prints sat_<block>_mv for each block and min_sat_mv over all, in mV.

The design value of a consumer group is its finger count over its replica's
finger count (both read from the netlists, same finger W and L) times the
replica's current at this corner. Prints ratio_<group> (worst device of the
group, furthest from 1), gmid_<group>, and bias_ratio_err_pct, the worst
|ratio - 1| over every group in %.
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = {"xb": "hailin_bias", "x1": "hailin_fc", "x2": "hailin_cs", "xcm": "hailin_cmfb"}
TAG = re.compile(r"^\*\s*\[(\w+)\](.*)$")


# consumer group: (consumer devices, replica device), as block instance / device
GROUPS = {
    "tail":     (["x1/xmt"], "xb/xrpt"),
    "fold_src": (["x1/xmsp", "x1/xmsn"], "xb/xrp"),
    "load2":    (["x2/xl2p", "x2/xl2n"], "xb/xrp"),
    "sink_fix": (["x1/xmfp", "x1/xmfn"], "xb/xrn"),
    "sink_cm":  (["x1/xmkp", "x1/xmkn"], "xcm/xd"),
    "cm_tail":  (["xcm/xet"], "xcm/xtl"),
}
PARAMS = ("vds", "vdsat", "id", "gm")


class ShowError(ValueError):
    pass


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


def fingers(inst_dev, root=ROOT):
    """(finger W, L, nf) of a device named block-instance/device, from its netlist."""
    inst, dev = inst_dev.split("/")
    text = (root / "ip" / f"{BLOCKS[inst]}.spice").read_text()
    m = re.search(rf"^{dev}\s.*$", text, re.IGNORECASE | re.MULTILINE)
    if not m:
        raise ShowError(f"{inst_dev} not in {BLOCKS[inst]}")
    get = {k: float(v) for k, v in re.findall(r"\b(W|L|nf)=([0-9.eE+-]+)", m.group(0))}
    if set(get) != {"W", "L", "nf"}:
        raise ShowError(f"{inst_dev} has no W, L and nf")
    return get["W"] / get["nf"], get["L"], get["nf"]


def find(table, inst_dev):
    inst, dev = inst_dev.split("/")
    hits = [p for n, p in table.items()
            if n.split(".")[1:4] == ["xd", inst, dev] and "id" in p and "gm" in p]
    if len(hits) != 1:
        raise ShowError(f"{inst_dev}: {len(hits)} rows with id and gm in the show output")
    return hits[0]


def ratios(table, groups=GROUPS, geometry=fingers):
    """{group: (current over design value of the device furthest from 1, its gm/Id)}."""
    out = {}
    for group, (consumers, replica) in groups.items():
        wr, lr, nr = geometry(replica)
        rep = find(table, replica)
        worst = None
        for c in consumers:
            wc, lc, nc = geometry(c)
            if abs(wc / wr - 1) > 1e-3 or abs(lc / lr - 1) > 1e-3:
                raise ShowError(f"{c} and {replica} have different fingers")
            dev = find(table, c)
            if rep["id"] == 0 or dev["id"] == 0:
                raise ShowError(f"{c} or {replica} carries no current")
            r = abs(dev["id"]) / (nc / nr * abs(rep["id"]))
            if worst is None or abs(r - 1) > abs(worst[0] - 1):
                worst = (r, abs(dev["gm"] / dev["id"]))
        out[group] = worst
    return out


def excluded(block):
    """Instance names (lower case) of devices left out of the headroom figure."""
    text = (ROOT / "ip" / f"{block}.spice").read_text().splitlines()
    skip = set()
    for i, ln in enumerate(text[:-1]):
        m = TAG.match(ln)
        if m and (m.group(1).endswith("_start") or "no-headroom" in m.group(2).lower()):
            skip.add(text[i + 1].split()[0].lower())
    return skip


def margins(devs):
    per_block = {}
    skips = {b: excluded(f) for b, f in BLOCKS.items()}
    for path, (vds, vdsat) in devs.items():
        parts = path.split(".")
        if len(parts) < 4 or parts[0] != "m":
            raise ShowError(f"unexpected device path {path}")
        inst, dev = parts[2], parts[3]
        if inst not in BLOCKS or dev in skips[inst]:
            continue
        m = abs(vds) - abs(vdsat)
        block = BLOCKS[inst]
        if block not in per_block or m < per_block[block][0]:
            per_block[block] = (m, dev)
    missing = set(BLOCKS.values()) - set(per_block)
    if missing:
        raise ShowError(f"no devices of {sorted(missing)} in the show output")
    return per_block


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    text = (folder / "op_show.txt").read_text()
    per_block = margins(parse_show(text))
    for block, (m, dev) in sorted(per_block.items()):
        print(f"sat_{block.split('_', 1)[1]}_mv = {m * 1e3:.4g}")
        print(f"post_op: least in {block}: {dev}", file=sys.stderr)
    print(f"min_sat_mv = {min(m for m, d in per_block.values()) * 1e3:.4g}")
    groups = ratios(parse_table(text))
    for group, (r, gm_id) in groups.items():
        print(f"ratio_{group} = {r:.5g}")
        print(f"gmid_{group} = {gm_id:.4g}")
    print(f"bias_ratio_err_pct = {max(abs(r - 1) for r, g in groups.values()) * 100:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (ShowError, OSError, ValueError) as e:
        print(f"post_op: {e}", file=sys.stderr)
        sys.exit(1)
