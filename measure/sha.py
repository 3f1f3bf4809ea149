# ==========================================================================
#  sha.py   S/H gain and distortion from the held samples
# ==========================================================================

import os

import numpy as np

from measure.data import MeasureError, emit, main_guard, read_rows, run_folder
from measure.spectrum import analyse

POINTS = 64
SIGNAL_BIN = 31
PERIOD = 50e-9


def read_held(path):
    """Sampling instants, source and held differences, held common mode."""
    rows = read_rows(path, 4)
    if len(rows) != POINTS:
        raise MeasureError(f"{path}: {len(rows)} samples, expected {POINTS}")
    table = np.array(rows).T
    spacing = np.diff(table[0])
    if np.any(np.abs(spacing - PERIOD) > 0.02 * PERIOD):
        raise MeasureError(f"{path}: the samples are not one period apart")
    return table


def figures(source, held):
    """Gain, SNDR and harmonics of the held record against the source."""
    result = analyse(held, SIGNAL_BIN)
    source_line = np.fft.rfft(np.asarray(source, dtype=float))[SIGNAL_BIN]
    held_line = np.fft.rfft(np.asarray(held, dtype=float))[SIGNAL_BIN]
    if abs(source_line) == 0:
        raise MeasureError("the source record holds no signal")
    # Real part of the complex ratio, so an inverted output reads negative.
    result["gain"] = float(np.real(held_line / source_line))
    return result


def main():
    table = read_held(os.path.join(run_folder(), "held.txt"))
    _, source, held, common = table
    result = figures(source, held)
    emit("hd3_dbc", result["hd3_dbc"])
    emit("hd2_dbc", result["hd2_dbc"])
    emit("sndr_db", result["sndr_db"])
    emit("sfdr_db", result["sfdr_db"])
    emit("gain", result["gain"])
    emit("output_cm_v", float(np.mean(common)))
    # lowest single-ended output, the sink's headroom
    emit("output_low_v", float(np.min(common - np.abs(held) / 2)))


if __name__ == "__main__":
    main_guard(main)
