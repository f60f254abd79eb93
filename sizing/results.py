#!/usr/bin/env python3
"""Print one results table from the values.csv files that `signoff sim` leaves.

Usage: python3 sizing/results.py build/signoff/hailin.sim.*/spec/values.csv
Every row printed names where it ran (corner and parameters) and the netlist
(schematic or extracted) as signoff wrote them.
"""
import csv
import sys
from pathlib import Path


def main(paths):
    rows = []
    for p in paths:
        p = Path(p)
        if not p.is_file():
            print(f"results: {p} not found", file=sys.stderr)
            return 1
        with p.open() as f:
            for r in csv.DictReader(f):
                r["bench"] = p.parent.parent.name.split(".sim.")[-1]
                rows.append(r)
    if not rows:
        print("results: no rows", file=sys.stderr)
        return 1
    print(f"| row | bench | where | value | unit | netlist |")
    print("|---|---|---|---|---|---|")
    for r in sorted(rows, key=lambda r: (r["row"], r["where"])):
        print(f"| {r['row']} | {r['bench']} | {r['where']} | {r['value']} | {r['unit']} | {r['netlist']} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
