# ==========================================================================
#  test_trip.py   offsets of both thresholds from the converter's searches
# ==========================================================================

import pytest
from test_offset import REFERENCE, SUPPLY, search, write_rows

from measure import trip
from measure.data import MeasureError


def lower_search(trip_mv):
    """The search of comparator L, whose tap difference is negative."""
    rows = search(trip_mv)
    rows[:, 1:3] -= 2 * REFERENCE
    return rows


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    trip.main()
    lines = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_offsets_of_both_thresholds(tmp_path, monkeypatch, capsys):
    write_rows(tmp_path / "upper.txt", search(-19.0))
    write_rows(tmp_path / "lower.txt", lower_search(18.0))
    figures = run(tmp_path, monkeypatch, capsys)
    assert figures["offset_upper_mv"] == pytest.approx(-19.0, abs=0.1)
    assert figures["offset_lower_mv"] == pytest.approx(18.0, abs=0.1)


def test_lower_search_with_upper_taps_raises(tmp_path, monkeypatch, capsys):
    write_rows(tmp_path / "upper.txt", search(-19.0))
    write_rows(tmp_path / "lower.txt", search(18.0))
    with pytest.raises(MeasureError, match="reference difference"):
        run(tmp_path, monkeypatch, capsys)


def test_missing_lower_search_raises(tmp_path, monkeypatch, capsys):
    write_rows(tmp_path / "upper.txt", search(-19.0))
    with pytest.raises(MeasureError, match="no such file"):
        run(tmp_path, monkeypatch, capsys)
