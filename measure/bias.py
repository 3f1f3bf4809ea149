# ==========================================================================
#  bias.py   stages' DAC step against the flash step, kick run
# ==========================================================================

import os

import numpy as np

from measure.data import MeasureError, emit, main_guard, read_columns, run_folder
from measure.residue import decisions_at, fit_residue, period_instants

STAGES = 6
COLUMNS = 1 + 2 + (STAGES + 1) + 2 * STAGES + 1


def last_periods(time, sample_phase, amplify_phase):
    """The last complete sampling instant and amplifying end of the run."""
    sampled, ended, half = period_instants(time, sample_phase, amplify_phase)
    if sampled.size < 3:
        raise MeasureError(f"{sampled.size} periods, too few to settle")
    return sampled[-1], ended[-1], half


def stage_points(table):
    """Input, residue and decision of each stage at the end of the run.

    The input is held, so every stage settles to one point of its transfer.
    Odd stages sample in P2 and amplify in P1, even stages the other way."""
    time, first, second = table[0], table[1], table[2]
    differences = table[3:3 + STAGES + 1]
    bits = table[3 + STAGES + 1:3 + STAGES + 1 + 2 * STAGES]
    inputs, residues, decisions = [], [], []
    for stage in range(STAGES):
        sample_phase, amplify_phase = (second, first) if stage % 2 == 0 else (first, second)
        sampled, ended, half = last_periods(time, sample_phase, amplify_phase)
        inputs.append(np.interp(sampled, time, differences[stage]))
        residues.append(np.interp(ended, time, differences[stage + 1]))
        high, low = bits[2 * stage], bits[2 * stage + 1]
        decisions.append(int(decisions_at(np.array([ended]), time, high, low, half)[0]))
    return np.array(inputs), np.array(residues), np.array(decisions)


def main():
    path = os.path.join(run_folder(), "stages.txt")
    table = read_columns(path, COLUMNS)
    inputs, residues, decisions = stage_points(table)
    fit = fit_residue(inputs, residues, decisions)
    # the flash decides as stage 6's amplifying phase ends
    _, decided, _ = last_periods(table[0], table[1], table[2])
    flash_step = float(np.interp(decided, table[0], table[-1]))
    if flash_step <= 0:
        raise MeasureError("the flash step is not positive")
    emit("stage_gain", fit["gain"])
    emit("stage_step_v", fit["step"])
    emit("stage_fit_deviation_mv", 10 * fit["linearity_pct"])
    emit("flash_step_v", flash_step)
    emit("s_over_step", fit["step"] / flash_step)


if __name__ == "__main__":
    main_guard(main)
