#!/usr/bin/env python3
"""Post script of benches/op.sp: least Vds - Vdsat per block, from ngspice's `show`.

Reads op_show.txt from $SIGNOFF_DIR (or the folder given as argument). Device
paths look like m.xd.<instance>.<device>.msky130_fd_p...; the instance names
the block (ip/hailin.spice: XB X1 X2 XCM). A device is left out where its tag
line in ip/<block>.spice names a start-up group (*_start) or says "no-headroom"
with its reason (a replica held at the edge of saturation on purpose).
Prints sat_<block>_mv for each block and min_sat_mv over all, in mV.
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = {"xb": "hailin_bias", "x1": "hailin_fc", "x2": "hailin_cs", "xcm": "hailin_cmfb"}
TAG = re.compile(r"^\*\s*\[(\w+)\](.*)$")


class ShowError(ValueError):
    pass


def parse_show(text):
    """{device path: (vds, vdsat)} from the tables that `show m : vds vdsat` prints."""
    out, names = {}, None
    vds = None
    for ln in text.splitlines():
        parts = ln.split()
        if not parts:
            continue
        if parts[0] == "device":
            names, vds = parts[1:], None
        elif parts[0] == "vds" and names is not None:
            vds = [float(x) for x in parts[1:]]
        elif parts[0] == "vdsat" and names is not None:
            vdsat = [float(x) for x in parts[1:]]
            if vds is None or not (len(names) == len(vds) == len(vdsat)):
                raise ShowError(f"show table columns disagree near: {ln.strip()}")
            for n, a, b in zip(names, vds, vdsat):
                out[n.lower()] = (a, b)
            names = None
    if not out:
        raise ShowError("no device rows in the show output")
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
    devs = parse_show((folder / "op_show.txt").read_text())
    per_block = margins(devs)
    for block, (m, dev) in sorted(per_block.items()):
        print(f"sat_{block.split('_', 1)[1]}_mv = {m * 1e3:.4g}")
        print(f"post_op: least in {block}: {dev}", file=sys.stderr)
    print(f"min_sat_mv = {min(m for m, d in per_block.values()) * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (ShowError, OSError, ValueError) as e:
        print(f"post_op: {e}", file=sys.stderr)
        sys.exit(1)
