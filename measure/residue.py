# ==========================================================================
#  residue.py   stage gain, step, offset, linearity and memory
# ==========================================================================

import os
import sys

import numpy as np

from measure.data import MeasureError, emit, main_guard, read_columns, run_folder

FULL_SCALE = 1.0
WARMUP = 2
MEMORY_SAMPLES = 4
MIN_LEVELS = 20
LEAD = 0.5e-9
MARGIN = 0.005
MEMORY_MATCH = 5e-3


def falling_edges(time, signal, threshold):
    """Times where signal falls through threshold, linearly interpolated."""
    above = signal > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (signal[index] - threshold) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def period_instants(time, sample_phase, amplify_phase):
    """Each sampling instant and the end of the amplifying phase after it, less the lead."""
    supply = np.max(sample_phase)
    if supply < 1.0:
        raise MeasureError(f"the sampling phase never rises ({supply:.3g} V)")
    instants = falling_edges(time, sample_phase, supply / 2)
    ends = falling_edges(time, amplify_phase, supply / 2)
    sampled, ended = [], []
    for instant in instants:
        later = ends[ends > instant]
        if later.size == 0:
            break
        sampled.append(instant - LEAD)
        ended.append(later[0] - LEAD)
    return np.array(sampled), np.array(ended), supply / 2


def decisions_at(moments, time, high, low, half):
    """-1, 0 or +1 from comparators H and L at each moment."""
    return (np.interp(moments, time, high) > half).astype(int) \
        + (np.interp(moments, time, low) > half).astype(int) - 1


def samples(path):
    """Held input, residue, decision, output common mode and applied level of
    every period, and the next slice's residue and decision of that residue.

    The next slice samples each residue where it is read, and is read itself
    at the stage under test's next sampling instant, where the flash samples
    it. The last residue, which the next slice has not yet passed on, has
    no figures of the next slice (NaN)."""
    (time, sample_phase, amplify_phase, vin, vout, high, low, common, level,
     vnext, next_high, next_low) = read_columns(path, 12)
    sampled, ended, half = period_instants(time, sample_phase, amplify_phase)
    passed = falling_edges(time, sample_phase, half) - LEAD
    next_residues = np.full(ended.size, np.nan)
    next_decisions = np.zeros(ended.size, dtype=int)
    for index, moment in enumerate(ended):
        later = passed[passed > moment]
        if later.size:
            next_residues[index] = np.interp(later[0], time, vnext)
            next_decisions[index] = decisions_at(later[:1], time, next_high, next_low, half)[0]
    return (np.interp(sampled, time, vin), np.interp(ended, time, vout),
            decisions_at(ended, time, high, low, half), np.interp(ended, time, common),
            np.interp(sampled, time, level), next_residues, next_decisions)


def fit_residue(inputs, residues, decisions):
    """Least-squares fit of r = G v - D S + c over the whole transfer."""
    inputs = np.asarray(inputs, dtype=float)
    residues = np.asarray(residues, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    if not (inputs.shape == residues.shape == decisions.shape) or inputs.ndim != 1:
        raise MeasureError("inputs, residues and decisions differ in shape")
    if inputs.size < 4:
        raise MeasureError(f"{inputs.size} points are too few to fit")
    if not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(residues)):
        raise MeasureError("a point to fit is not finite")
    if not set(np.unique(decisions)) <= {-1.0, 0.0, 1.0}:
        raise MeasureError("a decision lies outside -1, 0 and +1")
    if np.unique(decisions).size < 2:
        raise MeasureError("one decision only, so the step cannot be fitted")
    matrix = np.column_stack([inputs, -decisions, np.ones_like(inputs)])
    (gain, step, offset), *_ = np.linalg.lstsq(matrix, residues, rcond=None)
    deviation = residues - matrix @ np.array([gain, step, offset])
    return {
        "gain": float(gain),
        "step": float(step),
        "offset": float(offset),
        "linearity_pct": float(np.max(np.abs(deviation)) / FULL_SCALE * 100),
    }


def held_full_scale(levels, inputs):
    """The S/H's outputs for inputs of plus and minus full scale, from a line fit."""
    levels = np.asarray(levels, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    if levels.shape != inputs.shape or levels.size < 2 or np.ptp(levels) < FULL_SCALE / 2:
        raise MeasureError("too few or too narrow levels to fit the S/H's gain")
    slope, intercept = np.polyfit(levels, inputs, 1)
    if slope <= 0:
        raise MeasureError(f"the S/H's gain is not positive ({slope:.4g})")
    return slope * FULL_SCALE / 2 + intercept, -slope * FULL_SCALE / 2 + intercept


def range_margin_pct(gain, step, offset, held_high, held_low):
    """Margin of the pipeline's range over the S/H's full-scale output, in %.

    A chain of equal stages r = G v - D S + c keeps its residues in range for
    inputs from -(S + c)/(G - 1) to (S - c)/(G - 1), the fixed points of the
    outer branches, and each end is held against the S/H's output there."""
    if gain <= 1 or step <= 0:
        raise MeasureError(f"no range with a gain of {gain:.4g} and a step of {step:.4g} V")
    if not held_high > 0 > held_low:
        raise MeasureError("the S/H's full-scale outputs do not straddle zero")
    upper = (step - offset) / (gain - 1) / held_high
    lower = (step + offset) / (gain - 1) / -held_low
    return (min(upper, lower) - 1) * 100


def memory_pct(residues, inputs, gain):
    """Residue change of one input after +FS and after -FS, last four periods.

    The S/H holds the two inputs up to a few millivolts apart, so the fitted
    gain times that difference is taken out first."""
    after_high, after_low = residues[-3], residues[-1]
    if abs(inputs[-3] - inputs[-1]) > MEMORY_MATCH:
        raise MeasureError(f"memory inputs differ: {inputs[-3]:.4g} V and {inputs[-1]:.4g} V")
    if not (inputs[-4] > 0.4 and inputs[-2] < -0.4):
        raise MeasureError("memory periods do not follow +FS and -FS")
    change = (after_high - after_low) - gain * (inputs[-3] - inputs[-1])
    return abs(change) / FULL_SCALE * 100


def main():
    path = os.path.join(run_folder(), "residue.txt")
    inputs, residues, decisions, commons, applied, next_residues, next_decisions = samples(path)
    if inputs.size < WARMUP + MIN_LEVELS + MEMORY_SAMPLES:
        raise MeasureError(f"{path}: {inputs.size} periods found, too few")
    levels = np.arange(inputs.size)[WARMUP:inputs.size - MEMORY_SAMPLES]
    inside = np.abs(inputs[levels]) <= FULL_SCALE / 2 + MARGIN
    staircase, beyond = levels[inside], levels[~inside]
    if staircase.size < MIN_LEVELS:
        raise MeasureError(f"{path}: {staircase.size} levels inside full scale, too few")
    fit = fit_residue(inputs[staircase], residues[staircase], decisions[staircase])
    for name in ("gain", "step", "offset"):
        emit(name, fit[name])
    emit("linearity_into_slice_pct", fit["linearity_pct"])
    # Slice 6 is fitted on the residues that the stage under test hands it.
    # A broken stage hands it too narrow a range to fit, and then only the
    # stage's own figures are printed, so the linearity row fails as not
    # measured.
    passed = staircase[np.isfinite(next_residues[staircase])]
    if passed.size < MIN_LEVELS:
        raise MeasureError(f"{path}: {passed.size} residues passed on to the next slice, too few")
    try:
        after = fit_residue(residues[passed], next_residues[passed], next_decisions[passed])
    except MeasureError as error:
        print(f"note: slice 6 not fitted ({error})", file=sys.stderr)
    else:
        emit("gain_into_flash", after["gain"])
        emit("linearity_into_flash_pct", after["linearity_pct"])
        emit("linearity_pct", max(fit["linearity_pct"], after["linearity_pct"]))
    emit("memory_pct", memory_pct(residues, inputs, fit["gain"]))
    held_high, held_low = held_full_scale(applied[staircase], inputs[staircase])
    emit("held_full_scale_v", max(held_high, -held_low))
    # A broken stage still prints its gain, so that its row fails on it.
    # Its range is not printed, and the range rows fail as not measured.
    if fit["gain"] > 1 and fit["step"] > 0:
        emit("range_v", fit["step"] / (fit["gain"] - 1))
        emit("range_margin_pct", range_margin_pct(fit["gain"], fit["step"], fit["offset"], held_high, held_low))
    else:
        print(f"note: no range with a gain of {fit['gain']:.4g} and a step of {fit['step']:.4g} V", file=sys.stderr)
    # the S/H's own memory, which the stage's figure leaves out
    emit("held_difference_mv", (inputs[-3] - inputs[-1]) * 1e3)
    emit("levels", inputs[staircase].size)
    if beyond.size:
        # levels past full scale, which redundancy sends to the next stage
        fitted = fit["gain"] * inputs[beyond] - decisions[beyond] * fit["step"] + fit["offset"]
        emit("overrange_deviation_pct", float(np.max(np.abs(residues[beyond] - fitted))) / FULL_SCALE * 100)
    # single-ended output range over full scale, for the switch table
    emit("output_common_v", float(np.mean(commons[staircase])))
    emit("output_low_v", float(np.min(commons[staircase] - np.abs(residues[staircase]) / 2)))
    emit("output_high_v", float(np.max(commons[staircase] + np.abs(residues[staircase]) / 2)))


if __name__ == "__main__":
    main_guard(main)
