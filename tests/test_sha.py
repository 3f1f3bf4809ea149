# ==========================================================================
#  test_sha.py   S/H figures against records with known answers
# ==========================================================================

import numpy as np
import pytest

from measure import sha
from measure.data import MeasureError
from measure.sha import POINTS, SIGNAL_BIN, figures, read_held

PHASE = 2 * np.pi * SIGNAL_BIN * np.arange(POINTS) / POINTS + 0.4


def record(gain=0.93, third_dbc=-60.0, second_dbc=-80.0):
    source = 0.5 * np.sin(PHASE)
    held = gain * source
    held += abs(gain) * 0.5 * 10 ** (third_dbc / 20) * np.sin(3 * PHASE + 0.7)
    held += abs(gain) * 0.5 * 10 ** (second_dbc / 20) * np.sin(2 * PHASE + 0.2)
    return source, held


def write_held(path, source, held, spacing=50e-9):
    instants = 35e-9 + spacing * np.arange(len(source))
    lines = [f"{t:.9g} {s:.9g} {h:.9g} 0.55\n" for t, s, h in zip(instants, source, held)]
    path.write_text("".join(lines))


def test_known_gain_and_third_harmonic():
    result = figures(*record(0.93, -60.0))
    assert result["gain"] == pytest.approx(0.93, rel=1e-6)
    assert result["hd3_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert result["hd2_dbc"] == pytest.approx(-80.0, abs=0.01)
    assert result["sndr_db"] == pytest.approx(59.96, abs=0.01)


def test_inverted_output_reads_negative_gain():
    result = figures(*record(-0.93, -60.0))
    assert result["gain"] == pytest.approx(-0.93, rel=1e-6)


@pytest.mark.parametrize("second, third", [(-50.0, -70.0), (-70.0, -50.0)])
def test_harmonics_apart_in_either_order(second, third):
    result = figures(*record(0.93, third, second))
    assert result["hd2_dbc"] == pytest.approx(second, abs=0.01)
    assert result["hd3_dbc"] == pytest.approx(third, abs=0.01)
    assert result["sfdr_db"] == pytest.approx(50.0, abs=0.01)


def test_missing_short_and_garbled_records_raise(tmp_path):
    path = tmp_path / "held.txt"
    with pytest.raises(MeasureError, match="no such file"):
        read_held(str(path))
    source, held = record()
    write_held(path, source[:63], held[:63])
    with pytest.raises(MeasureError, match="63 samples"):
        read_held(str(path))
    write_held(path, source, held)
    text = path.read_text().splitlines()
    text[5] = "4.1e-07 0.1 held 0.55"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_held(str(path))


def test_uneven_sampling_raises(tmp_path):
    path = tmp_path / "held.txt"
    write_held(path, *record(), spacing=45e-9)
    with pytest.raises(MeasureError, match="one period apart"):
        read_held(str(path))


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_held(tmp_path / "held.txt", *record(0.93, -62.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sha.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["hd3_dbc"]) == pytest.approx(-62.0, abs=0.01)
    assert float(printed["gain"]) == pytest.approx(0.93, rel=1e-5)
    assert float(printed["output_cm_v"]) == pytest.approx(0.55)
    assert float(printed["output_low_v"]) == pytest.approx(0.55 - 0.93 * 0.25, abs=2e-3)
