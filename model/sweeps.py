#!/usr/bin/env python3
# ============================================================================
# sweeps.py
# THD against amplitude and frequency, on the model
# ============================================================================
# Reads the parameter files and the THD agreement that the model bench
# left at each corner, refuses to publish while any compared point misses
# its tolerance, runs the model over both sweeps and writes the record and
# its two plots.
import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import fit  # noqa: E402
import run_model  # noqa: E402

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------
CORNERS         = ("tt", "ss_cold", "ff_hot")
TOLERANCE_DB    = 3.0
FULL_SCALE_VPPD = 1.6
SWEEP_HZ        = 20e3
AMPLITUDES_VPPD = (0.2, 0.4, 0.8, 1.2, 1.6, 2.0, 2.4)   # each one compared with the transistors
FREQUENCIES_HZ  = (1e3, 2e3, 5e3, 1e4, 2e4, 5e4, 1e5, 2e5, 5e5, 1e6)
PER_PERIOD      = 1024
SETTLE_NS       = 5000.0
GAIN            = 4.0
SOURCE_OHM      = 1000.0


class SweepError(RuntimeError):
    """An input the sweeps cannot use, or an agreement that does not hold."""


# ---------------------------------------------------------------------------
# Inputs from the model runs
# ---------------------------------------------------------------------------
def read_figures(runs):
    """{corner: {figure: value}} from each corner's command.log of bench model."""
    out = {}
    for corner in CORNERS:
        path = Path(runs) / "spec" / "model" / corner / "command.log"
        try:
            text = path.read_text()
        except OSError as exc:
            raise SweepError(f"{path}: cannot read: {exc.strerror or exc}") from None
        figures = fit.parse_figures(text)
        if not figures:
            raise SweepError(f"{path}: no figures")
        out[corner] = figures
    return out


def compared_points(figures):
    """{corner: [(tag, f0, vppd, diff_db, group)]} of every point in fit.THD_POINTS."""
    out = {}
    for corner in CORNERS:
        pts = []
        for tag, f0, vppd, _, group in fit.THD_POINTS:
            name = f"thd_diff_{tag}_db"
            if name not in figures.get(corner, {}):
                raise SweepError(f"{corner}: model printed no {name}")
            pts.append((tag, f0, vppd, figures[corner][name], group))
        out[corner] = pts
    return out


def transistor_points(figures):
    """{corner: [(f0, vppd, transistor THD in dBc)]} of every compared point."""
    out = {}
    for corner in CORNERS:
        pts = []
        for tag, f0, vppd, _, _ in fit.THD_POINTS:
            name = f"transistor_thd_{tag}_dbc"
            if name not in figures.get(corner, {}):
                raise SweepError(f"{corner}: model printed no {name}")
            pts.append((f0, vppd, figures[corner][name]))
        out[corner] = pts
    return out


def model_bias(points):
    """{corner: mean of model THD less transistor THD} over the compared points."""
    return {c: float(np.mean([d for _, _, _, d, _ in pts])) for c, pts in points.items()}


def check_agreement(points, tolerance=TOLERANCE_DB):
    """(frequency range or None, amplitude range or None) that agreeing groups bound.

    A group holds when every one of its points, at every corner, is within
    the tolerance. The frequency sweep needs the full-scale group and runs to
    1 MHz only if the high-frequency group holds too; the amplitude sweep
    needs its own group and spans it together with the full-scale point.
    """
    holds = {}
    for pts in points.values():
        for tag, f0, vppd, diff, group in pts:
            holds[group] = holds.get(group, True) and abs(diff) <= tolerance
    pts = next(iter(points.values()))
    f_range = a_range = None
    if holds.get("thd_diff_db"):
        freqs = [f for _, f, _, _, g in pts if g == "thd_diff_db"]
        if holds.get("thd_hf_diff_db"):
            freqs += [f for _, f, _, _, g in pts if g == "thd_hf_diff_db"]
        f_range = (min(freqs), max(freqs))
    if holds.get("thd_amp_diff_db"):
        amps = [a for _, f, a, _, g in pts if g == "thd_amp_diff_db"] + [FULL_SCALE_VPPD]
        a_range = (min(amps), max(amps))
    return f_range, a_range


# ---------------------------------------------------------------------------
# One model point
# ---------------------------------------------------------------------------
def model_thd(job):
    vvp, params, folder, vppd, f0 = job
    p = run_model.read_params(params)
    vsrc = vppd / 2.0 / GAIN * (p["rg_ohm"] + SOURCE_OHM) / p["rg_ohm"]
    t, outp, outn = run_model.run_sine(vvp, params, folder, vsrc_pk=vsrc, freq_hz=f0, periods=1,
                                       per_period=PER_PERIOD, settle_ns=SETTLE_NS)
    h1, amps = measure.harmonics(np.asarray(t), np.asarray(outp) - np.asarray(outn), f0, 1, 9)
    return measure.thd_from_amps(amps), 2 * h1


# ---------------------------------------------------------------------------
# Record and plots
# ---------------------------------------------------------------------------
def write_record(path, command, amp, freq, points):
    head = points[CORNERS[0]]
    lines = [
        "<!-- Generated by model/sweeps.py (make sweeps); do not edit. -->",
        "# THD sweeps of hailin on its model",
        "",
        "## 1. Conditions",
        "",
        "Every THD figure in sections 2 and 3 comes from the real-number model "
        "(model/hailin.sv) in Icarus, with the parameters that the model bench fitted at each "
        "corner (hailin_fc extracted, the other blocks schematic); none is a transistor figure. "
        f"The command was `{command}`. Each sweep covers only the range that the points compared "
        "with the transistors bound.",
        "",
        "The compared points are listed first, as model THD less transistor THD, from the same "
        "model runs (tolerance "
        f"{TOLERANCE_DB:g} dB).",
        "",
        "| corner | " + " | ".join(f"{f / 1e3:g} kHz, {a:g} Vppd" for _, f, a, _, _ in head) + " |",
        "|---|" + "---|" * len(head),
    ]
    for c in CORNERS:
        lines.append(f"| {c} | " + " | ".join(f"{d:+.2f} dB" for _, _, _, d, _ in points[c]) + " |")
    bias = model_bias(points)
    lines += ["", "Over these points the model reads " + ", ".join(
        f"{bias[c]:+.1f} dB at {c}" for c in CORNERS) + " against the transistors on average "
        "(negative: the model is the cleaner), so a sweep's figures carry that bias. Both "
        "leave out the feedback resistors' voltage coefficient: the combined res_high_po "
        "model that the benches load has it commented out, and the kit's reference model of "
        "the same resistor moved THD by at most 1.4 dB where it was tried. The plots mark "
        "the transistor points with crosses."]
    lines += sweep_section(
        "2. THD against output amplitude", "amplitude",
        f"The table gives THD in dBc at {SWEEP_HZ / 1e3:g} kHz against the differential output "
        "amplitude, up to the largest amplitude compared with the transistors. Above it the "
        "outputs near the model's swing limits, whose hard clip stands in for the circuit's "
        "softer one.", "Vppd", [f"{a:g}" for a in amp["x"]], amp)
    lines += sweep_section(
        "3. THD against frequency", "frequency",
        f"The table gives THD in dBc at {FULL_SCALE_VPPD:g} Vppd against frequency.",
        "frequency", [f"{f / 1e3:g} kHz" for f in freq["x"]], freq)
    Path(path).write_text("\n".join(lines) + "\n")


def sweep_section(title, kind, intro, head, labels, table):
    """One sweep's section: its table, or why none is published."""
    lines = ["", f"## {title}", ""]
    if not labels:
        return lines + [f"No sweep against {kind} is published: at least one compared {kind} "
                        f"point differs from the transistors by more than {TOLERANCE_DB:g} dB "
                        "(section 1)."]
    lines += [intro, "", f"| {head} | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for i, label in enumerate(labels):
        lines.append(f"| {label} | " + " | ".join(f"{table[c][i][0]:.1f}" for c in CORNERS) + " |")
    return lines


def plot(path, x, series, xlabel, title, logx, marks=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for corner, ys in series.items():
        line, = ax.plot(x, ys, marker="o", markersize=3, label=f"{corner}, model")
        if marks and marks.get(corner):
            mx, my = zip(*marks[corner])
            ax.plot(mx, my, linestyle="none", marker="x", markersize=6, color=line.get_color(),
                    label=f"{corner}, transistors")
    ax.axhline(-75, color="grey", linestyle="--", linewidth=0.8, label="-75 dBc, the THD row at 20 kHz")
    if logx:
        ax.set_xscale("log")
    ax.set_xlabel(xlabel)
    ax.set_ylabel("THD (dBc)")
    ax.set_title(title, fontsize=9)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sweeps.py")
    parser.add_argument("runs", help="the --out folder of signoff sim ... model")
    parser.add_argument("doc", help="folder for thd_sweeps.md and the plots")
    parser.add_argument("--command", default="make sweeps")
    parser.add_argument("--jobs", type=int, default=6)
    args = parser.parse_args(argv)
    runs, doc = Path(args.runs), Path(args.doc)

    figures = read_figures(runs)
    points = compared_points(figures)
    measured = transistor_points(figures)
    f_range, a_range = check_agreement(points)
    amplitudes = [a for a in AMPLITUDES_VPPD if a_range and a_range[0] <= a <= a_range[1]]
    frequencies = [f for f in FREQUENCIES_HZ if f_range and f_range[0] <= f <= f_range[1]]
    if not (amplitudes or frequencies):
        write_record(doc / "thd_sweeps.md", args.command, {"x": []}, {"x": []}, points)
        for name in ("thd_amplitude.png", "thd_frequency.png"):
            (doc / name).unlink(missing_ok=True)
        raise SweepError(f"model and transistor THD differ by more than {TOLERANCE_DB:g} dB at a "
                         "point of each kind: no sweep is published (recorded in thd_sweeps.md)")
    params = {c: runs / "spec" / "model" / c / "hailin.params" for c in CORNERS}
    for path in params.values():
        run_model.read_params(path)
    work = Path("build") / "sweeps" / "model"
    vvp = run_model.compile_model(work / "icarus", source_ohm=SOURCE_OHM)

    jobs = []
    for c in CORNERS:
        jobs += [(vvp, params[c], work / f"{c}_amp{i}", a, SWEEP_HZ) for i, a in enumerate(amplitudes)]
        jobs += [(vvp, params[c], work / f"{c}_freq{i}", FULL_SCALE_VPPD, f)
                 for i, f in enumerate(frequencies)]
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        results = iter(list(pool.map(model_thd, jobs)))
    amp, freq = {"x": amplitudes}, {"x": frequencies}
    for c in CORNERS:
        amp[c] = [next(results) for _ in amplitudes]
        freq[c] = [next(results) for _ in frequencies]

    write_record(doc / "thd_sweeps.md", args.command, amp, freq, points)
    amp_marks = {c: [(a, thd) for f0, a, thd in measured[c] if f0 == SWEEP_HZ and a in amplitudes]
                 for c in CORNERS}
    freq_marks = {c: [(f0, thd) for f0, a, thd in measured[c] if a == FULL_SCALE_VPPD and f0 in frequencies]
                  for c in CORNERS}
    for name, xs, table, xlabel, title, logx, marks in (
            ("thd_amplitude.png", amplitudes, amp, "output amplitude (Vppd)",
             f"THD at {SWEEP_HZ / 1e3:g} kHz, model and transistors", False, amp_marks),
            ("thd_frequency.png", frequencies, freq, "frequency (Hz)",
             f"THD at {FULL_SCALE_VPPD:g} Vppd, model and transistors", True, freq_marks)):
        if xs:
            plot(doc / name, xs, {c: [r[0] for r in table[c]] for c in CORNERS}, xlabel, title, logx,
                 marks)
        else:
            (doc / name).unlink(missing_ok=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepError, measure.MeasureError, run_model.ModelError) as exc:
        print(f"sweeps: error: {exc}", file=sys.stderr)
        sys.exit(1)
