# ==========================================================================
#  test_offset.py   comparator offset search against known trip points
# ==========================================================================

import numpy as np
import pytest

from measure import offset
from measure.data import MeasureError
from measure.offset import decision_time, read_search, trip_offset

SUPPLY = 1.8
REFERENCE = 0.115


def search(trip_mv, steps=14, span=0.26, gain=0.98, shift=0.002):
    """Rows that the deck's bisection writes for a comparator tripping at trip_mv."""
    def row(x):
        vin = gain * x + shift
        out = SUPPLY if vin - REFERENCE > trip_mv * 1e-3 else -SUPPLY
        return [x, vin, REFERENCE, out]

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


def edge_record(expect_high, delay):
    time = np.linspace(0, 4e-9, 801)
    clock = np.where(time < 0.5e-9, SUPPLY, 0.0)
    rising = np.clip((time - 0.5e-9 - delay) / 0.1e-9 + 0.5, 0, 1) * SUPPLY
    winner, loser = rising, np.zeros_like(time)
    q, qb = (winner, loser) if expect_high else (loser, winner)
    return np.vstack([time, clock, q, qb])


@pytest.mark.parametrize("trip_mv", [7.0, -12.0, 0.4])
def test_offset_matches_trip_point(trip_mv):
    assert trip_offset(search(trip_mv), SUPPLY) * 1e3 == pytest.approx(trip_mv, abs=0.1)


def test_trip_outside_span_raises():
    with pytest.raises(MeasureError, match="outside the searched span"):
        trip_offset(search(200.0), SUPPLY)


def test_undecided_end_raises():
    rows = search(5.0)
    rows[1, 3] = 0.3
    with pytest.raises(MeasureError, match="undecided"):
        trip_offset(rows, SUPPLY)


def test_failed_measure_marker_raises():
    rows = search(5.0)
    rows[4, 2] = -10 - rows[4, 2]
    with pytest.raises(MeasureError, match="reference difference"):
        trip_offset(rows, SUPPLY)


def test_non_monotonic_decisions_raise():
    rows = search(5.0)
    rows[2, 3] = -rows[2, 3]
    with pytest.raises(MeasureError):
        trip_offset(rows, SUPPLY)


def test_missing_and_garbled_search_raise(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_search(str(tmp_path / "search.txt"))
    path = tmp_path / "search.txt"
    path.write_text("0 0.002 0.115 -1.8\n0.26 0.257 0.115 oops\n0.13 0.13 0.115 1.8\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_search(str(path))
    path.write_text("0 0.002 0.115\n")
    with pytest.raises(MeasureError, match="expected 4 fields"):
        read_search(str(path))
    path.write_text("0 0.002 0.115 nan\n0.26 0.257 0.115 1.8\n0.13 0.13 0.115 1.8\n")
    with pytest.raises(MeasureError, match="not finite"):
        read_search(str(path))


@pytest.mark.parametrize("expect_high", [True, False])
def test_decision_time_of_known_edge(expect_high):
    record = edge_record(expect_high, 0.8e-9)
    assert decision_time(record, SUPPLY, expect_high) == pytest.approx(0.8e-9, abs=0.01e-9)


def test_decision_time_wrong_output_raises():
    with pytest.raises(MeasureError):
        decision_time(edge_record(True, 0.8e-9), SUPPLY, expect_high=False)


def run_main(tmp_path, monkeypatch, capsys, high_delay, low_delay):
    write_rows(tmp_path / "search.txt", search(6.0))
    for name, high, delay in (("decide_high.txt", True, high_delay), ("decide_low.txt", False, low_delay)):
        np.savetxt(tmp_path / name, edge_record(high, delay).T)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    offset.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return {name: float(value) for name, value in printed.items()}


@pytest.mark.parametrize("high_delay, low_delay", [(0.9e-9, 1.4e-9), (1.4e-9, 0.9e-9)])
def test_main_reports_slower_decision(tmp_path, monkeypatch, capsys, high_delay, low_delay):
    figures = run_main(tmp_path, monkeypatch, capsys, high_delay, low_delay)
    assert figures["decide_ns"] == pytest.approx(1.4, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(6.0, abs=0.1)


def test_main_without_decision_record_raises(tmp_path, monkeypatch):
    write_rows(tmp_path / "search.txt", search(6.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    with pytest.raises(MeasureError, match="no such file"):
        offset.main()
