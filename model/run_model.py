#!/usr/bin/env python3
# ============================================================================
# run_model.py
# Build and run the hailin model in Icarus
# ============================================================================
import argparse
import hashlib
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE  = Path(__file__).resolve().parent
MODEL = HERE / "hailin.sv"
BENCH = HERE / "hailin_tb.sv"

# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------
# name: True where the value must be > 0, False for any sign, None for >= 0
PARAMETERS = {
    "rg_ohm":         True,
    "rf_ohm":         True,
    "rsh_ohm":        True,
    "cx_f":           True,
    "gm1_s":          True,
    "r1_ohm":         True,
    "c1_f":           True,
    "i1_rise_a":      True,
    "i1_fall_a":      True,
    "gm2_s":          True,
    "r2_ohm":         True,
    "c2_f":           True,
    "g3_s_per_v2":    False,
    "rail_g_s":       None,
    "rail_v":         True,
    "cc_f":           True,
    "rz_ohm":         True,
    "out_headroom_v": True,
    "out_floor_v":    True,
    "o1_limit_v":     True,
    "cm_bw_hz":       True,
    "wake_us":        None,
}

# the model's own number form: no nan, no inf, no hex
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


class ModelError(RuntimeError):
    """A model run or parameter file that cannot be used."""


def _check_value(path, where, name, value):
    if name not in PARAMETERS:
        raise ModelError(f"parameter file {path}{where}: unknown name '{name}'")
    text = value if isinstance(value, str) else repr(float(value))
    if not NUMBER.match(text):
        raise ModelError(f"parameter file {path}{where}: value of '{name}' does not parse: '{text}'")
    v = float(text)
    if not math.isfinite(v):
        raise ModelError(f"parameter file {path}{where}: value of '{name}' is not finite: '{text}'")
    if PARAMETERS[name] and not v > 0:
        raise ModelError(f"parameter file {path}{where}: value of '{name}' must be > 0, got {v:g}")
    if PARAMETERS[name] is None and v < 0:
        raise ModelError(f"parameter file {path}{where}: value of '{name}' must be >= 0, got {v:g}")
    return v


def _lines(path, failure):
    """A text file's lines; failure reads 'parameter file {path}: cannot open' or the like."""
    try:
        return Path(path).read_text().splitlines()
    except OSError as exc:
        raise ModelError(f"{failure.format(path=path)} ({exc.strerror or exc})") from None


def read_params(path):
    """Dict name -> value of a parameter file, with the model's checks."""
    path = Path(path)
    lines = _lines(path, "parameter file {path}: cannot open")
    values = {}
    for k, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise ModelError(f"parameter file {path} line {k}: item '{fields[0]}' needs exactly one value")
        name, text = fields
        v = _check_value(path, f" line {k}", name, text)
        if name in values:
            raise ModelError(f"parameter file {path} line {k}: duplicated name '{name}'")
        values[name] = v
    for name in PARAMETERS:
        if name not in values:
            raise ModelError(f"parameter file {path}: missing name '{name}'")
    return values


def write_params(path, params, header_lines=()):
    """Write a parameter file the model reads; every name once, checked first."""
    path = Path(path)
    for name in params:
        _check_value(path, "", name, params[name])
    for name in PARAMETERS:
        if name not in params:
            raise ModelError(f"parameter file {path}: missing name '{name}'")
    out = [f"# {line}".rstrip() for line in header_lines]
    width = max(len(n) for n in PARAMETERS)
    for name in PARAMETERS:
        out.append(f"{name:<{width}}  {float(params[name]):.12e}")
    path.write_text("\n".join(out) + "\n")
    return path


# ---------------------------------------------------------------------------
# Build and run
# ---------------------------------------------------------------------------
def _tool(name):
    exe = shutil.which(name)
    if exe is None:
        raise ModelError(f"{name} is not on PATH")
    return exe


def _run(cmd, what):
    proc = subprocess.run([str(c) for c in cmd], capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    if proc.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise ModelError(f"{what} failed (exit {proc.returncode}):\n{text.strip()}")
    return text


class Build:
    """Where and how the testbench is compiled; one executable a pair of parameter files."""

    def __init__(self, folder, source_ohm, load_f, step_ns):
        self.folder = Path(folder)
        self.source_ohm = float(source_ohm)
        self.load_f = float(load_f)
        self.step_ns = float(step_ns)

    def executable(self, params, params_lower=None):
        """The .vvp of the testbench whose instance reads these files, compiled once."""
        full = Path(params).resolve()
        lower = Path(params_lower).resolve() if params_lower else full
        key = hashlib.sha1(f"{full}\n{lower}".encode()).hexdigest()[:12]
        vvp = self.folder / f"hailin_tb_{key}.vvp"
        stamp = self.folder / f"hailin_tb_{key}.command"
        cmd = [_tool("iverilog"), "-g2012", "-o", vvp,
               f"-Phailin_tb.PARAMS_FULL=\"{full}\"",
               f"-Phailin_tb.PARAMS_LOWER=\"{lower}\"",
               f"-Phailin_tb.SOURCE_OHM={self.source_ohm!r}",
               f"-Phailin_tb.LOAD_F={self.load_f!r}",
               f"-Phailin_tb.STEP_NS={self.step_ns!r}",
               BENCH, MODEL]
        line = " ".join(str(c) for c in cmd)
        # a build of the same command, newer than both sources, is kept
        if vvp.is_file() and stamp.is_file() and stamp.read_text() == line \
                and vvp.stat().st_mtime > max(MODEL.stat().st_mtime, BENCH.stat().st_mtime):
            return vvp
        if stamp.exists():
            stamp.unlink()
        _run(cmd, "iverilog")
        stamp.write_text(line)
        return vvp


def compile_model(folder, source_ohm=1000.0, load_f=2e-12, step_ns=0.1):
    """A build in FOLDER: the testbench is compiled for each parameter file on first use."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _tool("iverilog")
    return Build(folder, source_ohm, load_f, step_ns)


def _plusarg(name, value):
    return f"+{name}={value!r}" if isinstance(value, float) else f"+{name}={value}"


def _simulate(build, params, folder, wave, args, params_lower=None, extra=()):
    if not isinstance(build, Build):
        raise ModelError(f"{build}: not a model build (call compile_model first)")
    vvp = build.executable(params, params_lower)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"model_{wave}.txt"
    if out.exists():
        out.unlink()
    cmd = [_tool("vvp"), "-n", vvp, f"+out={out}", f"+wave={wave}"]
    cmd += [_plusarg(k, float(v)) for k, v in args.items() if v is not None]
    cmd += list(extra)
    text = _run(cmd, "vvp")
    return read_samples(out) if not extra else (read_samples(out), text)


def read_samples(path):
    """(t, outp, outn) from a testbench output file."""
    path = Path(path)
    lines = _lines(path, "{path}: cannot read")
    if not lines or lines[0].split() != ["time_s", "outp", "outn"]:
        raise ModelError(f"{path}: header 'time_s outp outn' missing")
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError:
        raise ModelError(f"{path}: a row that is not numbers") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 3:
        raise ModelError(f"{path}: fewer than 2 rows of 3 numbers")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: non-finite value")
    return data[:, 0], data[:, 1], data[:, 2]


def discretisation(build, params, folder):
    """(Phi 4x4, Gamma 4x3) as the model computed them at time 0."""
    (_, text) = _simulate(build, params, folder, "step",
                          {"t_step_ns": 0.0, "t_edge_ns": 0.0, "t_end_ns": 1.0},
                          extra=["+show_discretisation"])
    phi = np.full((4, 4), np.nan)
    gamma = np.full((4, 3), np.nan)
    for line in text.splitlines():
        f = line.split()
        if len(f) == 5 and f[0] == "hailin:" and f[1] in ("phi", "gamma"):
            (phi if f[1] == "phi" else gamma)[int(f[2]), int(f[3])] = float(f[4])
    if not (np.all(np.isfinite(phi)) and np.all(np.isfinite(gamma))):
        raise ModelError(f"vvp printed no complete Phi and Gamma:\n{text.strip()}")
    return phi, gamma


def run_step(build, params, folder, vicm=None, vstep=None, t_step_ns=None, t_edge_ns=None,
             t_end_ns=None, vdd=None, vocm=None, lp=None, params_lower=None):
    """Step response; defaults as the settle bench. Returns (t, outp, outn)."""
    return _simulate(build, params, folder, "step", {
        "vicm": vicm, "vstep": vstep, "t_step_ns": t_step_ns, "t_edge_ns": t_edge_ns,
        "t_end_ns": t_end_ns, "vdd": vdd, "vocm": vocm, "lp": lp}, params_lower)


def run_sine(build, params, folder, vsrc_pk, freq_hz, periods, per_period, settle_ns=0.0,
             vdd=None, vocm=None, vicm=None, lp=None, params_lower=None):
    """Coherent samples of a sine response. Returns (t, outp, outn)."""
    return _simulate(build, params, folder, "sine", {
        "vsrc_pk": vsrc_pk, "freq_hz": freq_hz, "periods": periods, "per_period": per_period,
        "settle_ns": settle_ns, "vdd": vdd, "vocm": vocm, "vicm": vicm, "lp": lp}, params_lower)


def run_levels(build, params, folder, vstart, vstop, levels, hold_ns=None, vdd=None, vocm=None,
               vicm=None, lp=None, params_lower=None):
    """Settled outputs at equally spaced differential source levels. Returns (vd, outp, outn)."""
    return _simulate(build, params, folder, "levels", {
        "vstart": vstart, "vstop": vstop, "levels": levels, "hold_ns": hold_ns, "vdd": vdd,
        "vocm": vocm, "vicm": vicm, "lp": lp}, params_lower)


def run_kick(build, params, folder, kick_ohm, kick_ns=None, kick_v=None, kick_f=None, t_end_ns=None,
             vdd=None, vocm=None, vicm=None, lp=None, params_lower=None):
    """Outputs as precharged capacitors are switched onto them. Returns (t, outp, outn)."""
    return _simulate(build, params, folder, "kick", {
        "kick_ohm": kick_ohm, "kick_ns": kick_ns, "kick_v": kick_v, "kick_f": kick_f,
        "t_end_ns": t_end_ns, "vdd": vdd, "vocm": vocm, "vicm": vicm, "lp": lp}, params_lower)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    p = argparse.ArgumentParser(prog="run_model.py", description="run the hailin model in Icarus")
    p.add_argument("params")
    p.add_argument("--folder", default="build/model")
    p.add_argument("--source-ohm", type=float, default=1000.0)
    p.add_argument("--load-f", type=float, default=2e-12)
    p.add_argument("--step-ns", type=float, default=0.1)
    sub = p.add_subparsers(dest="wave", required=True)
    s = sub.add_parser("step", help="step response, as the settle bench")
    s.add_argument("--vicm", type=float)
    s.add_argument("--vstep", type=float)
    s.add_argument("--t-step-ns", type=float)
    s.add_argument("--t-edge-ns", type=float)
    s.add_argument("--t-end-ns", type=float)
    s.add_argument("--vdd", type=float)
    s.add_argument("--vocm", type=float)
    s = sub.add_parser("sine", help="coherent sine response")
    s.add_argument("--vsrc-pk", type=float, required=True)
    s.add_argument("--freq-hz", type=float, required=True)
    s.add_argument("--periods", type=int, default=2)
    s.add_argument("--per-period", type=int, default=1024)
    s.add_argument("--settle-ns", type=float, default=0.0)
    s.add_argument("--vdd", type=float)
    s.add_argument("--vocm", type=float)
    a = p.parse_args(argv)
    try:
        read_params(a.params)
        vvp = compile_model(a.folder, a.source_ohm, a.load_f, a.step_ns)
        if a.wave == "step":
            t, outp, outn = run_step(vvp, a.params, a.folder, a.vicm, a.vstep, a.t_step_ns,
                                     a.t_edge_ns, a.t_end_ns, a.vdd, a.vocm)
        else:
            t, outp, outn = run_sine(vvp, a.params, a.folder, a.vsrc_pk, a.freq_hz, a.periods,
                                     a.per_period, a.settle_ns, a.vdd, a.vocm)
    except ModelError as exc:
        print(f"run_model: {exc}", file=sys.stderr)
        return 1
    print(f"samples = {t.size}")
    print(f"record = {Path(a.folder) / ('model_' + a.wave + '.txt')}")
    print(f"vo_end = {outp[-1] - outn[-1]:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
