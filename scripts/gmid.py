#!/usr/bin/env python3
"""gm/ID tables of the sg13_lv devices."""
import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LENGTHS_UM = [0.13, 0.25, 0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 10.0
QUANTITIES = ["ids", "gm", "gds", "cgg", "vth", "sfl"]
CORNERS = {"tt": ("mos_tt", 27, 1.2), "ss": ("mos_ss", 0, 1.08), "ff": ("mos_ff", 85, 1.32)}


def deck(kind, corner, length_um):
    lib, temp, vdd = CORNERS[corner]
    device = f"n.xm1.nsg13_lv_{kind}"
    sign = 1 if kind == "nmos" else -1
    saves = " ".join(f"@{device}[{q}]" for q in QUANTITIES)
    return f"""gm/ID sweep {kind} {corner} L={length_um}u
.lib cornerMOSlv.lib {lib}
.temp {temp}
VD d 0 {sign * vdd / 2}
VG g 0 0
XM1 d g 0 0 sg13_lv_{kind} w={WIDTH_UM}u l={length_um}u
.control
set num_threads=1
save {saves}
dc VG 0 {sign * vdd} {sign * 0.005}
wrdata sweep.dat {saves}
.endc
.end
"""


def sweep(kind, corner, length_um, workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", workdir / ".spiceinit")
    (workdir / "sweep.sp").write_text(deck(kind, corner, length_um))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=workdir, env=env,
                         capture_output=True, text=True, timeout=300)
    if run.returncode != 0 or not (workdir / "sweep.dat").exists():
        sys.exit(f"ngspice failed for {kind} {corner} L={length_um}: {run.stderr[-500:]}")
    raw = np.loadtxt(workdir / "sweep.dat")
    vgs = np.abs(raw[:, 0])
    columns = {q: np.abs(raw[:, 2 * i + 1]) for i, q in enumerate(QUANTITIES)}
    return vgs, columns


def table(kind, corner, out):
    rows = ["kind,corner,l_um,vgs_v,id_per_w_a_um,gm_id_per_v,gm_gds,ft_hz,vth_v,flicker_v2um2"]
    for length_um in LENGTHS_UM:
        vgs, c = sweep(kind, corner, length_um, out / "work" / f"{kind}_{corner}_{length_um}")
        ids = np.maximum(c["ids"], 1e-18)
        gm = np.maximum(c["gm"], 1e-18)
        area_um2 = WIDTH_UM * length_um
        # input-referred flicker at 1 Hz, times gate area
        flicker = c["sfl"] / gm**2 * area_um2
        for i in range(len(vgs)):
            if vgs[i] < 0.05:
                continue
            rows.append(f"{kind},{corner},{length_um},{vgs[i]:.3f},{ids[i] / WIDTH_UM:.4e},"
                        f"{gm[i] / ids[i]:.3f},{gm[i] / max(c['gds'][i], 1e-18):.1f},"
                        f"{gm[i] / (2 * np.pi * max(c['cgg'][i], 1e-21)):.4e},{c['vth'][i]:.4f},{flicker[i]:.3e}")
    path = out / f"gmid_{kind}_{corner}.csv"
    path.write_text("\n".join(rows) + "\n")
    print(f"gmid: wrote {path} ({len(rows) - 1} points)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid", type=Path)
    parser.add_argument("--corners", default="tt,ss,ff")
    args = parser.parse_args()
    for corner in args.corners.split(","):
        for kind in ("nmos", "pmos"):
            table(kind, corner, args.out)


if __name__ == "__main__":
    main()
