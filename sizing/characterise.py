#!/usr/bin/env python3
"""Generate the gm/Id table of nfet_01v8 and pfet_01v8 from ngspice.

Runs sizing/gmid.sp once per corner (tt 27 C, ss -40 C, ff 125 C), each
with the kit's models of that corner, and writes one CSV:

    device,corner,l_um,vds,vgs,id_w,gm_id,gm_gds,ft_hz,vdsat

id_w is the drain current per um of width (A/um, W = 10 um), gm_id in 1/V,
ft_hz = gm / (2 pi cgg), vdsat from BSIM4. Magnitudes for the PMOS.

Usage: python3 sizing/characterise.py OUT.csv [--workdir DIR]
"""
import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
CORNERS = {"tt": ("tt", 27), "ss": ("ss", -40), "ff": ("ff", 125)}
L_GRID = [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4]
VDS = [0.05, 0.1, 0.2, 0.45, 0.9]
W_UM = 10.0
VGS_STEPS = 181          # 0 .. 1.8 V by 10 mV
PARAMS = ["id", "gm", "gds", "vdsat", "cgg"]
DEVICES = {"nfet_01v8": "n", "pfet_01v8": "p"}


def kit_header(process, temp):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    base = f"{root}/sky130A/libs.tech/combined"
    if not Path(base).is_dir():
        raise SystemExit(f"characterise: kit models not found at {base}")
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    cont = f"{base}/continuous"
    for f in (f"parameters_fet_{process}", "parameters_res_nom", "parameters_cap_nom",
              "models_global", "models_fet", "models_resistors", "models_capacitors"):
        lines.append(f".include {cont}/{f}.spice")
    lines.append(f".include {base}/corners/{process}.spice")
    lines.append(f".temp {temp}")
    return "\n".join(lines)


def inst(dev, i):
    return f"m.x{DEVICES[dev]}{i}.msky130_fd_pr__{dev}"


def deck(process, temp):
    body = (HERE / "gmid.sp").read_text()
    devs, saves = [], []
    for i, l in enumerate(L_GRID):
        devs.append(f"Xn{i} dn gn 0 0 sky130_fd_pr__nfet_01v8 W={W_UM} L={l} nf=1 "
                    f"ad={W_UM * 0.29} as={W_UM * 0.29} pd={2 * W_UM + 0.58} ps={2 * W_UM + 0.58}")
        devs.append(f"Xp{i} dp gp 0 0 sky130_fd_pr__pfet_01v8 W={W_UM} L={l} nf=1 "
                    f"ad={W_UM * 0.29} as={W_UM * 0.29} pd={2 * W_UM + 0.58} ps={2 * W_UM + 0.58}")
    vec = {}
    for dev in DEVICES:
        vec[dev] = [f"@{inst(dev, i)}[{p}]" for i in range(len(L_GRID)) for p in PARAMS]
        saves.append("save " + " ".join(vec[dev]))
    write = {dev: f"wrdata {dev}.dat " + " ".join(vec[dev]) for dev in DEVICES}
    body = (body.replace("@DEVICES@", "\n".join(devs))
            .replace("@SAVES@", "\n".join(saves))
            .replace("@VDS@", " ".join(str(v) for v in VDS))
            .replace("@WRITE_N@", write["nfet_01v8"])
            .replace("@WRITE_P@", write["pfet_01v8"]))
    body = body.replace("set wr_vecnames", "set wr_vecnames\nset appendwrite")
    return f"* gm/Id table, {process} {temp} C\n" + kit_header(process, temp) + "\n" + body


def parse(path, dev, corner):
    """Rows of one device file: VDS blocks of VGS_STEPS points, each a header."""
    text = Path(path).read_text().split("\n")
    data = [ln.split() for ln in text if ln.strip() and not ln.lstrip().startswith(("v-sweep", "@", "i(", "#"))
            and not ln.split()[0].isalpha()]
    want = len(VDS) * VGS_STEPS
    if len(data) != want:
        raise SystemExit(f"characterise: {path}: {len(data)} rows, expected {want}")
    rows = []
    for k, cols in enumerate(data):
        vals = [float(c) for c in cols]
        vds = VDS[k // VGS_STEPS]
        vgs = round(abs(vals[0]), 3)
        for i, l in enumerate(L_GRID):
            # wr_singlescale: one scale column, then each vector's value
            idd, gm, gds, vdsat, cgg = (abs(v) for v in vals[1 + i * len(PARAMS):1 + (i + 1) * len(PARAMS)])
            id_w = idd / W_UM
            gm_id = gm / idd if idd > 0 else 0.0
            gm_gds = gm / gds if gds > 0 else 0.0
            ft = gm / (2 * math.pi * cgg) if cgg > 0 else 0.0
            rows.append((dev, corner, l, vds, vgs, id_w, gm_id, gm_gds, ft, vdsat))
    return rows


def run_corner(corner, workdir):
    process, temp = CORNERS[corner]
    d = Path(workdir) / corner
    d.mkdir(parents=True, exist_ok=True)
    for f in d.glob("*.dat"):
        f.unlink()
    (d / "gmid.sp").write_text(deck(process, temp))
    (d / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    r = subprocess.run(["ngspice", "-b", "gmid.sp"], cwd=d, capture_output=True, text=True)
    (d / "ngspice.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or "error" in (r.stdout + r.stderr).lower().replace("errors: 0", ""):
        raise SystemExit(f"characterise: ngspice failed at {corner}, see {d}/ngspice.log")
    rows = []
    for dev in DEVICES:
        rows += parse(d / f"{dev}.dat", dev, corner)
    return rows


def fmt(x):
    return f"{x:.5g}"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("out")
    ap.add_argument("--workdir", default="build/sizing/gmid")
    a = ap.parse_args(argv)
    with ThreadPoolExecutor(max_workers=3) as ex:
        parts = list(ex.map(lambda c: run_corner(c, a.workdir), CORNERS))
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w") as f:
        f.write("# generated by: python3 sizing/characterise.py (deck sizing/gmid.sp); do not edit\n")
        f.write("device,corner,l_um,vds,vgs,id_w,gm_id,gm_gds,ft_hz,vdsat\n")
        for rows in parts:
            for r in rows:
                f.write(",".join([r[0], r[1], fmt(r[2]), fmt(r[3]), fmt(r[4])] + [fmt(v) for v in r[5:]]) + "\n")
    print(f"characterise: wrote {out}")


if __name__ == "__main__":
    sys.exit(main())
