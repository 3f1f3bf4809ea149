# ==========================================================================
#  gmid.py   gm/ID and delay tables from ngspice sweeps
# ==========================================================================

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech",
                   "combined", "sky130.lib.spice")
WIDTH = 5.0
STEP = 0.01

CORNERS = {
    "tt":      {"process": "tt", "vdd": 1.8, "temp": 27},
    "ss_cold": {"process": "ss", "vdd": 1.7, "temp": 0},
    "ff_hot":  {"process": "ff", "vdd": 1.9, "temp": 70},
}

# device, polarity, lengths used in the design
DEVICES = [
    ("nfet_01v8",     "n", [0.15, 0.5, 1.0]),
    ("nfet_01v8_lvt", "n", [0.35, 0.5]),
    ("pfet_01v8",     "p", [0.15, 0.5]),
    ("pfet_01v8_lvt", "p", [0.35, 0.5, 1.0]),
]

COLUMNS = ["vgs", "id_per_um", "gm_id", "gm_gds", "ft_ghz", "delay_ps", "vth"]


def instance_name(device, length):
    return f"{device}_{int(round(length * 100)):03d}"


def deck(corner):
    settings = CORNERS[corner]
    vdd = settings["vdd"]
    junction = f"ad={0.29 * WIDTH:.3f} as={0.29 * WIDTH:.3f} pd={2 * (WIDTH + 0.29):.3f} ps={2 * (WIDTH + 0.29):.3f}"
    lines = [
        f"* gm/ID sweep at {corner}",
        f".lib {KIT} {settings['process']}",
        f".temp {settings['temp']}",
        ".options num_threads=1",
        f"Vdd vdd 0 {vdd}",
        f"Vdrain_n dn 0 {vdd / 2}",
        f"Vdrain_p dp 0 {vdd / 2}",
        "Vg gn 0 0",
        f"Egp gp vdd gn 0 -1",
    ]
    saves = []
    for device, polarity, lengths in DEVICES:
        for length in lengths:
            name = instance_name(device, length)
            if polarity == "n":
                lines.append(f"X{name} dn gn 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} {junction}")
            else:
                lines.append(f"X{name} dp gp vdd vdd sky130_fd_pr__{device} w={WIDTH} l={length} {junction}")
            model = f"@m.x{name}.msky130_fd_pr__{device}"
            saves.extend(f"{model}[{p}]" for p in ("id", "gm", "gds", "cgg", "vth"))
    lines.append(".save " + " ".join(saves))
    lines.append(f".dc Vg 0 {vdd} {STEP}")
    lines += [".control", "set wr_singlescale", "run"]
    for device, polarity, lengths in DEVICES:
        for length in lengths:
            name = instance_name(device, length)
            model = f"@m.x{name}.msky130_fd_pr__{device}"
            lines.append(f"wrdata {name}.txt {model}[id] {model}[gm] {model}[gds] {model}[cgg] {model}[vth]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(corner, folder):
    run_folder = os.path.join(folder, corner)
    os.makedirs(run_folder, exist_ok=True)
    with open(os.path.join(run_folder, "sweep.sp"), "w") as handle:
        handle.write(deck(corner))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=run_folder,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed at {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return run_folder


def table(run_folder, device, length):
    path = os.path.join(run_folder, instance_name(device, length) + ".txt")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 6:
        raise RuntimeError(f"{path}: {data.shape[1]} columns, expected 6")
    vgs = data[:, 0]
    current, gm, gds, cgg, vth = (np.abs(data[:, c]) for c in range(1, 6))
    valid = current > 1e-10
    gm_id = np.where(valid, gm / np.maximum(current, 1e-30), 0.0)
    gm_gds = gm / np.maximum(gds, 1e-30)
    ft = gm / (2 * np.pi * np.maximum(cgg, 1e-30))
    delay = cgg / np.maximum(gm, 1e-30)
    return np.column_stack([vgs, current / WIDTH * 1e6, gm_id, gm_gds, ft * 1e-9,
                            delay * 1e12, vth])


def lookup(tables_folder, device, corner, length, gm_id):
    """Current density (uA/um), ft (GHz) and delay (ps) at a gm/ID, for sizing notes."""
    path = os.path.join(tables_folder, f"{device}_{int(round(length * 100)):03d}_{corner}.csv")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    rising = data[data[:, 1] > 1e-4]
    order = np.argsort(rising[:, 2])
    gm_ids = rising[order, 2]
    return {name: float(np.interp(gm_id, gm_ids, rising[order, column]))
            for name, column in (("vgs", 0), ("id_per_um", 1), ("ft_ghz", 4), ("delay_ps", 5))}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    arguments = parser.parse_args()
    work = os.path.join(arguments.out, "runs")
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        folders = dict(zip(CORNERS, pool.map(lambda c: sweep(c, work), CORNERS)))
    for corner, run_folder in folders.items():
        for device, _, lengths in DEVICES:
            for length in lengths:
                rows = table(run_folder, device, length)
                name = f"{device}_{int(round(length * 100)):03d}_{corner}.csv"
                np.savetxt(os.path.join(arguments.out, name), rows, delimiter=",",
                           header=",".join(COLUMNS), comments="", fmt="%.6g")
    print(f"tables written to {arguments.out}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
