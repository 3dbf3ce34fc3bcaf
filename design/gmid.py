#!/usr/bin/env python3
"""gm/ID tables of the kit's devices, from ngspice DC sweeps.

Writes build/gmid/DEVICE_L<l>.csv with one row per gate bias:
vgs, id_per_um, gm_id, gm_gds, ft_hz. Run it from the project root.
"""
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# device, polarity, gate lengths (um), drain bias (V)
DEVICES = {
    "nfet_01v8": (1, [0.15, 0.5, 1.0, 2.0, 4.0], 0.6),
    "pfet_01v8": (-1, [0.15, 0.5, 1.0, 2.0, 4.0], 0.6),
    "pfet_01v8_lvt": (-1, [0.35, 0.5, 1.0, 2.0], 0.6),
    "nfet_01v8_lvt": (1, [0.15, 0.5, 1.0, 2.0], 0.6),
    "nfet_g5v0d10v5": (1, [0.5, 1.0, 2.0, 4.0], 1.5),
    "pfet_g5v0d10v5": (-1, [0.5, 1.0, 2.0, 4.0], 1.5),
}
WIDTH = 10.0


def deck(device, polarity, length, vds, corner, temp, raw):
    sign = "" if polarity > 0 else "-"
    return f"""* gm/ID sweep of {device}
.lib {KIT} {corner}
.temp {temp}
xm d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} ad={WIDTH * 0.29} as={WIDTH * 0.29} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}
vd d 0 {sign}{vds}
vg g 0 0
.control
set num_threads=1
save all @m.xm.msky130_fd_pr__{device}[gm] @m.xm.msky130_fd_pr__{device}[gds] @m.xm.msky130_fd_pr__{device}[cgg]
dc vg 0 {sign}1.8 {sign}0.01
wrdata {raw} v(g) i(vd) @m.xm.msky130_fd_pr__{device}[gm] @m.xm.msky130_fd_pr__{device}[gds] @m.xm.msky130_fd_pr__{device}[cgg]
.endc
.end
"""


def sweep(device, length, corner="tt", temp=27):
    polarity, _, vds = DEVICES[device]
    with tempfile.TemporaryDirectory() as folder:
        raw = Path(folder) / "sweep.txt"
        path = Path(folder) / "sweep.sp"
        path.write_text(deck(device, polarity, length, vds, corner, temp, raw))
        (Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
        if done.returncode != 0 or not raw.exists():
            sys.exit(f"gmid: ngspice failed on {device} L={length}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        data = np.loadtxt(raw)
    vgs = np.abs(data[:, 1])
    drain = np.abs(data[:, 3])
    gm, gds, cgg = np.abs(data[:, 5]), np.abs(data[:, 7]), np.abs(data[:, 9])
    keep = drain > 1e-12
    return np.column_stack([
        vgs[keep],
        drain[keep] / WIDTH,
        gm[keep] / drain[keep],
        gm[keep] / np.maximum(gds[keep], 1e-15),
        gm[keep] / (2 * np.pi * np.maximum(cgg[keep], 1e-18)),
    ])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("devices", nargs="*", default=list(DEVICES))
    options = parser.parse_args()
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for device in options.devices:
        for length in DEVICES[device][1]:
            table = sweep(device, length, options.corner, options.temp)
            name = out / f"{device}_L{length:g}.csv"
            np.savetxt(name, table, delimiter=",", header="vgs,id_per_um,gm_id,gm_gds,ft_hz", comments="", fmt="%.6g")
            print(f"gmid: wrote {name} ({len(table)} points)")


if __name__ == "__main__":
    main()
