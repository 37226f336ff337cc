#!/usr/bin/env python3
# ------------------------------------------------------------------
# gmid.py  gm/ID tables of the kit's lv devices
# ------------------------------------------------------------------
"""Sweeps sg13_lv_nmos and sg13_lv_pmos at the signoff corners and writes
gm/ID tables to build/gmid/ (not committed).  Run: python3 scripts/gmid.py"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"

CORNERS = {
    "typical":   ("tt", 1.20, 27),
    "slow_cold": ("ss", 1.08, -40),
    "fast_hot":  ("ff", 1.32, 105),
}
LENGTHS = [0.13, 0.5, 1.0, 2.0]
WIDTH = 10.0
STEP = 0.005


def deck(device, process, temp, length, vds):
    sign = -1 if device == "pmos" else 1
    return f"""* gm/ID sweep
.lib {MODELS}/cornerMOSlv.lib mos_{process}
.temp {temp}
vd d 0 {sign * vds}
vg g 0 0
vb b 0 0
xm d g 0 b sg13_lv_{device} w={WIDTH}u l={length}u ng=1
.control
dc vg 0 {sign * 1.2} {sign * STEP}
wrdata out.txt -i(vd)
.endc
.end
"""


def sweep(work, device, process, temp, length, vds):
    (work / "sweep.sp").write_text(deck(device, process, temp, length, vds))
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
    if done.returncode != 0 or not (work / "out.txt").exists():
        sys.exit(f"gmid: ngspice failed for {device} L={length}: {done.stdout[-400:]}")
    data = np.loadtxt(work / "out.txt")
    (work / "out.txt").unlink()
    sign = -1 if device == "pmos" else 1
    return np.abs(data[:, 0]), sign * data[:, 1]


def table(work, device, process, temp, length):
    vgs, current = sweep(work, device, process, temp, length, 0.6)
    _, current_hi = sweep(work, device, process, temp, length, 0.65)
    gm = np.gradient(current, vgs)
    gds = (current_hi - current) / 0.05
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.column_stack([vgs, current, gm / current, current / WIDTH, gm / gds])


def main():
    out = ROOT / "build/gmid"
    work = out / "run"
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                     + "".join(f"osdi {path}\n" for path in sorted(OSDI.glob("*.osdi"))))
    summary = []
    for corner, (process, _, temp) in CORNERS.items():
        for device in ("nmos", "pmos"):
            for length in LENGTHS:
                rows = table(work, device, process, temp, length)
                name = f"{device}_L{length:g}_{corner}.csv"
                np.savetxt(out / name, rows, delimiter=",", fmt="%.6g",
                           header="vgs_v,id_a,gm_id_per_v,id_per_w_a_per_um,gm_gds")
                for target in (10, 15, 20):
                    valid = np.where(np.isfinite(rows[:, 2]) & (rows[:, 0] > 0.05))[0]
                    above = valid[rows[valid, 2] >= target]
                    if len(above):
                        row = rows[above[-1]]
                        summary.append(f"{corner:9s} {device} L={length:<4g} gm/ID={target:2d}  "
                                       f"VGS={row[0]:.3f} V  ID/W={row[3] * 1e6:8.3f} uA/um  gm/gds={row[4]:6.1f}")
    (out / "summary.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary))


if __name__ == "__main__":
    main()
