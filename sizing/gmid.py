#!/usr/bin/env python3

import argparse
import csv
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"

# DEVICES
# polarity, model file, gate sweep top, |VDS| of the table, lengths in um
DEVICES = {
    "sg13_hv_pmos": (-1, "cornerMOShv.lib", 1.8, 0.4, [0.45, 1, 2, 4, 8]),
    "sg13_hv_nmos": (1, "cornerMOShv.lib", 1.8, 0.4, [0.45, 1, 2, 4, 8]),
    "sg13_lv_nmos": (1, "cornerMOSlv.lib", 1.2, 0.3, [0.13, 0.5, 1, 2, 4, 8]),
    "sg13_lv_pmos": (-1, "cornerMOSlv.lib", 1.2, 0.3, [0.13, 0.5, 1, 2, 4, 8]),
}
WIDTH_UM = 10.0
TARGETS = [5, 8, 10, 12, 15, 18, 20]


def corners():
    text = (ROOT / "signoff/column.limits.toml").read_bytes()
    table = tomllib.loads(text.decode())
    return [(c["name"], c["process"], c["temp"]) for c in table["corner"]]


def deck(device, process, temp, length):
    sign, library, top, vds, _ = DEVICES[device]
    name = f"n.xm1.n{device}"
    vectors = " ".join(f"@{name}[{key}]" for key in ("ids", "gm", "gds", "cgg", "vth", "sfl", "sid"))
    return f"""* gm/ID sweep {device} L={length}u {process} {temp}C
.lib {MODELS}/{library} mos_{process}
.temp {temp}
vg g 0 0
vd d 0 {sign * vds}
xm1 d g 0 0 {device} w={WIDTH_UM}u l={length}u ng=1
.control
set wr_singlescale
save {vectors}
dc vg 0 {sign * top} {sign * 0.01}
wrdata table.dat {vectors}
.endc
.end
"""


def sweep(job):
    device, process, temp, length, folder = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.sp").write_text(deck(device, process, temp, length))
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder.parent)})
    if done.returncode or not (folder / "table.dat").exists():
        raise RuntimeError(f"ngspice failed in {folder}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    data = np.loadtxt(folder / "table.dat")
    vgs, ids, gm, gds, cgg, vth, sfl, sid = (np.abs(data[:, k]) for k in range(8))
    keep = ids > 1e-12
    rows = []
    for k in np.flatnonzero(keep):
        rows.append({
            "vgs": vgs[k], "id_w_ua_um": ids[k] / WIDTH_UM * 1e6, "gm_id": gm[k] / ids[k],
            "gm_gds": gm[k] / max(gds[k], 1e-30), "ft_mhz": gm[k] / (2 * np.pi * max(cgg[k], 1e-30)) / 1e6,
            "vth": vth[k], "flicker_corner_hz": sfl[k] / max(sid[k], 1e-60),
        })
    return device, process, temp, length, rows


def interpolate(rows, target):
    """The row at a given gm/ID, on the strong-inversion side of the peak."""
    gm_id = np.array([r["gm_id"] for r in rows])
    peak = int(np.argmax(gm_id))
    side = rows[peak:]
    values = np.array([r["gm_id"] for r in side])
    if target > values[0] or target < values[-1]:
        return None
    order = np.argsort(values)
    return {key: float(np.interp(target, values[order], np.array([r[key] for r in side])[order])) for key in side[0]}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build/gmid"))
    parser.add_argument("-j", type=int, default=os.cpu_count())
    args = parser.parse_args()
    out = Path(args.out)
    jobs = [(device, process, temp, length, out / "runs" / f"{device}_{name}_{length}")
            for name, process, temp in corners() for device, spec in DEVICES.items() for length in spec[4]]
    (out / "runs").mkdir(parents=True, exist_ok=True)
    osdi = sorted((MODELS.parent / "osdi").glob("*.osdi"))
    (out / "runs/.spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    with ThreadPoolExecutor(args.j) as pool:
        results = list(pool.map(sweep, jobs))

    names = {(process, temp): name for name, process, temp in corners()}
    summary = []
    for device, process, temp, length, rows in results:
        corner = names[(process, temp)]
        with open(out / f"{device}_{corner}_L{length}.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
        for target in TARGETS:
            point = interpolate(rows, target)
            if point:
                summary.append({"device": device, "corner": corner, "l_um": length, **point})

    fields = ["device", "corner", "l_um", "gm_id", "id_w_ua_um", "vgs", "vth", "gm_gds", "ft_mhz", "flicker_corner_hz"]
    with open(out / "summary.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(summary)
    with open(out / "summary.txt", "w") as handle:
        handle.write(f"{'device':14} {'corner':8} {'L/um':>5} {'gm/ID':>6} {'ID/W uA/um':>11} {'VGS':>6} {'VTH':>6} {'gm/gds':>7} {'fT MHz':>8} {'fc Hz':>9}\n")
        for row in summary:
            handle.write(f"{row['device']:14} {row['corner']:8} {row['l_um']:5.2f} {row['gm_id']:6.1f} {row['id_w_ua_um']:11.4f} "
                         f"{row['vgs']:6.3f} {row['vth']:6.3f} {row['gm_gds']:7.1f} {row['ft_mhz']:8.1f} {row['flicker_corner_hz']:9.3g}\n")
    print(f"gm/ID tables: {len(results)} sweeps, summary in {out / 'summary.txt'}")


if __name__ == "__main__":
    sys.exit(main())
