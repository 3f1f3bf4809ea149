# ==========================================================================
#  test_flash.py   last stage's step against the flash step
# ==========================================================================

import numpy as np
import pytest

from measure import flash
from measure.data import MeasureError
from measure.flash import step_ratio, threshold_margin

GAIN = 1.88
STEP = 0.46
FLASH_STEP = 0.115
PERIOD = 50e-9
THRESHOLD = 0.113


def staircase():
    inputs = np.linspace(-0.47, 0.47, 16)
    decisions = (inputs > 0.115).astype(int) + (inputs > -0.115).astype(int) - 1
    return inputs, GAIN * inputs - decisions * STEP, decisions


def test_ratio_of_a_known_transfer():
    fit, flash_step, ratio = step_ratio(*staircase(), np.full(16, FLASH_STEP))
    assert fit["gain"] == pytest.approx(GAIN, abs=1e-9)
    assert flash_step == pytest.approx(FLASH_STEP)
    assert ratio == pytest.approx(4.0, abs=1e-9)


def test_ratio_sees_a_halved_flash_step():
    assert step_ratio(*staircase(), np.full(16, FLASH_STEP / 2))[2] == pytest.approx(8.0, abs=1e-9)


def test_ratio_sees_a_swapped_decision_sign():
    inputs, residues, decisions = staircase()
    assert step_ratio(inputs, residues, -decisions, np.full(16, FLASH_STEP))[2] == pytest.approx(-4.0, abs=1e-9)


def test_ratio_needs_all_three_decisions():
    inputs, residues, decisions = staircase()
    keep = decisions >= 0
    with pytest.raises(MeasureError):
        step_ratio(inputs[keep], residues[keep], decisions[keep], np.full(keep.sum(), FLASH_STEP))


@pytest.mark.parametrize("steps", [np.zeros(16), np.full(16, np.nan), np.array([])])
def test_ratio_refuses_a_bad_flash_step(steps):
    with pytest.raises(MeasureError):
        step_ratio(*staircase(), steps)


def write_run(folder, periods, supply=1.8):
    """A slice6.txt as the deck writes it, with one period before the staircase."""
    inputs, residues, decisions = staircase()
    inputs = np.concatenate([[0.0], inputs])[:periods]
    residues = np.concatenate([[0.0], residues])[:periods]
    decisions = np.concatenate([[0], decisions])[:periods]
    rows = []
    for index, (vin, vout, decision) in enumerate(zip(inputs, residues, decisions)):
        start = index * PERIOD
        for time in np.arange(start, start + PERIOD, 0.25e-9):
            sampling = supply if time - start < PERIOD / 2 else 0.0
            amplifying = 0.0 if time - start < PERIOD / 2 else supply
            high = supply if decision == 1 else 0.0
            low = supply if decision >= 0 else 0.0
            rows.append([time, sampling, amplifying, vin, vout, high, low, FLASH_STEP, THRESHOLD])
    rows.append([len(inputs) * PERIOD, supply, 0.0, 0.0, 0.0, 0.0, 0.0, FLASH_STEP, THRESHOLD])
    np.savetxt(folder / "slice6.txt", np.array(rows))


def test_main_prints_the_ratio(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, 17)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    flash.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["stage6_step_v"]) == pytest.approx(STEP, abs=1e-6)
    assert float(figures["s_over_step"]) == pytest.approx(4.0, abs=1e-5)
    assert float(figures["stage_threshold_v"]) == pytest.approx(THRESHOLD, abs=1e-9)
    # x* = 0.5227 V, so the lower edge lies at -33.4 mV and the upper at 278.0 mV
    assert float(figures["threshold_margin_mv"]) == pytest.approx(146.4, abs=0.1)


# G 1.88 and S 0.44 give x* = 0.5 V, so thresholds may lie from -0.0319 to 0.2660 V
@pytest.mark.parametrize("threshold, expected", [(0.1, 0.1319), (0.2, 0.0660), (-0.02, 0.0119)])
def test_threshold_margin_takes_the_nearer_edge(threshold, expected):
    fit = {"gain": 1.88, "step": 0.44}
    assert threshold_margin(fit, threshold) == pytest.approx(expected, abs=1e-4)


def test_threshold_margin_refuses_no_redundancy():
    with pytest.raises(MeasureError):
        threshold_margin({"gain": 1.0, "step": 0.44}, 0.1)


def test_main_refuses_a_short_run(tmp_path, monkeypatch):
    write_run(tmp_path, 12)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        flash.main()


def test_main_refuses_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        flash.main()


def test_main_refuses_a_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "slice6.txt").write_text("0 1.8 0 0.1 0.2 0 0 0.1 0.1\n1e-9 1.8 0 x 0.2 0 0 0.1 0.1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        flash.main()
