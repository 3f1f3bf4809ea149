# ==========================================================================
#  settling.py   residue settling time after follower turn-on
# ==========================================================================

import os

import numpy as np

from measure.data import MeasureError, emit, main_guard, read_columns, run_folder

FULL_SCALE = 1.0
TOLERANCE = 0.001 * FULL_SCALE
LONG_PHASE = 40e-9
FINAL_WINDOW = 5e-9
LEAD = 0.5e-9
# amplify phases before the first judged level, and judged levels
WARMUP = 3
LEVELS = 28
# judged levels aimed next to the thresholds of comparators H and L
AIMED = {"high": 1, "low": 3}


def crossings(time, signal, threshold, rising):
    """Times where signal crosses threshold in one direction, interpolated."""
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def settle_time(time, signal, start, end, tolerance=TOLERANCE):
    """Time from start to the last excursion outside tolerance of the final value.

    The final value is the mean over the last FINAL_WINDOW before end."""
    if end - start < 2 * FINAL_WINDOW:
        raise MeasureError(f"phase of {(end - start) * 1e9:.3g} ns is too short to settle")
    window = (time >= end - FINAL_WINDOW) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise MeasureError("too few points in the final window")
    final = float(np.mean(signal[window]))
    inside = (time >= start) & (time <= end)
    outside = inside & (np.abs(signal - final) > tolerance)
    if not np.any(outside):
        return 0.0, final
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= time.size:
        raise MeasureError("the signal leaves the band at the last point")
    return float(time[last + 1] - start), final


def long_phases(time, phase):
    """Start and end of every phase longer than LONG_PHASE."""
    half = np.max(phase) / 2
    if half < 0.5:
        raise MeasureError(f"the amplify phase never rises ({2 * half:.3g} V)")
    rises = crossings(time, phase, half, rising=True)
    falls = crossings(time, phase, half, rising=False)
    phases = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size and later[0] - rise > LONG_PHASE:
            phases.append((rise, later[0]))
    return phases, half


def judged_settling(time, phase, output):
    """Settling time and end of each judged amplify phase."""
    phases, half = long_phases(time, phase)
    if len(phases) != WARMUP + LEVELS:
        raise MeasureError(f"{len(phases)} long amplify phases, expected {WARMUP + LEVELS}")
    settles, ends = [], []
    for start, end in phases[WARMUP:]:
        settles.append(settle_time(time, output, start, end - LEAD)[0])
        ends.append(end - LEAD)
    return np.array(settles), np.array(ends), half


def main():
    path = os.path.join(run_folder(), "settling.txt")
    time, first_phase, second_phase, first_out, second_out, high, low = read_columns(path, 7)
    first, ends, half = judged_settling(time, first_phase, first_out)
    second, _, _ = judged_settling(time, second_phase, second_out)
    for name, index in AIMED.items():
        bits = [np.interp(ends[index], time, bit) > half for bit in (high, low)]
        emit(f"settle_{name}_ns", first[index] * 1e9)
        emit(f"decision_{name}", int(bits[0]) + int(bits[1]) - 1)
    emit("settle_into_slice_ns", np.max(first) * 1e9)
    emit("settle_into_flash_ns", np.max(second) * 1e9)
    emit("settle_ns", max(np.max(first), np.max(second)) * 1e9)


if __name__ == "__main__":
    main_guard(main)
