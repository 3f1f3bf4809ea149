# ==========================================================================
#  test_overrange.py   peak and recovery figures against known records
# ==========================================================================

import numpy as np
import pytest

from measure import overrange
from measure.data import MeasureError
from measure.overrange import highest, read_peaks, read_samples, recovery

SUPPLY = 1.8
LEVEL = 0.35
HELD = 0.34
FIRST = 0.203
SECOND = -0.056


def record(late_positive=0, late_negative=0, before=6, overload=4, after=6):
    """Rows as the deck writes them, each overload followed by wrong samples."""
    rows = []

    def add(source, held, first, second, bits):
        high1, low1, high2, low2 = (SUPPLY if bit else 0.0 for bit in bits)
        rows.append([len(rows), source, held, first, high1, low1, second, high2, low2])

    def settled(count, wrong):
        for index in range(count):
            if index < wrong:
                add(LEVEL, HELD, FIRST + 0.05, SECOND + 0.1, (True, True, True, True))
            else:
                add(LEVEL, HELD, FIRST, SECOND, (True, True, True, True))

    settled(before, 0)
    for _ in range(overload):
        add(1.0, 0.95, 1.3, 1.4, (True, True, True, True))
    settled(after, late_positive)
    for _ in range(overload):
        add(-1.0, -0.95, -1.3, -1.4, (False, False, False, False))
    settled(after, late_negative)
    return np.array(rows)


def write_samples(path, rows):
    path.write_text("".join(" ".join(f"{value:.9g}" for value in row) + "\n" for row in rows))


def test_clean_recovery_is_one_sample():
    assert recovery(record(), SUPPLY) == (1, 1, 1)


@pytest.mark.parametrize("late, expected", [((1, 3), (4, 2, 4)), ((3, 1), (4, 4, 2))])
def test_worst_of_unequal_recoveries_in_both_orders(late, expected):
    assert recovery(record(*late), SUPPLY) == expected


def test_residue_just_outside_tolerance_is_wrong():
    rows = record()
    rows[10, 3] += 2 * overrange.RESIDUE_TOLERANCE_V[0]
    assert recovery(rows, SUPPLY)[1] == 2
    rows = record()
    rows[10, 6] += 0.5 * overrange.RESIDUE_TOLERANCE_V[1]
    assert recovery(rows, SUPPLY)[1] == 1


def test_flipped_decision_is_wrong():
    rows = record()
    rows[10, 8] = 0.0
    assert recovery(rows, SUPPLY) == (2, 2, 1)


def test_no_recovery_reads_past_the_record():
    rows = record()
    rows[10:15, 3] += 0.1
    assert recovery(rows, SUPPLY)[1] == 6


def test_step_in_the_last_hold_before_the_next_overload_is_ignored():
    rows = record()
    rows[15, 3] += 0.003
    assert recovery(rows, SUPPLY) == (1, 1, 1)


def test_one_sided_overload_is_refused():
    rows = record()
    rows[rows[:, 1] < 0, 1] = 1.0
    with pytest.raises(MeasureError, match="no negative overload"):
        recovery(rows, SUPPLY)


def test_unsteady_reference_is_refused():
    rows = record()
    rows[3, 3] += 0.01
    with pytest.raises(MeasureError, match="not steady"):
        recovery(rows, SUPPLY)


def test_highest_net_in_either_order():
    peaks = [("xsh.xhp.g", 1.91), ("xs1.xst.xhp.g", 2.66)]
    assert highest(peaks) == ("xs1.xst.xhp.g", 2.66)
    assert highest(peaks[::-1]) == ("xs1.xst.xhp.g", 2.66)


def test_missing_and_garbled_files_raise(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_peaks(str(tmp_path / "peaks.txt"))
    path = tmp_path / "peaks.txt"
    path.write_text("xsh.xhp.g 1.9\nxs1.xst.xhp.g high\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_peaks(str(path))
    path.write_text("")
    with pytest.raises(MeasureError, match="no nets"):
        read_peaks(str(path))
    samples = tmp_path / "samples.txt"
    rows = record()
    write_samples(samples, np.delete(rows, 3, axis=0))
    with pytest.raises(MeasureError, match="numbered"):
        read_samples(str(samples))
    write_samples(samples, rows[:, :8])
    with pytest.raises(MeasureError, match="expected 9 fields"):
        read_samples(str(samples))


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "peaks.txt").write_text("xsh.xhp.g 1.91\nxs1.xst.xhp.g 2.66\nvinp 0.95\n")
    write_samples(tmp_path / "samples.txt", record(2, 0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    overrange.main()
    lines = capsys.readouterr().out.splitlines()
    assert "highest net: xs1.xst.xhp.g" in lines
    printed = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(printed["peak_v"]) == pytest.approx(2.66)
    assert float(printed["recovery_samples"]) == 3
    assert float(printed["recovery_negative"]) == 1
    assert float(printed["overload_held_v"]) == pytest.approx(0.95)


def test_step_in_the_last_hold_before_the_overload_is_ignored():
    rows = record()
    rows[5, 3] += 0.003
    assert recovery(rows, SUPPLY) == (1, 1, 1)
