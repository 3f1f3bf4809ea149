# ==========================================================================
#  test_trip.py   offsets of both thresholds from the converter's searches
# ==========================================================================

import numpy as np
import pytest

from measure import trip
from measure.data import MeasureError

SUPPLY = 1.8
TAPS = 0.111


def search(trip_v, reference, steps=13, span=0.12, gain=1.85, base=-0.02):
    """Rows that the deck's bisection writes for a threshold at trip_v."""
    def row(x):
        vin = base + gain * x
        out = SUPPLY if vin > trip_v else -SUPPLY
        return [x, vin, reference, out]

    rows = [row(0.0), row(span)]
    low, high = 0.0, span
    for _ in range(steps - 2):
        x = (low + high) / 2
        rows.append(row(x))
        if rows[-1][3] > 0:
            high = x
        else:
            low = x
    return np.array(rows)


def write_rows(path, rows):
    path.write_text("".join(" ".join(f"{value:.9g}" for value in row) + "\n" for row in rows))


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    trip.main()
    lines = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_offsets_of_both_thresholds(tmp_path, monkeypatch, capsys):
    write_rows(tmp_path / "upper.txt", search(TAPS - 0.019, TAPS))
    write_rows(tmp_path / "lower.txt", search(-TAPS + 0.018, -TAPS, base=-0.22))
    figures = run(tmp_path, monkeypatch, capsys)
    assert figures["offset_upper_mv"] == pytest.approx(-19.0, abs=0.2)
    assert figures["offset_lower_mv"] == pytest.approx(18.0, abs=0.2)


def test_lower_search_with_upper_taps_raises(tmp_path, monkeypatch, capsys):
    write_rows(tmp_path / "upper.txt", search(TAPS - 0.019, TAPS))
    write_rows(tmp_path / "lower.txt", search(-TAPS + 0.018, TAPS, base=-0.22))
    with pytest.raises(MeasureError, match="reference difference"):
        run(tmp_path, monkeypatch, capsys)


def test_missing_lower_search_raises(tmp_path, monkeypatch, capsys):
    write_rows(tmp_path / "upper.txt", search(TAPS - 0.019, TAPS))
    with pytest.raises(MeasureError, match="no such file"):
        run(tmp_path, monkeypatch, capsys)
