# ==========================================================================
#  data.py   reading ngspice wrdata files and printing figures
# ==========================================================================

import os
import sys

import numpy as np


class MeasureError(RuntimeError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def read_columns(path, columns):
    """Columns of a wrdata file written with wr_singlescale, time first."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if table.shape[0] == 0:
        raise MeasureError(f"{path}: no rows")
    if table.shape[1] != columns:
        raise MeasureError(f"{path}: {table.shape[1]} columns, expected {columns}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return table.T


def read_rows(path, width):
    """Rows of exactly width numbers from a plain text table."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise MeasureError(f"{path}:{number}: expected {width} fields, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
            if not np.all(np.isfinite(values)):
                raise MeasureError(f"{path}:{number}: a value is not finite")
            rows.append(values)
    return rows


def emit(name, value, digits=6):
    """One figure in the form signoff reads."""
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}")
    sys.stdout.flush()


def main_guard(function):
    try:
        function()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
