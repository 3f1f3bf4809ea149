# ==========================================================================
#  offset.py   comparator offset and decision time from the search
# ==========================================================================

import os

import numpy as np

from measure.data import MeasureError, emit, main_guard, read_columns, read_rows, run_folder

# Plausible differences at the comparator, in V. A failed measure leaves
# the deck's -10 V marker, which falls outside them.
INPUT_RANGE = (-0.5, 0.5)
REFERENCE_RANGE = (0.05, 0.25)


def read_search(path):
    """Rows of x, input difference, reference difference and q - qb."""
    rows = read_rows(path, 4)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} steps, expected the two ends and a bisection")
    return np.array(rows)


def trip_offset(rows, supply, reference_range=REFERENCE_RANGE):
    """Input-referred offset in V: input less reference difference at the trip."""
    x, vin, vref, out = rows.T
    if np.any((vin < INPUT_RANGE[0]) | (vin > INPUT_RANGE[1])):
        raise MeasureError("an input difference lies outside its range (failed measure)")
    if np.any((vref < reference_range[0]) | (vref > reference_range[1])):
        raise MeasureError("a reference difference lies outside its range (failed measure)")
    if min(abs(out[0]), abs(out[1])) < 0.8 * supply:
        raise MeasureError("an end of the span ended undecided")
    if out[0] > 0 or out[1] < 0:
        raise MeasureError("the trip point lies outside the searched span")
    high = out > 0
    if x[high].min() <= x[~high].max():
        raise MeasureError("the decisions are not monotonic in the input")
    above = np.argmin(np.where(high, x, np.inf))
    below = np.argmax(np.where(~high, x, -np.inf))
    return 0.5 * ((vin[above] - vref[above]) + (vin[below] - vref[below]))


def crossing(time, signal, level, after, rising):
    """First time after 'after' where signal crosses level in one direction."""
    above = signal > level
    change = above[1:] != above[:-1]
    direction = above[1:] if rising else ~above[1:]
    index = np.nonzero(change & direction & (time[1:] > after))[0]
    if index.size == 0:
        return None
    k = index[0]
    fraction = (level - signal[k]) / (signal[k + 1] - signal[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def decision_time(table, supply, expect_high):
    """Time from the clock's fall to the decided output crossing half supply."""
    time, clock, q, qb = table
    half = 0.5 * supply
    start = crossing(time, clock, half, time[0], rising=False)
    if start is None:
        raise MeasureError("the clock does not fall in the decision record")
    winner, loser = (q, qb) if expect_high else (qb, q)
    end = crossing(time, winner, half, start, rising=True)
    if end is None:
        raise MeasureError("the expected output never rises")
    if loser[-1] > half:
        raise MeasureError("both outputs rose")
    return end - start


def supply_voltage():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None


def main():
    folder = run_folder()
    supply = supply_voltage()
    rows = read_search(os.path.join(folder, "search.txt"))
    emit("offset_mv", 1e3 * trip_offset(rows, supply))
    times = [decision_time(read_columns(os.path.join(folder, name), 4), supply, high)
             for name, high in (("decide_high.txt", True), ("decide_low.txt", False))]
    emit("decide_ns", 1e9 * max(times))


if __name__ == "__main__":
    main_guard(main)
