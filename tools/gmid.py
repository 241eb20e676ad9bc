#!/usr/bin/env python3
"""Make gm/ID tables in ngspice for the four core devices (written to build/gmid/)."""
import argparse
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.5, 1.0, 1.34, 2.0, 4.0, 6.0, 8.0, 20.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8": ("p", [0.15, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0, 4.0, 8.0, 15.0]),
}
WIDTH = 5.0
COLUMNS = ["vgs", "id_per_um", "gm_id", "gds_id", "cgg_per_um", "ft", "vth"]


def deck(device, polarity, length, vds, temp, corner):
    sign = 1 if polarity == "n" else -1
    name = f"msky130_fd_pr__{device}"
    ad = WIDTH * 0.29
    pd = 2 * (WIDTH + 0.29)
    params = ["gm", "gds", "id", "cgg", "vth"]
    saves = " ".join(f"@m.xm1.{name}[{p}]" for p in params)
    return f"""* gm/ID sweep {device} L={length}
.lib {LIB} {corner}
.temp {temp}
.option scale=1e-6 num_threads=1
Vd d 0 {sign * vds}
Vg g 0 0
Vb b 0 0
XM1 d g 0 b sky130_fd_pr__{device} W={WIDTH} L={length} ad={ad} as={ad} pd={pd} ps={pd}
.control
save {saves}
dc Vg 0 {sign * 1.8} {sign * 0.01}
wrdata table.txt {' '.join(f'@m.xm1.{name}[{p}]' for p in params)}
.endc
.end
"""


def sweep(device, polarity, length, vds, temp, corner):
    with tempfile.TemporaryDirectory() as work:
        with open(os.path.join(work, "sweep.sp"), "w") as handle:
            handle.write(deck(device, polarity, length, vds, temp, corner))
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work,
                                capture_output=True, text=True)
        path = os.path.join(work, "table.txt")
        if result.returncode != 0 or not os.path.exists(path):
            sys.exit(f"gmid: ngspice failed for {device} L={length}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        raw = np.loadtxt(path)
    vgs = np.abs(raw[:, 0])
    gm, gds, current, cgg, vth = (np.abs(raw[:, 2 * k + 1]) for k in range(5))
    keep = current > 1e-12
    gm_id = gm[keep] / current[keep]
    return np.column_stack([vgs[keep], current[keep] / WIDTH, gm_id, gds[keep] / current[keep],
                            cgg[keep] / WIDTH, gm[keep] / (2 * np.pi * np.maximum(cgg[keep], 1e-30)),
                            vth[keep]])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--vds", type=float, default=0.6)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    jobs = [(device, polarity, length) for device, (polarity, lengths) in DEVICES.items()
            for length in lengths]
    with ProcessPoolExecutor(args.jobs) as pool:
        tables = pool.map(sweep, *zip(*jobs), *([value] * len(jobs) for value in
                                                (args.vds, args.temp, args.corner)))
        for (device, _, length), table in zip(jobs, tables):
            path = os.path.join(args.out, f"{device}_L{length:g}.csv")
            np.savetxt(path, table, delimiter=",", header=",".join(COLUMNS), comments="",
                       fmt="%.6e")
            print(f"wrote {path} ({len(table)} points)")


if __name__ == "__main__":
    main()
