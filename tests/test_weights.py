# ==========================================================================
#  test_weights.py   weights against a behavioural pipeline
# ==========================================================================

import numpy as np
import pytest

from measure.data import MeasureError
from measure.weights import correct, hex_words, quantise, weights

REFERENCE = 0.5


def convert(vin, sample_gain, gains, steps, flash_step):
    """Decisions of an ideal-threshold pipeline for one input."""
    residue = sample_gain * vin
    decisions = []
    for gain, step in zip(gains, steps):
        decision = 1 if residue > REFERENCE / 4 else (-1 if residue < -REFERENCE / 4 else 0)
        decisions.append(decision)
        residue = gain * residue - decision * step
    thresholds = (np.arange(7) - 3) * flash_step
    return decisions, int(np.sum(residue > thresholds))


def reconstruct(vin, sample_gain, gains, steps, flash_step):
    decisions, flash_sum = convert(vin, sample_gain, gains, steps, flash_step)
    words = quantise(weights(sample_gain, gains, steps, flash_step))
    return correct(decisions, flash_sum, words)


def test_ideal_weights():
    values = weights(1.0, [2.0] * 6, [0.5] * 6, 0.125)
    assert values[1:7] == pytest.approx([64, 32, 16, 8, 4, 2])
    assert values[7] == pytest.approx(0.5)
    assert values[0] == pytest.approx(127.5 - 1.75)


@pytest.mark.parametrize("vin, expected", [(-0.5, 0), (0.5, 255), (-0.499, 0), (0.499, 255),
                                           (-0.001, 127), (0.001, 128)])
def test_full_scale_reaches_both_end_codes(vin, expected):
    assert reconstruct(vin, 1.0, [2.0] * 6, [0.5] * 6, 0.125) == expected


@pytest.mark.parametrize("gains", [[1.85] * 6, [1.82, 1.95, 1.88, 1.9, 1.84, 1.93],
                                   [1.93, 1.84, 1.9, 1.88, 1.95, 1.82]])
def test_reconstruction_within_one_code(gains):
    sample_gain = 0.93
    steps = [0.95 * g * REFERENCE / 2 for g in gains]
    for vin in np.linspace(-0.49, 0.49, 301):
        # code k covers k to k + 1 in units of 1/256 of full scale
        expected = (vin + 0.5) * 256 - 0.5
        code = reconstruct(vin, sample_gain, gains, steps, 0.125)
        assert abs(code - expected) <= 1.0, (vin, code, expected)


def test_halved_weight_is_visible():
    gains = [1.88] * 6
    steps = [0.9 * REFERENCE] * 6
    words = quantise(weights(0.93, gains, steps, 0.125))
    words[1] //= 2
    errors = []
    for vin in np.linspace(-0.45, 0.45, 91):
        decisions, flash_sum = convert(vin, 0.93, gains, steps, 0.125)
        errors.append(correct(decisions, flash_sum, words) - (vin + 0.5) * 256)
    assert max(np.abs(errors)) > 20


def test_words_and_hex():
    words = quantise([125.25, -2.0, 0.5])
    assert words == [8016, -128, 32]
    assert hex_words(words) == ["1f50", "3f80", "0020"]
    with pytest.raises(MeasureError):
        quantise([200.0])


def test_rejects_bad_input():
    with pytest.raises(MeasureError):
        weights(1.0, [2.0] * 5, [0.5] * 6, 0.125)
    with pytest.raises(MeasureError):
        weights(1.0, [2.0] * 6, [0.5] * 5 + [-0.5], 0.125)
    with pytest.raises(MeasureError):
        weights(float("nan"), [2.0] * 6, [0.5] * 6, 0.125)
