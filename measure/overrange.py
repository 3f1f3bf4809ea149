# ==========================================================================
#  overrange.py   peak node voltage and recovery after overload
# ==========================================================================

import os

import numpy as np

from measure.data import MeasureError, emit, main_guard, read_rows, run_folder
from measure.offset import supply_voltage

# A source difference above this is an overload (full scale is 0.5 V).
OVERLOAD_V = 0.75
LEVEL_TOLERANCE_V = 0.01
# A quarter of an 8-bit step (3.9 mV) at the S/H output, seen through one
# and two stage gains of about 1.9.
RESIDUE_TOLERANCE_V = (0.002, 0.004)
MIN_AFTER = 3


def read_peaks(path):
    """Net names and their highest voltages."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    peaks = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: expected a net and a voltage")
            try:
                value = float(fields[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
            if not np.isfinite(value):
                raise MeasureError(f"{path}:{number}: a value is not finite")
            peaks.append((fields[0], value))
    if not peaks:
        raise MeasureError(f"{path}: no nets")
    return peaks


def highest(peaks):
    name, value = max(peaks, key=lambda peak: peak[1])
    return name, value


def read_samples(path):
    """Rows of k, source, held, residue 1, H1, L1, residue 2, H2, L2."""
    rows = np.array(read_rows(path, 9))
    if rows.size == 0:
        raise MeasureError(f"{path}: no samples")
    if not np.array_equal(rows[:, 0], np.arange(len(rows))):
        raise MeasureError(f"{path}: the samples are not numbered 0, 1, 2, ...")
    return rows


def state(row, supply):
    """Decisions and residues of one sample."""
    bits = tuple(bool(level > supply / 2) for level in (row[4], row[5], row[7], row[8]))
    return bits, row[3], row[6]


def correct(row, reference, supply):
    bits, first, second = state(row, supply)
    bits_ref, first_ref, second_ref = state(reference, supply)
    return (bits == bits_ref
            and abs(first - first_ref) <= RESIDUE_TOLERANCE_V[0]
            and abs(second - second_ref) <= RESIDUE_TOLERANCE_V[1])


def overload_runs(source):
    """First and last index of every run of overloaded samples."""
    overloaded = np.abs(source) > OVERLOAD_V
    runs = []
    index = 0
    while index < len(source):
        if overloaded[index]:
            start = index
            while index < len(source) and overloaded[index]:
                index += 1
            runs.append((start, index - 1))
        else:
            index += 1
    return runs


def recovery(rows, supply):
    """First sample after each overload from which every sample converts as before it.

    Returns the worst count and the count after the positive and after the
    negative overload. A count of 1 is the first sample after the overload.
    """
    source = rows[:, 1]
    runs = overload_runs(source)
    if not runs:
        raise MeasureError("the record holds no overload")
    # The overload arrives during the hold of the sample before it, so the
    # reference is the sample before that one.
    reference_index = runs[0][0] - 2
    if reference_index < 1:
        raise MeasureError("fewer than three in-range samples before the overload")
    reference = rows[reference_index]
    if not correct(rows[reference_index - 1], reference, supply):
        raise MeasureError("the converter is not steady before the overload")
    in_range = np.abs(source) <= OVERLOAD_V
    if np.any(np.abs(source[in_range] - source[reference_index]) > LEVEL_TOLERANCE_V):
        raise MeasureError("the in-range samples do not share one level")

    counts = {}
    for number, (start, end) in enumerate(runs):
        # the sample that holds while the next overload arrives is left out
        stop = runs[number + 1][0] - 1 if number + 1 < len(runs) else len(rows)
        after = rows[end + 1:stop]
        if len(after) < MIN_AFTER:
            raise MeasureError(f"{len(after)} samples after an overload, expected {MIN_AFTER}")
        good = [correct(row, reference, supply) for row in after]
        first = len(after) + 1
        while first > 1 and good[first - 2]:
            first -= 1
        sign = "positive" if source[start] > 0 else "negative"
        counts[sign] = max(counts.get(sign, 0), first)
    for sign in ("positive", "negative"):
        if sign not in counts:
            raise MeasureError(f"the record holds no {sign} overload")
    return max(counts.values()), counts["positive"], counts["negative"]


def main():
    folder = run_folder()
    supply = supply_voltage()
    name, value = highest(read_peaks(os.path.join(folder, "peaks.txt")))
    rows = read_samples(os.path.join(folder, "samples.txt"))
    worst, positive, negative = recovery(rows, supply)
    print(f"highest net: {name}")
    emit("peak_v", value)
    emit("recovery_samples", worst)
    emit("recovery_positive", positive)
    emit("recovery_negative", negative)
    overloaded = np.abs(rows[:, 1]) > OVERLOAD_V
    emit("overload_held_v", float(np.max(np.abs(rows[overloaded, 2]))))


if __name__ == "__main__":
    main_guard(main)
