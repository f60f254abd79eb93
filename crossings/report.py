#!/usr/bin/env python3
# ============================================================================
# report.py
# Writes the crossings record from signoff sim results
# ============================================================================
# A row with no value at a crossing where it should have one counts as a
# failure, and any unreadable input stops the script with a non-zero exit.
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "crossings" / "hailin.toml"
COMMAND = "make crossings"


class ReportError(ValueError):
    """An input that the record cannot be made from."""


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def load_config(path, seen=None):
    """Corners, rows and benches of a configuration and everything it includes."""
    seen = seen if seen is not None else set()
    path = Path(path)
    if path in seen:
        raise ReportError(f"{path}: included twice")
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise ReportError(f"{path}: cannot read: {exc}") from None
    config = {"corner": [], "spec": [], "bench": []}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = load_config(ROOT / name, seen)
        for key in config:
            config[key] += included[key]
    for key in config:
        config[key] += data.get(key, [])
    return config


def expected_count(spec):
    """Runs a row makes at one corner: the product of its `at` lists."""
    count = 1
    for values in spec.get("at", {}).values():
        count *= len(values) if isinstance(values, list) else 1
    return count


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

def read_values(folder):
    """[(row, corner, conditions, value, unit)] from a run's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        rows = list(csv.DictReader(path.open()))
    except OSError as exc:
        raise ReportError(f"{path}: cannot read: {exc.strerror or exc}") from None
    if not rows or not {"row", "where", "value", "unit"} <= set(rows[0]):
        raise ReportError(f"{path}: no rows, or not a signoff values table")
    out = []
    for r in rows:
        where = r["where"].split(",")[0].split()
        if not where:
            raise ReportError(f"{path}: row {r['row']} has no corner")
        try:
            value = float(r["value"])
        except ValueError:
            raise ReportError(f"{path}: row {r['row']} at {r['where']}: value {r['value']!r}") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}: row {r['row']} at {r['where']}: value {value}")
        out.append((r["row"], where[0], " ".join(where[1:]), value, r["unit"]))
    return out


def judge(value, spec):
    """Margin to the row's limit, in its unit; negative when missed."""
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    if not margins:
        raise ReportError(f"row {spec['name']} has no limit")
    return min(margins)


def sample_values(folder, bench, figure):
    """{conditions: [values]} from the run logs of a mismatch run's samples."""
    base = Path(folder) / "spec" / bench
    runs = sorted(base.glob("*_sample_*")) if base.is_dir() else []
    if not runs:
        raise ReportError(f"{base}: no sample runs")
    pattern = re.compile(rf"^{re.escape(figure)} = (\S+)\s*$", re.M)
    out = {}
    for run in runs:
        key = re.sub(r"_sample_\d+$", "", run.name)
        try:
            found = pattern.findall((run / "run.log").read_text())
        except OSError:
            found = []
        if len(found) != 1:
            raise ReportError(f"{run}: no single '{figure} = ' line (the sample did not work)")
        out.setdefault(key, []).append(float(found[0]))
    return out


def statistics(values):
    """(count, mean, sigma with n - 1, worst as the largest |value|, signed)."""
    n = len(values)
    if n < 2:
        raise ReportError("fewer than 2 samples")
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
    worst = max(values, key=abs)
    return n, mean, sigma, worst


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def render(config, corner_values, offsets, recovers, corners_run):
    corners = {c["name"]: c for c in config["corner"]}
    specs = {s["name"]: s for s in config["spec"]}
    lines = [
        "# hailin: crossings record",
        "",
        f"Generated by `{COMMAND}` (crossings/report.py); do not edit. Every figure is from",
        "ngspice with hailin_fc extracted from its layout (capacitance only) and the other",
        "blocks as schematic, through `signoff sim` on crossings/hailin.toml, which adds the",
        "crossing corners to the project's configuration. CI does not run it.",
        "",
        "## 1. Corners",
        "",
        "The crossings below are run beside the three corners of the specification's limits.",
        "",
        "| corner | process | supply (V) | temperature (C) | resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for name in corners_run:
        c = corners.get(name)
        if c is None:
            raise ReportError(f"corner {name} is not in the configuration")
        lines.append(f"| {name} | {c['process']} | {c['vdd']:g} | {c['temp']:g} | {c.get('res', 'nominal')} |")

    # figures at each crossing
    lines += ["", "## 2. Figures at each corner", "",
              "Each row's worst figure at each corner is given against its limit; a figure that",
              "misses is marked MISSED, and a run that gave no value is marked NO VALUE.", ""]
    by_row = {}
    for row, corner, cond, value, unit in corner_values:
        by_row.setdefault(row, {}).setdefault(corner, []).append((value, cond))
    lines.append("| row | limit | " + " | ".join(corners_run) + " |")
    lines.append("|---|---|" + "---|" * len(corners_run))
    failures = []
    for row in [s["name"] for s in config["spec"] if s["name"] in by_row]:
        spec = specs[row]
        cells = []
        for corner in corners_run:
            allowed = spec.get("corners")
            if allowed and corner not in allowed:
                cells.append("-")
                continue
            found = by_row[row].get(corner, [])
            missing = expected_count(spec) - len(found)
            if not found:
                cells.append("NO VALUE")
                failures.append(f"{row} at {corner}: no value (the run failed)")
                continue
            value, cond = min(found, key=lambda vc: judge(vc[0], spec))
            margin = judge(value, spec)
            text = f"{value:.4g}"
            if margin < 0:
                text += " MISSED"
                failures.append(f"{row} at {corner} {cond}".rstrip() +
                                f": {value:.4g} against {limit_text(spec)}, by {-margin:.3g}")
            if missing > 0:
                text += f" ({missing} NO VALUE)"
                failures.append(f"{row} at {corner}: {missing} of {expected_count(spec)} runs gave no value")
            cells.append(text)
        lines.append(f"| {row} | {limit_text(spec)} | " + " | ".join(cells) + " |")

    # recovery, judged before the failures are listed
    recovery = ["", "## 5. Recovery on a 10 ms supply ramp", "",
                "The recover_ramp bench holds the outputs at either rail through a 10 ms supply",
                "ramp and reads the output CM error 29 us after release against the row",
                f"recover_ramp_10ms ({limit_text(specs['recover_ramp_10ms'])}).",
                "", "| corner and condition | output CM error (mV) |", "|---|---|"]
    for row, corner, cond, value, unit in recovers:
        if row != "recover_ramp_10ms":
            continue
        margin = judge(value, specs[row])
        recovery.append(f"| {corner} {cond} | {value:.4g}{' MISSED' if margin < 0 else ''} |")
        if margin < 0:
            failures.append(f"{row} at {corner} {cond}".rstrip() +
                            f": {value:.4g} against {limit_text(specs[row])}, by {-margin:.3g}")

    lines += ["", "## 3. Failures", ""]
    if failures:
        lines.append("These rows miss, or gave no value, at a corner:")
        lines.append("")
        lines += [f"- {f}" for f in failures]
    else:
        lines.append("Every row is met at every corner.")

    # offset
    lines += ["", "## 4. Offset under 300 mismatch samples", "",
              "The offset bench ran once with 300 fixed-seed samples at each input common mode",
              "(`signoff sim crossings/hailin.toml offset --corner tt --samples 300`).", "",
              "| condition | samples | mean (mV) | sigma (mV) | worst sample (mV) |", "|---|---|---|---|---|"]
    for key in sorted(offsets):
        n, mean, sigma, worst = statistics(offsets[key])
        lines.append(f"| {key.replace('_', ' ')} | {n} | {mean:.3f} | {sigma:.3f} | {worst:.3f} |")

    lines += recovery
    return "\n".join(lines) + "\n", failures


def main(argv):
    if len(argv) != 5:
        raise ReportError("usage: report.py CORNERS_DIR OFFSET_DIR RECOVER_DIR OUT.md")
    config = load_config(CONFIG)
    corner_values = read_values(argv[1])
    corners_run = []
    for _, corner, _, _, _ in corner_values:
        if corner not in corners_run:
            corners_run.append(corner)
    order = [c["name"] for c in config["corner"]]
    corners_run.sort(key=lambda c: order.index(c) if c in order else len(order))
    offsets = sample_values(argv[2], "offset", "vos_mv")
    recovers = read_values(argv[3])
    text, failures = render(config, corner_values, offsets, recovers, corners_run)
    Path(argv[4]).write_text(text)
    print(f"report: {argv[4]} written, {len(failures)} failures at the crossings")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except ReportError as e:
        print(f"report: error: {e}", file=sys.stderr)
        sys.exit(1)
