# ==========================================================================
#  test_spectrum.py   spectrum figures against signals with known answers
# ==========================================================================

import numpy as np
import pytest

from measure.data import MeasureError
from measure.spectrum import analyse, folded_bin

POINTS = 64
BIN = 31


def tone(amplitude, bin_index, phase=0.3):
    n = np.arange(POINTS)
    return amplitude * np.sin(2 * np.pi * bin_index * n / POINTS + phase)


def test_folding_near_nyquist():
    assert folded_bin(3 * BIN, POINTS) == 29
    assert folded_bin(2 * BIN, POINTS) == 2
    assert folded_bin(5, POINTS) == 5


def test_known_harmonic_and_sndr():
    third = folded_bin(3 * BIN, POINTS)
    record = tone(0.5, BIN) + tone(0.0005, third, 1.1)
    figures = analyse(record, BIN)
    assert figures["hd3_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["amplitude_v"] == pytest.approx(0.5, rel=1e-9)


def test_sfdr_picks_largest_spur_in_either_order():
    second = folded_bin(2 * BIN, POINTS)
    third = folded_bin(3 * BIN, POINTS)
    first = analyse(tone(1.0, BIN) + tone(0.01, second) + tone(0.001, third), BIN)
    swapped = analyse(tone(1.0, BIN) + tone(0.001, second) + tone(0.01, third), BIN)
    assert first["sfdr_db"] == pytest.approx(40.0, abs=0.01)
    assert swapped["sfdr_db"] == pytest.approx(40.0, abs=0.01)
    assert first["hd2_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert swapped["hd3_dbc"] == pytest.approx(-40.0, abs=0.01)


def test_quantised_sine_is_near_ideal():
    amplitude = 127.5 * 10 ** (-0.5 / 20)
    codes = np.round(128 + tone(amplitude, BIN)) - 128
    figures = analyse(codes, BIN)
    assert 46.0 < figures["sndr_db"] < 52.0


def test_dc_is_not_noise():
    assert analyse(tone(1.0, BIN) + 0.7, BIN)["sndr_db"] > 200


def test_rejects_bad_input():
    with pytest.raises(MeasureError):
        analyse(np.zeros(POINTS), BIN)
    with pytest.raises(MeasureError):
        analyse(tone(1.0, BIN), 40)
    bad = tone(1.0, BIN)
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        analyse(bad, BIN)
    with pytest.raises(MeasureError):
        analyse(np.ones(4), 1)
