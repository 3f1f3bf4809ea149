# ==========================================================================
#  flash.py   last stage's DAC step against the flash step
# ==========================================================================

import os

import numpy as np

from measure.data import MeasureError, emit, main_guard, read_columns, run_folder
from measure.residue import decisions_at, fit_residue, period_instants

LEVELS = 16
# slice 6 samples once before the staircase reaches it
LEAD_PERIODS = 1


def step_ratio(inputs, residues, decisions, flash_steps):
    """Slice 6's fit, the mean flash step and the ratio of its DAC step to it."""
    flash_steps = np.asarray(flash_steps, dtype=float)
    if flash_steps.size == 0 or not np.all(np.isfinite(flash_steps)) or np.min(flash_steps) <= 0:
        raise MeasureError("the flash step is not positive")
    if set(np.unique(decisions)) != {-1, 0, 1}:
        raise MeasureError("slice 6 did not take all three decisions")
    fit = fit_residue(inputs, residues, decisions)
    flash_step = float(np.mean(flash_steps))
    return fit, flash_step, fit["step"] / flash_step


def threshold_margin(fit, threshold):
    """Least distance of the stage threshold from the edges of the redundancy.

    A threshold t' keeps the residue within x* = S/(G - 1) on both of its
    sides while (S - x*)/G <= t' <= x*/G."""
    gain, step = fit["gain"], fit["step"]
    if gain <= 1 or step <= 0:
        raise MeasureError(f"no redundancy with a gain of {gain:.4g} and a step of {step:.4g} V")
    reach = step / (gain - 1)
    return min(threshold - (step - reach) / gain, reach / gain - threshold)


def main():
    path = os.path.join(run_folder(), "slice6.txt")
    time, sample_phase, amplify_phase, vin, vout, high, low, spacing, quarter = read_columns(path, 9)
    sampled, decided, half = period_instants(time, sample_phase, amplify_phase)
    if sampled.size != LEVELS + LEAD_PERIODS:
        raise MeasureError(f"{path}: {sampled.size} periods, expected {LEVELS + LEAD_PERIODS}")
    sampled, decided = sampled[LEAD_PERIODS:], decided[LEAD_PERIODS:]
    # the flash decides as slice 6's amplifying phase ends
    fit, flash_step, ratio = step_ratio(np.interp(sampled, time, vin), np.interp(decided, time, vout),
                                        decisions_at(decided, time, high, low, half),
                                        np.interp(decided, time, spacing))
    emit("stage6_gain", fit["gain"])
    emit("stage6_step_v", fit["step"])
    emit("flash_step_v", flash_step)
    emit("s_over_step", ratio)
    # stage comparators decide as slice 6 samples
    threshold = float(np.mean(np.interp(sampled, time, quarter)))
    emit("stage_threshold_v", threshold)
    emit("threshold_margin_mv", 1e3 * threshold_margin(fit, threshold))


if __name__ == "__main__":
    main_guard(main)
