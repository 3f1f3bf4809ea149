# ==========================================================================
#  switches.py   worst on-resistance and overdrive of each switch
# ==========================================================================

import os
import re

import numpy as np

from measure.data import MeasureError, emit, main_guard, read_columns, run_folder

STAGE = "ip/stage.spice"
SAMPLE_HOLD = "ip/sha.spice"
BENCH = "benches/switches.sp"
STEP = 1e-3
OVERDRIVE = 0.15

# name, source of the conductance, low and high of the range, polarity
SWITCHES = [
    ("s1",    "gds",     0.15, 1.0,  "n"),
    ("reset", "gds",     0.15, 1.0,  "n"),
    ("sg",    "gds",     0.15, 1.0,  "n"),
    ("s0",    "current", 0.15, 1.0,  "n"),
    ("s4",    "current", 1.05, 1.55, "p"),
    ("dac",   "current", 1.05, 1.55, "p"),
    ("s3",    "current", 0.0,  0.05, "n"),
    ("sh",    "current", 0.2,  0.7,  "n"),
]

# bench copy and the stage device that it stands for
COPIES = {"XS0": "XS0A", "XS4": "XS4", "XLG": "XLA", "XS3": "XS3"}
SAMPLE_HOLD_COPIES = {"XSH": "XS1"}


def sizes(path, names):
    """w and l of the named MOSFET instances in a netlist."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    found = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] in names:
                width = re.search(r"\bw=([0-9.]+)", line)
                length = re.search(r"\bl=([0-9.]+)", line)
                if not (width and length):
                    raise MeasureError(f"{path}: {fields[0]} has no w or l")
                found[fields[0]] = (float(width.group(1)), float(length.group(1)))
    missing = set(names) - set(found)
    if missing:
        raise MeasureError(f"{path}: no instance {', '.join(sorted(missing))}")
    return found


def check_copies(stage=STAGE, bench=BENCH, sample_hold=SAMPLE_HOLD):
    for source, copies in ((stage, COPIES), (sample_hold, SAMPLE_HOLD_COPIES)):
        source_sizes = sizes(source, set(copies.values()))
        bench_sizes = sizes(bench, set(copies))
        for copy, original in copies.items():
            if bench_sizes[copy] != source_sizes[original]:
                raise MeasureError(f"{bench}: {copy} is w, l = {bench_sizes[copy]}, "
                                   f"but {original} in {source} is {source_sizes[original]}")


def worst(sweep, supply, columns):
    """Worst on-resistance and overdrive of every switch over its range."""
    figures = {}
    for index, (name, kind, low, high, polarity) in enumerate(SWITCHES):
        conductance, threshold = columns[2 * index], np.abs(columns[2 * index + 1])
        if kind == "current":
            conductance = np.abs(conductance) / STEP
        if np.any(conductance <= 0):
            raise MeasureError(f"{name}: no conduction at some point of the sweep")
        passed = low + sweep * (high - low)
        if polarity == "n":
            overdrive = supply - passed - threshold
        else:
            overdrive = passed - threshold
        good = overdrive >= OVERDRIVE
        if polarity == "n" and good[0]:
            edge = np.argmin(good) if not np.all(good) else good.size
            top = float(passed[edge - 1])
        else:
            top = float("nan")
        figures[name] = (float(np.max(1 / conductance)), float(np.min(overdrive)), top)
    return figures


def main():
    check_copies()
    path = os.path.join(run_folder(), "switches.txt")
    table = read_columns(path, 3 + 2 * len(SWITCHES))
    sweep, supply = table[0], table[1]
    if sweep[0] > 1e-9 or sweep[-1] < 1 - 1e-9:
        raise MeasureError(f"{path}: the sweep does not run from 0 to 1")
    figures = worst(sweep, supply, table[3:])
    for name, (resistance, overdrive, top) in figures.items():
        emit(f"{name}_ron_ohm", resistance)
        emit(f"{name}_overdrive_v", overdrive)
        if name in ("s1", "reset", "sg", "s0") and np.isfinite(top):
            emit(f"{name}_top_v", top)
    emit("worst_overdrive_v", min(figure[1] for figure in figures.values()))


if __name__ == "__main__":
    main_guard(main)
