# ==========================================================================
#  trip.py   offsets of slice 2's comparators in the converter
# ==========================================================================

import os

from measure.data import emit, main_guard, run_folder
from measure.offset import REFERENCE_RANGE, read_search, supply_voltage, trip_offset

# comparator L compares against T3 - T5, the negative tap difference
LOWER_REFERENCE_RANGE = (-REFERENCE_RANGE[1], -REFERENCE_RANGE[0])


def main():
    folder = run_folder()
    supply = supply_voltage()
    upper = read_search(os.path.join(folder, "upper.txt"))
    lower = read_search(os.path.join(folder, "lower.txt"))
    emit("offset_upper_mv", 1e3 * trip_offset(upper, supply))
    emit("offset_lower_mv", 1e3 * trip_offset(lower, supply, LOWER_REFERENCE_RANGE))


if __name__ == "__main__":
    main_guard(main)
