#!/usr/bin/env python3
# ============================================================================
# datasheet.py
# Writes the hailin datasheet from sign-off results
# ============================================================================
# Generates doc/datasheet.md from doc/datasheet.in.md and draws doc/*.png.
# Every figure is read from what `signoff run` and `make crossings` left in
# build/, and any missing or unreadable input stops the script with its name.
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "crossings"))
import measure  # noqa: E402
from report import ReportError, judge as margin  # noqa: E402

CONFIG      = "signoff/hailin.toml"
FC_CONFIG   = "signoff/hailin_fc.toml"
PENDING     = "signoff/pending"
TEMPLATE    = "doc/datasheet.in.md"
OUTPUT      = "doc/datasheet.md"
README      = "README.md"
OFFSET_RUN  = "build/crossings/offset"
SWEEPS_DOC  = "doc/thd_sweeps.md"
SWEEPS_PNGS = ("doc/thd_amplitude.png", "doc/thd_frequency.png")
MODEL_FILE  = "model/hailin.sv"
EXTRACTED   = "hailin_fc, extracted by Magic"
DRAWN_CELL  = "hailin_fc"
DPI         = 80

# the run of each curve: bench, the suffix of its folder after the corner, and its condition
CURVE_RUNS = {
    "stb_dm": ("", "input CM 0.2 V"),
    "stb_cm": ("", "input CM 0.2 V"),
    "noise":  ("", "input CM 0.2 V"),
    "settle": ("_vicm_0.0", "input CM 0 V"),
    "main":   ("_vicm_0.0", "input CM 0 V"),
}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}


class DatasheetError(ValueError):
    """An input that the datasheet cannot be made from."""


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def read_text(path, hint=""):
    try:
        return Path(path).read_text()
    except OSError as exc:
        raise DatasheetError(f"{path}: cannot read: {exc.strerror or exc}{hint}") from None


def load_config(path, root=ROOT, seen=None, top=True):
    """Corners, rows, benches and cells of a configuration and what it includes."""
    seen = seen if seen is not None else set()
    path = Path(root) / path
    if path in seen:
        raise DatasheetError(f"{path}: included twice")
    seen.add(path)
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"{path}: not TOML: {exc}") from None
    config = {"corner": [], "spec": [], "bench": [], "cell": [], "name": data.get("name", path.stem)}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = load_config(name, root, seen, top=False)
        for key in ("corner", "spec", "bench", "cell"):
            config[key] += included[key]
    for key in ("corner", "spec", "bench", "cell"):
        config[key] += data.get(key, [])
    if top and not config["corner"]:
        raise DatasheetError(f"{path}: no corners")
    return config


def read_report(path):
    """report.json of a signoff run, with its verdict and checks."""
    hint = "; run `make test` (or `signoff run` on the configuration) first"
    try:
        report = json.loads(read_text(path, hint))
    except json.JSONDecodeError as exc:
        raise DatasheetError(f"{path}: not JSON: {exc}") from None
    if not isinstance(report, dict) or not {"verdict", "checks", "figures"} <= set(report):
        raise DatasheetError(f"{path}: not a signoff report (no verdict, checks or figures)")
    if not isinstance(report["checks"], dict):
        raise DatasheetError(f"{path}: checks is not a table")
    return report


def read_values(path):
    """[{row, where, corner, value, unit, netlist}] from a run's spec/values.csv."""
    try:
        rows = list(csv.DictReader(read_text(path).splitlines()))
    except csv.Error as exc:
        raise DatasheetError(f"{path}: not CSV: {exc}") from None
    if not rows or not {"row", "where", "value", "unit"} <= set(rows[0]):
        raise DatasheetError(f"{path}: no rows, or not a signoff values table")
    out = []
    for r in rows:
        corner = re.split(r"[ ,]", r["where"].strip())[0]
        if not corner:
            raise DatasheetError(f"{path}: row {r['row']} has no corner")
        try:
            value = float(r["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: row {r['row']} at {r['where']}: value {r['value']!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: row {r['row']} at {r['where']}: value {value}")
        out.append({"row": r["row"], "where": r["where"].strip(), "corner": corner,
                    "value": value, "unit": r["unit"], "netlist": r.get("netlist", "")})
    return out


def read_pending(path):
    """[(key, reason)] of the pending list; comment lines are skipped."""
    out = []
    for k, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{k}: a key with no reason")
        out.append((parts[0], parts[1].strip()))
    return out


def run_folder(spec_dir, bench, corner, suffix=""):
    path = Path(spec_dir) / bench / f"{corner}{suffix}"
    if not path.is_dir():
        raise DatasheetError(f"{path}: no such run folder (was {bench} run at {corner}?)")
    return path


def first_run(spec_dir, bench):
    """The first run folder of a bench, in name order."""
    base = Path(spec_dir) / bench
    runs = sorted(p for p in base.glob("*") if (p / "run.sp").is_file()) if base.is_dir() else []
    if not runs:
        raise DatasheetError(f"{base}: no run of bench {bench}")
    return runs[0]


def source_of(folder):
    """'extracted' where the run simulated the drawn stage from its layout, else 'schematic'."""
    deck = read_text(Path(folder) / "run.sp")
    uses_stage = re.search(rf"^X\S*\s.*\s{DRAWN_CELL}\s*$", deck, re.M | re.I)
    cells = Path(folder) / "cells.spice"
    if uses_stage and cells.is_file() and EXTRACTED in read_text(cells):
        return "extracted"
    return "schematic"


# ---------------------------------------------------------------------------
# Characteristics
# ---------------------------------------------------------------------------

def worst(entries, spec):
    """The entry nearest to (or furthest past) the row's limit."""
    if not entries:
        return None
    return min(entries, key=lambda e: margin(e["value"], spec))


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {fmt(spec['min'])}")
    if "max" in spec:
        parts.append(f"<= {fmt(spec['max'])}")
    return " and ".join(parts)


def fmt(x):
    """Four significant digits, exponents without padding."""
    text = f"{x:.4g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        text = f"{mantissa}e{int(exponent)}"
    return text


def row_status(spec, report):
    """The report's words for a row: met, missed, pending or not measured."""
    items = {i.get("name"): i for i in report["checks"].get("spec", {}).get("items", [])}
    if spec.get("stretch"):
        for note in report["checks"].get("spec", {}).get("notes", []):
            m = re.match(rf"stretch row {re.escape(spec['name'])}, (met|missed)", note)
            if m:
                return f"stretch, {m.group(1)}"
        raise DatasheetError(f"report: no note on stretch row {spec['name']}")
    item = items.get(spec["name"])
    if item is None:
        raise DatasheetError(f"report: no item for row {spec['name']}")
    if item["status"] == "pass":
        return "met"
    if item.get("pending"):
        return "pending"
    return item["status"]


def spread(entries):
    """(lowest entry, typical value, highest entry); typical is the median over tt's conditions."""
    low = min(entries, key=lambda e: e["value"])
    high = max(entries, key=lambda e: e["value"])
    at_tt = [e["value"] for e in entries if e["corner"] == "tt"]
    return low, (float(np.median(at_tt)) if at_tt else None), high


def characteristics(config, report, values, spec_dir, command):
    """One line a row: parameter, limit, min, typical and max with where, source, status, run."""
    by_row = {}
    for e in values:
        by_row.setdefault(e["row"], []).append(e)
    benches = {b["name"]: b for b in config["bench"]}
    lines = []
    for spec in config["spec"]:
        bench, figure = spec["figure"].split(".", 1)
        entries = by_row.get(spec["name"], [])
        unit = spec.get("unit", "")
        line = {"name": spec["name"], "about": spec.get("about", spec["name"]),
                "limit": f"{limit_text(spec)} {unit}".strip(), "status": row_status(spec, report),
                "run": f"`{command}`, {bench}"}
        if not entries:
            if line["status"] == "met":
                raise DatasheetError(f"{command}: row {spec['name']} is met but has no value")
            line.update(typical="not measured", worst="not measured", min="not measured",
                        max="not measured", source="-")
            lines.append(line)
            continue
        low, typical, high = spread(entries)
        bad = worst(entries, spec)
        line["typical"] = f"{fmt(typical)} {unit}".strip() if typical is not None else "-"
        line["worst"] = f"{fmt(bad['value'])} {unit} ({bad['where']})".replace("  ", " ")
        line["min"] = f"{fmt(low['value'])} {unit} ({low['where']})".replace("  ", " ")
        line["max"] = f"{fmt(high['value'])} {unit} ({high['where']})".replace("  ", " ")
        if "command" in benches.get(bench, {}):
            # a command bench's transistor figures come from its own decks
            line["source"] = (command_source(first_command_run(spec_dir, bench))
                              if figure.startswith("transistor_") else "model")
        else:
            line["source"] = source_of(first_run(spec_dir, bench))
        lines.append(line)
    return lines


def first_command_run(spec_dir, bench):
    """The first run folder of a command bench, in name order."""
    base = Path(spec_dir) / bench
    runs = sorted(p for p in base.glob("*") if (p / "cells.spice").is_file()) if base.is_dir() else []
    if not runs:
        raise DatasheetError(f"{base}: no run of bench {bench}")
    return runs[0]


def command_source(folder):
    """'extracted' where a command bench's cells hold the drawn stage's extraction."""
    return "extracted" if EXTRACTED in read_text(Path(folder) / "cells.spice") else "schematic"


def cell(text):
    return str(text).replace("|", "\\|")


def characteristics_table(lines):
    head = ["Parameter", "Limit", "Min (where)", "Typical (tt)", "Max (where)", "Source", "Status", "Run"]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for ln in lines:
        out.append("| " + " | ".join(cell(x) for x in (
            f"{ln['about']} (`{ln['name']}`)", ln["limit"], ln["min"], ln["typical"], ln["max"],
            ln["source"], ln["status"], ln["run"])) + " |")
    return "\n".join(out)


# ---------------------------------------------------------------------------
# Curves: data
# ---------------------------------------------------------------------------

def loop_gain(folder, bench):
    """(f, |T| in dB, phase in deg) of a stability run; the phase is shifted by whole
    turns so that it lies in (-360, 0] where |T| first falls through 0 dB, as the
    bench takes the margin."""
    path = Path(folder) / f"{bench}.dat"
    d = measure.read_wrdata(path)
    f = np.real(measure.scale(d))
    tdb = measure.column(d, "tdb", str(path))
    tph = measure.column(d, "tph", str(path))
    return f, tdb, tph + phase_shift(f, tdb, tph, path)


def phase_shift(f, tdb, tph, path="data"):
    """Whole turns that bring the phase at the first 0 dB fall into (-360, 0]."""
    below = np.nonzero((tdb[:-1] >= 0) & (tdb[1:] < 0))[0]
    if len(below) == 0:
        raise DatasheetError(f"{path}: the loop gain never falls through 0 dB")
    i = below[0]
    w = tdb[i] / (tdb[i] - tdb[i + 1])
    phase = tph[i] + w * (tph[i + 1] - tph[i])
    return -360.0 * math.ceil(phase / 360.0)


def noise_density(folder):
    """(f, output noise density in nV/sqrt(Hz)) of a noise run."""
    path = Path(folder) / "noise.dat"
    d = measure.read_wrdata(path)
    return measure.scale(d), measure.column(d, "onoise_spectrum", str(path)) * 1e9


def step_response(folder):
    """(t in ns from the input step, differential output in V) of a settle run."""
    path = Path(folder) / "settle.dat"
    d = measure.read_wrdata(path)
    t_step = read_param(Path(folder) / "run.sp", "tstep")
    return (measure.scale(d) - t_step) * 1e9, measure.column(d, "vd", str(path))


def read_param(path, name):
    """The value of a `.param NAME = VALUE` line of a deck (SI suffixes u, n, p)."""
    m = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", read_text(path), re.M | re.I)
    if not m:
        raise DatasheetError(f"{path}: no .param {name}")
    return si(m.group(1), path)


def si(text, path="value"):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not m:
        raise DatasheetError(f"{path}: not a number: {text!r}")
    try:
        return float(m.group(1)) * scales.get(m.group(2), 1.0)
    except ValueError:
        raise DatasheetError(f"{path}: not a number: {text!r}") from None


def power_up(folder):
    """(t in us, VDD, output CM) of a main run."""
    path = Path(folder) / "main.dat"
    d = measure.read_wrdata(path)
    outp = measure.column(d, "outp", str(path))
    outn = measure.column(d, "outn", str(path))
    return measure.scale(d) * 1e6, measure.column(d, "vdd", str(path)), (outp + outn) / 2


def offset_samples(run, lower=False):
    """{vicm: [vos_mv]} from the sample runs of the 300-sample offset run, in one setting."""
    base = Path(run) / "spec" / "offset"
    hint = "; run `make crossings` first"
    if not base.is_dir():
        raise DatasheetError(f"{base}: no offset run{hint}")
    runs = sorted(base.glob("*_sample_*"))
    if not runs:
        raise DatasheetError(f"{base}: no sample runs{hint}")
    pattern = re.compile(r"^vos_mv = (\S+)\s*$", re.M)
    out = {}
    for folder in runs:
        m = re.match(r"^[a-z]+(?:_[a-z]+)?(_lp_1)?_vicm_([-0-9.]+)_sample_\d+$", folder.name)
        if not m:
            raise DatasheetError(f"{folder}: not a run of the offset bench at one input CM")
        if bool(m.group(1)) != lower:
            continue
        found = pattern.findall(read_text(folder / "run.log"))
        if len(found) != 1:
            raise DatasheetError(f"{folder}: no single 'vos_mv = ' line (the sample did not work)")
        try:
            value = float(found[0])
        except ValueError:
            raise DatasheetError(f"{folder}: vos_mv = {found[0]!r}") from None
        out.setdefault(m.group(2), []).append(value)
    if not out:
        raise DatasheetError(f"{base}: no sample runs in the {'lower' if lower else 'full'} setting{hint}")
    return out


# ---------------------------------------------------------------------------
# Curves: figures
# ---------------------------------------------------------------------------

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.0})
    return plt


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    return Path(path)


def plot_loop(data, title, path):
    plt = pyplot()
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.4))
    for corner, (f, tdb, tph) in data.items():
        top.semilogx(f, tdb, color=COLOURS.get(corner), label=corner)
        bottom.semilogx(f, tph, color=COLOURS.get(corner))
    top.axhline(0, color="k", lw=0.6)
    bottom.axhline(-180, color="k", lw=0.6)
    bottom.set_ylim(-405, 45)
    bottom.set_yticks(range(-360, 1, 90))
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title(title)
    top.legend()
    plt.close(fig)
    return save(fig, path)


def plot_noise(data, path):
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6, 3.4))
    for corner, (f, density) in data.items():
        ax.loglog(f, density, color=COLOURS.get(corner), label=corner)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (nV/sqrt(Hz))")
    ax.set_title("Differential output noise density")
    ax.legend()
    plt.close(fig)
    return save(fig, path)


def plot_step(data, path, band_v=1e-3):
    plt = pyplot()
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.4))
    for corner, (t, vd) in data.items():
        window = (t >= -50) & (t <= 600)
        final = vd[-max(len(vd) // 50, 1):].mean()
        top.plot(t[window], vd[window], color=COLOURS.get(corner), label=corner)
        error = np.maximum(np.abs(vd[window] - final), 1e-6) * 1e3
        bottom.semilogy(t[window], error, color=COLOURS.get(corner))
    bottom.axhline(band_v * 1e3, color="k", lw=0.6)
    bottom.set_ylim(1e-3, 2e3)
    top.set_ylabel("OUTP - OUTN (V)")
    bottom.set_ylabel("|error| (mV)")
    bottom.set_xlabel("time from the input step (ns)")
    top.set_title("1 V differential output step")
    top.legend()
    plt.close(fig)
    return save(fig, path)


def plot_power_up(data, path, t_end_us=30.0):
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6, 3.4))
    for corner, (t, vdd, cm) in data.items():
        window = t <= t_end_us
        ax.plot(t[window], vdd[window], color=COLOURS.get(corner), ls="--", lw=0.8)
        ax.plot(t[window], cm[window], color=COLOURS.get(corner), label=f"{corner} output CM")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_title("Power-up: VDD (dashed) and output common mode")
    ax.legend(loc="lower right")
    plt.close(fig)
    return save(fig, path)


def plot_offset(samples, path):
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6, 3.4))
    every = np.concatenate([np.asarray(v) for v in samples.values()])
    bins = np.linspace(every.min(), every.max(), 31)
    for vicm, values in sorted(samples.items()):
        ax.hist(values, bins=bins, histtype="step", label=f"input CM {vicm} V")
    ax.set_xlabel("input offset (mV)")
    ax.set_ylabel("samples")
    ax.set_title("Untrimmed input offset, tt")
    ax.legend()
    plt.close(fig)
    return save(fig, path)


# ---------------------------------------------------------------------------
# Sections
# ---------------------------------------------------------------------------

def diagram(root):
    """The block diagram of the README: the first code block under its 'Block diagram' heading."""
    path = Path(root) / README
    m = re.search(r"^#+[^\n]*Block diagram[^\n]*\n(.*?)^```[^\n]*\n(.*?)^```", read_text(path), re.M | re.S)
    if not m or not m.group(2).strip():
        raise DatasheetError(f"{path}: no block diagram (a code block under a 'Block diagram' heading)")
    return m.group(2).rstrip("\n")


def conditions(config, root=ROOT, values=None):
    corners = config["corner"]
    vicm_typical = read_param(Path(root) / "benches" / "noise.sp", "vicm")
    vdd = [c["vdd"] for c in corners]
    temp = [c["temp"] for c in corners]
    vicm = sorted({float(v) for s in config["spec"]
                   for v in np.atleast_1d(s.get("at", {}).get("vicm", []))})
    if not vicm:
        raise DatasheetError("configuration: no row runs at an input CM (at = {vicm = ...})")
    lines = ["The corners at which every row is simulated are listed next.", "",
             "| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |",
             "|---|---|---|---|---|"]
    for c in corners:
        passives = "nominal" if "res" not in c else f"R {c['res']}, C {c.get('cap', c['res'])}"
        lines.append(f"| {c['name']} | {c['process']} | {fmt(c['vdd'])} | {fmt(c['temp'])} | {passives} |")
    lines += ["", "The operating conditions follow from these corners and from the benches.", "",
              "| Condition | Minimum | Typical | Maximum |", "|---|---|---|---|",
              f"| Supply VDD (V) | {fmt(min(vdd))} | {fmt(corner(config, 'tt')['vdd'])} | {fmt(max(vdd))} |",
              f"| Temperature (C) | {fmt(min(temp))} | {fmt(corner(config, 'tt')['temp'])} | {fmt(max(temp))} |",
              f"| Input common mode (V) | {fmt(min(vicm))} | {fmt(vicm_typical)} | {fmt(max(vicm))} |",
              "| Load, each output to VSS (pF) | | 2 | |",
              "| Source resistance, each input (kohm) | | 1 | |",
              f"| VOCM (V) | {vocm_end(config, values, 'vocm_low')} | 0.8 | {vocm_end(config, values, 'vocm_high')} |",
              "| LP, PD (static CMOS levels) | VSS | | VDD |"]
    if values is not None:
        lines += ["", "The VOCM range is where the output common mode follows VOCM within 10 mV at",
                  "every corner (rows vocm_low and vocm_high). A full-scale output also needs 0.4 V",
                  "between VOCM and each output's limit (row output_swing)."]
    return "\n".join(lines)


def vocm_end(config, values, row):
    """The worst value of a VOCM range row over the corners, or blank without one."""
    spec = next((s for s in config["spec"] if s["name"] == row), None)
    entries = [e for e in (values or []) if e["row"] == row]
    if spec is None or not entries:
        return ""
    return fmt(worst(entries, spec)["value"])


def ratings(config):
    """Absolute maximum ratings: the ranges that were simulated, and the pins' junction limit."""
    corners = config["corner"]
    vdd = max(c["vdd"] for c in corners)
    temp = [c["temp"] for c in corners]
    return "\n".join([
        "The ratings below are the edges of what was simulated. Beyond them nothing is",
        "claimed: no stress, breakdown or ageing figure of the kit was applied.", "",
        "| Rating | Minimum | Maximum | Reason |", "|---|---|---|---|",
        f"| Supply VDD - VSS (V) | 0 | {fmt(vdd)} | the highest supply of any corner |",
        "| INP, INN, VOCM, LP, PD (V) | VSS - 0.3 | VDD + 0.3 | junctions to the wells stay off; "
        "the model warns beyond it |",
        "| OUTP, OUTN, driven from outside (V) | VSS - 0.3 | VDD + 0.3 | the same junctions |",
        f"| Junction temperature (C) | {fmt(min(temp))} | {fmt(max(temp))} | the corners' range |"])


# rows of the modes table: mode, pins, row names that may give its current and wake-up
MODES = (
    ("Full setting", "LP low, PD low", "supply_current", "power_up"),
    ("Lower setting", "LP high, PD low", "supply_current_lp", "power_up_lp"),
    ("Power-down", "PD high", "pd_current", "wake_time"),
)


def modes(config, values):
    """The modes with their supply current at tt and their start-up or wake-up time."""
    specs = {s["name"]: s for s in config["spec"]}
    by_row = {}
    for e in values:
        by_row.setdefault(e["row"], []).append(e)

    def figure(row, pick):
        if row not in specs:
            return "not a row yet"
        entries = by_row.get(row, [])
        if not entries:
            return "not measured"
        e = pick(entries, specs[row])
        return f"{fmt(e['value'])} {specs[row].get('unit', '')} ({e['where']})".replace("  ", " ")

    def at_tt(entries, spec):
        tt = [e for e in entries if e["corner"] == "tt"]
        return worst(tt or entries, spec)

    lines = ["The amplifier has three modes, set by two static CMOS pins. The current is the idle",
             "supply current at tt, and the time is the worst over the corners: the power-up time",
             "from the supply ramp in the two settings, and the wake-up time from PD released in",
             "power-down.", "",
             "| Mode | Pins | Supply current (tt) | Time to the output CM within 10 mV (worst) |",
             "|---|---|---|---|"]
    for mode, pins, current, time in MODES:
        lines.append(f"| {mode} | {pins} | {figure(current, at_tt)} | {figure(time, worst)} |")
    return "\n".join(lines)


def corner(config, name):
    for c in config["corner"]:
        if c["name"] == name:
            return c
    raise DatasheetError(f"configuration: no corner {name}")


def characteristics_section(lines, command):
    return "\n".join([
        f"Every value below comes from the last `{command}`. Min and Max are the lowest and",
        "highest values over every corner and condition (input common mode 0 and 0.4 V, supply",
        "ramps, settings, mismatch samples), each with the corner and condition where it occurs.",
        "Typical is the median at tt over the row's conditions. Source \"extracted\" means that",
        "hailin_fc is simulated from its layout",
        "(capacitance only) and the other four blocks as schematic, since hailin_fc is the only",
        "drawn block. Source \"model\" marks a figure of the real-number model; the model",
        "benches' transistor figures (slew, swing) carry their netlist's source. The rows of",
        "the specification come first, then the project's own rows.", "",
        characteristics_table(lines)])


def curves_section(root, config, spec_dir, offset_run, command, figures):
    """Draws every curve into `figures` and returns the section's text."""
    corners = [c["name"] for c in config["corner"]]
    loops, sources = {}, {}
    for bench in CURVE_RUNS:
        suffix = CURVE_RUNS[bench][0]
        folders = {c: run_folder(spec_dir, bench, c, suffix) for c in corners}
        loops[bench] = folders
        kinds = {source_of(f) for f in folders.values()}
        sources[bench] = kinds.pop() if len(kinds) == 1 else "mixed"

    def made(bench):
        return (f"From `{command}`, bench {bench}, {CURVE_RUNS[bench][1]}, at "
                f"{', '.join(corners)}; {sources[bench]} netlist.")

    # every input is read before the first picture is drawn
    dm = {c: loop_gain(f, "stb_dm") for c, f in loops["stb_dm"].items()}
    cm = {c: loop_gain(f, "stb_cm") for c, f in loops["stb_cm"].items()}
    noise = {c: noise_density(f) for c, f in loops["noise"].items()}
    step = {c: step_response(f) for c, f in loops["settle"].items()}
    supply = {c: power_up(f) for c, f in loops["main"].items()}
    samples = offset_samples(offset_run)
    offset_values = read_values(Path(offset_run) / "spec" / "values.csv")
    offset_source = source_of(first_run(Path(offset_run) / "spec", "offset"))

    out = []
    png = {
        "dm":     plot_loop(dm, "Differential loop gain", figures / "loop_gain_dm.png"),
        "cm":     plot_loop(cm, "Common-mode loop gain", figures / "loop_gain_cm.png"),
        "noise":  plot_noise(noise, figures / "output_noise.png"),
        "step":   plot_step(step, figures / "step_response.png"),
        "power":  plot_power_up(supply, figures / "power_up.png"),
        "offset": plot_offset(samples, figures / "offset_histogram.png"),
    }

    ramp_us = read_param(Path(root) / "benches" / "main.sp", "tramp") * 1e6

    def image(key, alt):
        return f"![{alt}]({png[key].name})"

    out += ["### 7.1 Loop gain", "",
            "The loop gain of the differential loop and of the common-mode loop is shown below,",
            "magnitude and phase, at the three corners. The phase is drawn in the range where the",
            "benches read the phase margin, so the margin is the distance from -180 degrees where",
            "the magnitude crosses 0 dB.", "",
            image("dm", "Differential loop gain"), "", made("stb_dm"), "",
            image("cm", "Common-mode loop gain"), "", made("stb_cm"), "",
            "### 7.2 Output noise", "",
            "The differential output noise density includes the source resistors.", "",
            image("noise", "Output noise density"), "", made("noise"), "",
            "### 7.3 Step response", "",
            "A differential input step takes OUTP - OUTN from -0.5 V to +0.5 V. The lower plot",
            "shows the error against the final value, with the 0.1 % band at 1 mV.", "",
            image("step", "Step response"), "", made("settle"), "",
            "### 7.4 Power-up", "",
            f"The supply ramps from 0 over {fmt(ramp_us)} us, and the output common mode settles to VOCM.", "",
            image("power", "Power-up"), "", made("main"), "",
            "### 7.5 Input offset", "",
            "The untrimmed input offset of 300 fixed-seed mismatch samples at tt is shown for each",
            "input common mode. Its sigma at each input common mode is listed next.", "",
            "| Input common mode | Samples | Sigma (mV) |", "|---|---|---|"]
    sigmas = {}
    for e in offset_values:
        m = re.search(r"vicm=([-0-9.]+)", e["where"])
        if e["row"] == "offset" and m:
            sigmas[m.group(1)] = e["value"]
    for vicm, values in sorted(samples.items()):
        if vicm not in sigmas:
            raise DatasheetError(f"{offset_run}/spec/values.csv: no sigma at input CM {vicm}")
        out.append(f"| {vicm} V | {len(values)} | {fmt(sigmas[vicm])} |")
    out += ["", image("offset", "Offset histogram"), "",
            f"From `make crossings` (`signoff sim` on crossings/hailin.toml, bench offset, 300 samples "
            f"at tt), folder {Path(offset_run).relative_to(root) if Path(offset_run).is_relative_to(root) else offset_run}; "
            f"{offset_source} netlist.", ""]
    out += thd_section(root, config)
    return "\n".join(out), list(png.values())


def model_exists(root, config):
    return (Path(root) / MODEL_FILE).is_file() or any(b["name"] == "model" for b in config["bench"])


def thd_section(root, config):
    """THD against amplitude and frequency from the model's sweeps, once they exist."""
    root = Path(root)
    head = ["### 7.6 THD against amplitude and frequency", ""]
    doc = root / SWEEPS_DOC
    pngs = [root / p for p in SWEEPS_PNGS]
    present = doc.is_file()
    if not present:
        if model_exists(root, config):
            missing = [str(p.relative_to(root)) for p in [doc] + pngs if not p.is_file()]
            raise DatasheetError(f"the model exists but its THD sweeps do not: {', '.join(missing)}; "
                                 "run `make sweeps` first")
        return head + ["THD against amplitude and against frequency will come from the real-number",
                       "model (`make sweeps`). The model is not built yet, so this section has no",
                       "curves.", ""]
    table = [ln for ln in first_table(read_text(doc))]
    if not table:
        raise DatasheetError(f"{doc}: no table")
    out = head + ["THD against amplitude and against frequency is computed on the real-number model",
                  "(`make sweeps`), and only over the range that points compared with the",
                  "transistors bound. The compared points follow, as model THD less transistor THD.",
                  ""] + table + [""]
    for png, what in zip(pngs, ("amplitude", "frequency")):
        if png.is_file():
            out += [f"![THD against {what}]({png.name})", ""]
        else:
            out += [f"No sweep against {what} is published: a compared {what} point misses its",
                    "tolerance (the THD sweeps record, section 1).", ""]
    bias = thd_bias(table)
    out += ["Over the compared points the model reads " + ", ".join(
                f"{value:+.1f} dB at {corner}" for corner, value in bias.items()) +
            " against the transistors on average, so the sweeps carry that bias (negative: the model",
            "is the cleaner). Neither the model nor the transistor runs hold the feedback",
            "resistors' voltage coefficient: the combined res_high_po model that the benches load",
            "has it commented out. The kit's reference model of the same resistor, put in the",
            "network in place of it, moved THD by at most 1.4 dB at ss_cold and by 0.2 to 0.9 dB",
            "at tt with the drawn stage.", ""]
    return out + ["From `make sweeps`; model, with the transistor points marked. The tables are in",
                  "the THD sweeps record, sections 2 and 3.", ""]


def thd_bias(table):
    """{corner: mean of the dB cells} of the compared points' table (model less transistor)."""
    out = {}
    for row in table[2:]:
        cells = [c.strip() for c in row.strip().strip("|").split("|")]
        values = []
        for c in cells[1:]:
            m = re.fullmatch(r"([-+]?[0-9.]+) dB", c)
            if not m:
                raise DatasheetError(f"THD sweeps record: cell {c!r} is not a difference in dB")
            values.append(float(m.group(1)))
        if not values:
            raise DatasheetError(f"THD sweeps record: row {row!r} has no point")
        out[cells[0]] = sum(values) / len(values)
    if not out:
        raise DatasheetError("THD sweeps record: the compared points' table has no corner")
    return out


def first_table(text):
    lines, started = [], False
    for ln in text.splitlines():
        if ln.lstrip().startswith("|"):
            lines.append(ln)
            started = True
        elif started:
            break
    return lines


def layout_section(fc_report, command):
    figures = fc_report["figures"]
    try:
        area = float(figures[f"{DRAWN_CELL}.area_um2"])
        wiring = float(figures[f"{DRAWN_CELL}.wiring_fF"])
    except (KeyError, TypeError, ValueError):
        raise DatasheetError(f"{command}: report has no {DRAWN_CELL}.area_um2 or wiring_fF") from None
    checks = []
    for name in ("drc", "lvs", "pex"):
        check = fc_report["checks"].get(name)
        if check is None:
            raise DatasheetError(f"{command}: report has no {name} check")
        texts = "; ".join(i.get("text", "") for i in check.get("items", []))
        checks.append(f"| {name.upper()} | {check['status']} | {cell(texts)} |")
    return "\n".join([
        "hailin_fc, the folded-cascode first stage, is drawn by `layout/hailin_fc.py` with klayout.db.",
        "The input pair is a common-centroid array with dummies at each end of each row. The",
        "picture is made by `layout/hailin_fc.py --png doc/hailin_fc_layout.png`.", "",
        "![hailin_fc layout](hailin_fc_layout.png)", "",
        f"The cell covers {area:,.0f} um^2 and carries {wiring:,.0f} fF of extracted wiring",
        f"capacitance, from `{command}`. Its physical checks are listed below.", "",
        "| Check | Status | Result |", "|---|---|---|", *checks])


def verification_section(reports, pending):
    lines = ["The verdict of each sign-off configuration, from its last run, is listed below.", "",
             "| Configuration | Command | Verdict |", "|---|---|---|"]
    for config, report in reports:
        lines.append(f"| {Path(config).stem} | `signoff run {config}` | SIGNOFF {report['verdict']} |")
    lines += ["", "SIGNOFF OPEN means that every check that failed stands in the pending list",
              "(`signoff/pending`). The checks of each configuration are listed next.", "",
              "| Configuration | Check | Status |", "|---|---|---|"]
    for config, report in reports:
        for name, check in report["checks"].items():
            lines.append(f"| {Path(config).stem} | {name} | {check.get('status', '?')} |")
    lines += ["", "The pending list holds every row not met and every part not built yet.", "",
              "| Item | Reason |", "|---|---|"]
    lines += [f"| `{key}` | {cell(reason)} |" for key, reason in pending]
    if not pending:
        lines.append("| (none) | |")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

def fill(template, parts):
    text = re.sub(r"\A<!--.*?-->\n", "", template, flags=re.S)
    for key, value in parts.items():
        marker = f"@{key}@"
        if marker not in text:
            raise DatasheetError(f"{TEMPLATE}: no {marker}")
        text = text.replace(marker, value)
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise DatasheetError(f"{TEMPLATE}: unfilled {', '.join(left)}")
    return text


def build(root, build_dir, offset_run, output):
    root, build_dir = Path(root), Path(build_dir)
    config = load_config(CONFIG, root)
    command = f"signoff run {CONFIG}"
    fc_command = f"signoff run {FC_CONFIG}"
    run_dir = build_dir / "signoff" / config["name"]
    report = read_report(run_dir / "report.json")
    fc_config = load_config(FC_CONFIG, root)
    fc_report = read_report(build_dir / "signoff" / fc_config["name"] / "report.json")
    values = read_values(run_dir / "spec" / "values.csv")
    spec_dir = run_dir / "spec"
    figures = Path(output).parent
    curves, pngs = curves_section(root, config, spec_dir, Path(offset_run), command, figures)
    text = fill(read_text(root / TEMPLATE), {
        "GENERATED": (f"<!-- Generated by `make datasheet` (doc/datasheet.py) from {TEMPLATE} and the "
                      f"results of `{command}`, `{fc_command}` and `make crossings`. Do not edit. -->"),
        "DIAGRAM": diagram(root),
        "RATINGS": ratings(config),
        "CONDITIONS": conditions(config, root, values),
        "MODES": modes(config, values),
        "CHARACTERISTICS": characteristics_section(
            characteristics(config, report, values, spec_dir, command), command),
        "CURVES": curves,
        "LAYOUT": layout_section(fc_report, fc_command),
        "VERIFICATION": verification_section([(CONFIG, report), (FC_CONFIG, fc_report)],
                                             read_pending(root / PENDING)),
    })
    Path(output).write_text(text)
    return Path(output), pngs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its curves.")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--offset", default=str(ROOT / OFFSET_RUN))
    parser.add_argument("--out", default=str(ROOT / OUTPUT))
    args = parser.parse_args(argv)
    try:
        out, pngs = build(ROOT, args.build, args.offset, args.out)
    except (DatasheetError, ReportError, measure.MeasureError) as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    for p in [out] + pngs:
        print(f"datasheet: wrote {p.relative_to(ROOT) if p.is_relative_to(ROOT) else p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
