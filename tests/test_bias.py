# ==========================================================================
#  test_bias.py   stages' DAC step from a held input
# ==========================================================================

import numpy as np
import pytest

from measure import bias
from measure.data import MeasureError

GAIN = 1.88
STEP = 0.46
OFFSET = 0.001
THRESHOLD = 0.115
FLASH_STEP = 0.115
PERIOD = 50e-9
SUPPLY = 1.8


def chain(level):
    """Stage inputs, residues and decisions of an ideal pipeline on a held input."""
    inputs, residues, decisions = [], [], []
    value = level
    for _ in range(bias.STAGES):
        decision = int(value > THRESHOLD) + int(value > -THRESHOLD) - 1
        inputs.append(value)
        value = GAIN * value - decision * STEP + OFFSET
        residues.append(value)
        decisions.append(decision)
    return np.array(inputs), np.array(residues), np.array(decisions)


def write_run(folder, level=0.35, periods=5, flash_step=FLASH_STEP, flipped=False):
    """A stages.txt as the bench writes it, every stage settled."""
    inputs, residues, decisions = chain(level)
    differences = [inputs[0], *residues]
    rows = []
    for time in np.arange(0, periods * PERIOD, 0.25e-9):
        into = time % PERIOD
        first = SUPPLY if into < PERIOD / 2 else 0.0
        second = 0.0 if into < PERIOD / 2 else SUPPLY
        bits = []
        for decision in decisions:
            high = SUPPLY if decision == 1 else 0.0
            low = SUPPLY if decision >= 0 else 0.0
            bits += [SUPPLY - low, SUPPLY - high] if flipped else [high, low]
        rows.append([time, first, second, *differences, *bits, flash_step])
    np.savetxt(folder / "stages.txt", np.array(rows))
    return inputs, residues, decisions


def figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    bias.main()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_chain_takes_every_decision():
    assert set(chain(0.35)[2]) == {-1, 0, 1}


def test_step_of_a_known_chain(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    result = figures(tmp_path, monkeypatch, capsys)
    assert result["stage_gain"] == pytest.approx(GAIN, abs=1e-6)
    assert result["stage_step_v"] == pytest.approx(STEP, abs=1e-6)
    assert result["s_over_step"] == pytest.approx(STEP / FLASH_STEP, abs=1e-5)
    assert result["stage_fit_deviation_mv"] < 1e-6


def test_halved_flash_step_doubles_the_ratio(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, flash_step=FLASH_STEP / 2)
    assert figures(tmp_path, monkeypatch, capsys)["s_over_step"] == pytest.approx(2 * STEP / FLASH_STEP, abs=1e-5)


def test_flipped_decisions_turn_the_step_negative(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, flipped=True)
    assert figures(tmp_path, monkeypatch, capsys)["stage_step_v"] < 0


def test_one_decision_only_fails(tmp_path, monkeypatch):
    # a small held input keeps every stage in its middle decision
    write_run(tmp_path, level=0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        bias.main()


def test_short_run_fails(tmp_path, monkeypatch):
    write_run(tmp_path, periods=2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        bias.main()


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        bias.main()


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "stages.txt").write_text("0 1.8 0 0.1\n1e-9 1.8 0 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        bias.main()
