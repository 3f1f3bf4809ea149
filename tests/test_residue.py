# ==========================================================================
#  test_residue.py   residue fit and sampling against known transfers
# ==========================================================================

import numpy as np
import pytest

from measure import residue
from measure.data import MeasureError
from measure.residue import fit_residue, held_full_scale, memory_pct, range_margin_pct, samples

GAIN = 1.9
STEP = 0.45
OFFSET = 0.003
PERIOD = 50e-9
SAMPLE_GAIN = 0.99


def decide(inputs, threshold=0.125):
    return (inputs > threshold).astype(int) + (inputs > -threshold).astype(int) - 1


def transfer(inputs, decisions):
    return GAIN * inputs - decisions * STEP + OFFSET


def staircase(levels=31):
    inputs = np.linspace(-0.5, 0.5, levels)
    decisions = decide(inputs)
    return inputs, transfer(inputs, decisions), decisions


def test_fit_recovers_gain_step_and_offset():
    fit = fit_residue(*staircase())
    assert fit["gain"] == pytest.approx(GAIN, abs=1e-9)
    assert fit["step"] == pytest.approx(STEP, abs=1e-9)
    assert fit["offset"] == pytest.approx(OFFSET, abs=1e-9)
    assert fit["linearity_pct"] < 1e-9


def test_fit_sees_a_swapped_decision_sign():
    inputs, residues, decisions = staircase()
    fit = fit_residue(inputs, residues, -decisions)
    assert fit["step"] == pytest.approx(-STEP, abs=1e-9)


def test_fit_reports_one_bent_point():
    inputs, residues, decisions = staircase()
    bent = residues.copy()
    bent[20] += 0.004
    fit = fit_residue(inputs, bent, decisions)
    assert 0.3 < fit["linearity_pct"] <= 0.4
    assert fit["gain"] == pytest.approx(GAIN, abs=0.01)


@pytest.mark.parametrize("arguments", [
    ([0.1, 0.2], [0.1, 0.2, 0.3], [0, 0]),
    ([0.1, 0.2, 0.3, 0.4], [0.1, 0.2, 0.3, 0.4], [0, 0, 0, 0]),
    ([0.1, 0.2, 0.3, 0.4], [0.1, np.nan, 0.3, 0.4], [0, 0, 1, 1]),
    ([0.1, 0.2, 0.3, 0.4], [0.1, 0.2, 0.3, 0.4], [0, 0, 2, 1]),
])
def test_fit_refuses_bad_points(arguments):
    with pytest.raises(MeasureError):
        fit_residue(*arguments)


@pytest.mark.parametrize("first, second", [(0.1, 0.1006), (0.1006, 0.1)])
def test_memory_in_both_orders(first, second):
    inputs = np.array([0.55, 0.2, -0.55, 0.2])
    residues = np.array([0.6, first, -0.6, second])
    assert memory_pct(residues, inputs, 1.9) == pytest.approx(0.06, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.2004, 0.2), (0.2, 0.2004)])
def test_memory_takes_out_the_held_difference(first, second):
    inputs = np.array([0.55, first, -0.55, second])
    residues = np.array([0.6, 1.9 * first + 0.0002, -0.6, 1.9 * second])
    assert memory_pct(residues, inputs, 1.9) == pytest.approx(0.02, abs=1e-9)


def test_memory_refuses_unequal_inputs():
    with pytest.raises(MeasureError):
        memory_pct(np.zeros(4), np.array([0.55, 0.2, -0.55, 0.25]), 1.9)


def write_run(folder, inputs, residues, decisions, supply=1.8, next_residues=None):
    """A residue.txt as the deck writes it, one period per level. The next
    slice passes each residue on during the first half of the period after
    it, where the stage under test samples again."""
    if next_residues is None:
        next_residues = transfer(residues, decide(residues))
    next_decisions = decide(residues)
    rows = []
    half = PERIOD / 2
    step = 0.25e-9
    for index, (vin, vout, decision) in enumerate(zip(inputs, residues, decisions)):
        start = index * PERIOD
        high = supply if decision == 1 else 0.0
        low = supply if decision >= 0 else 0.0
        previous = index - 1
        after = next_residues[previous] if previous >= 0 else 0.0
        after_high = supply if previous >= 0 and next_decisions[previous] == 1 else 0.0
        after_low = supply if previous >= 0 and next_decisions[previous] >= 0 else 0.0
        for time in np.arange(start, start + PERIOD, step):
            sampling = supply if time - start < half else 0.0
            amplifying = 0.0 if time - start < half else supply
            output = vout if time - start > half + 2e-9 else 0.0
            passed = after if 2e-9 < time - start < half else 0.0
            rows.append([time, sampling, amplifying, vin, output, high, low, 0.45, vin / SAMPLE_GAIN,
                         passed, after_high, after_low])
    rows.append([len(inputs) * PERIOD, supply, 0.0, 0.0, 0.0, 0.0, 0.0, 0.45, 0.0, 0.0, 0.0, 0.0])
    np.savetxt(folder / "residue.txt", np.array(rows))


def test_samples_from_a_written_run(tmp_path):
    inputs, residues, decisions = staircase(9)
    write_run(tmp_path, inputs, residues, decisions)
    read_inputs, read_residues, read_decisions, commons, levels, passed, passed_decisions = \
        samples(str(tmp_path / "residue.txt"))
    assert read_inputs == pytest.approx(inputs, abs=1e-12)
    assert levels == pytest.approx(inputs / SAMPLE_GAIN, abs=1e-12)
    assert read_residues == pytest.approx(residues, abs=1e-12)
    assert list(read_decisions) == list(decisions)
    assert commons == pytest.approx(np.full(9, 0.45))
    # the last residue is never passed on
    assert passed[:-1] == pytest.approx(transfer(residues, decide(residues))[:-1], abs=1e-12)
    assert np.isnan(passed[-1])
    assert list(passed_decisions[:-1]) == list(decide(residues)[:-1])


def main_inputs():
    inputs = np.concatenate([[0, 0], np.linspace(-0.56, 0.56, 34), [0.55, 0.2, -0.55, 0.2]])
    decisions = decide(inputs)
    return inputs, decisions, transfer(inputs, decisions)


def run_main(tmp_path, monkeypatch, capsys, inputs, residues, decisions, next_residues=None):
    write_run(tmp_path, inputs, residues, decisions, next_residues=next_residues)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    residue.main()
    captured = capsys.readouterr()
    return dict(line.split(" = ") for line in captured.out.splitlines()), captured.err


@pytest.mark.parametrize("stage_bend, next_bend", [(0.003, 0.0015), (0.0015, 0.003)])
def test_linearity_is_the_worse_of_the_two_slices(tmp_path, monkeypatch, capsys, stage_bend, next_bend):
    inputs, decisions, residues = main_inputs()
    residues[20] += stage_bend
    next_residues = transfer(residues, decide(residues))
    next_residues[10] += next_bend
    figures, _ = run_main(tmp_path, monkeypatch, capsys, inputs, residues, decisions, next_residues)
    stage = float(figures["linearity_into_slice_pct"])
    after = float(figures["linearity_into_flash_pct"])
    assert 0.25 * stage_bend * 100 < stage <= stage_bend * 100
    assert 0.25 * next_bend * 100 < after <= next_bend * 100
    assert float(figures["linearity_pct"]) == pytest.approx(max(stage, after), abs=1e-9)
    assert float(figures["gain_into_flash"]) == pytest.approx(GAIN, abs=0.01)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    inputs, decisions, residues = main_inputs()
    residues[-1] += 0.0005
    residues[2] += 0.003
    figures, _ = run_main(tmp_path, monkeypatch, capsys, inputs, residues, decisions)
    assert float(figures["gain"]) == pytest.approx(GAIN, abs=1e-6)
    assert float(figures["step"]) == pytest.approx(STEP, abs=1e-6)
    assert float(figures["memory_pct"]) == pytest.approx(0.05, abs=1e-6)
    assert int(float(figures["levels"])) == 30
    assert float(figures["overrange_deviation_pct"]) == pytest.approx(0.3, abs=1e-4)
    inside = np.abs(inputs[2:-4]) <= 0.505
    largest = np.max(np.abs(residues[2:-4][inside]))
    assert float(figures["output_low_v"]) == pytest.approx(0.45 - largest / 2, abs=1e-5)
    assert float(figures["output_high_v"]) == pytest.approx(0.45 + largest / 2, abs=1e-5)
    assert float(figures["range_v"]) == pytest.approx(STEP / (GAIN - 1), abs=1e-6)
    assert float(figures["held_full_scale_v"]) == pytest.approx(0.5 * SAMPLE_GAIN, abs=1e-6)
    expected = ((STEP - OFFSET) / (GAIN - 1) / (0.5 * SAMPLE_GAIN) - 1) * 100
    assert float(figures["range_margin_pct"]) == pytest.approx(expected, abs=1e-4)


def test_range_margin_of_a_known_chain():
    # (0.45 - 0.003)/0.9 = 0.4967 against 0.49, and (0.45 + 0.003)/0.9 = 0.5033 against 0.48
    assert range_margin_pct(1.9, 0.45, 0.003, 0.49, -0.48) == pytest.approx((0.4967 / 0.49 - 1) * 100, abs=0.01)


@pytest.mark.parametrize("high, low, expected", [
    (0.50, -0.45, (0.4 / 0.50 - 1) * 100),
    (0.45, -0.50, (0.4 / 0.50 - 1) * 100),
])
def test_range_margin_takes_the_worse_end_in_both_orders(high, low, expected):
    assert range_margin_pct(1.9, 0.36, 0.0, high, low) == pytest.approx(expected, abs=1e-9)


def test_range_margin_sees_a_doubled_step():
    single = range_margin_pct(1.9, 0.45, 0.0, 0.5, -0.5)
    double = range_margin_pct(1.9, 0.9, 0.0, 0.5, -0.5)
    assert single == pytest.approx(0.0, abs=1e-9)
    assert double == pytest.approx(100.0, abs=1e-9)


@pytest.mark.parametrize("gain, step, high, low", [
    (1.0, 0.45, 0.5, -0.5),
    (1.9, -0.45, 0.5, -0.5),
    (1.9, 0.45, -0.5, 0.5),
])
def test_range_margin_refuses_bad_figures(gain, step, high, low):
    with pytest.raises(MeasureError):
        range_margin_pct(gain, step, 0.0, high, low)


def test_held_full_scale_from_a_line():
    levels = np.linspace(-0.55, 0.55, 12)
    high, low = held_full_scale(levels, 0.99 * levels + 0.002)
    assert high == pytest.approx(0.497, abs=1e-9)
    assert low == pytest.approx(-0.493, abs=1e-9)


def test_held_full_scale_refuses_a_narrow_staircase():
    with pytest.raises(MeasureError):
        held_full_scale([0.0, 0.1], [0.0, 0.099])


def test_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        residue.main()


def test_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "residue.txt").write_text("0 1.8 0 0.1 0.2 0 0 0 0 0 0 0\n0.5e-9 1.8 0 x 0.2 0 0 0 0 0 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        residue.main()


def test_file_with_nan(tmp_path, monkeypatch):
    (tmp_path / "residue.txt").write_text("0 1.8 0 0.1 0.2 0 0 0 0 0 0 0\n0.5e-9 1.8 0 nan 0.2 0 0 0 0 0 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        residue.main()


def test_broken_stage_prints_its_gain_and_no_range(tmp_path, monkeypatch, capsys):
    inputs, decisions, _ = main_inputs()
    residues = 0.05 * inputs - decisions * 0.01
    figures, err = run_main(tmp_path, monkeypatch, capsys, inputs, residues, decisions)
    assert float(figures["gain"]) == pytest.approx(0.05, abs=1e-6)
    assert "range_margin_pct" not in figures
    assert "no range" in err
    # slice 6 sees one decision only, so the linearity row has no figure
    assert "linearity_pct" not in figures
    assert "slice 6 not fitted" in err
