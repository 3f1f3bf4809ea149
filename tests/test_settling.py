# ==========================================================================
#  test_settling.py   settling time against known exponentials
# ==========================================================================

import numpy as np
import pytest

from measure import settling
from measure.data import MeasureError
from measure.settling import TOLERANCE, judged_phases, settle_time

STEP = 0.01e-9
SUPPLY = 1.8


def exponential(amplitude, tau, final=0.25, length=100e-9):
    time = np.arange(0, length, STEP)
    return time, final + amplitude * np.exp(-time / tau)


@pytest.mark.parametrize("amplitude", [0.5, -0.5])
def test_exponential_settles_at_its_log_time(amplitude):
    tau = 2e-9
    time, signal = exponential(amplitude, tau)
    settle, final = settle_time(time, signal, 0.0, time[-1])
    assert final == pytest.approx(0.25, abs=1e-9)
    assert settle == pytest.approx(tau * np.log(abs(amplitude) / TOLERANCE), abs=2 * STEP)


def test_twice_the_time_constant_doubles_the_time():
    short = settle_time(*exponential(0.5, 2e-9), 0.0, 100e-9 - STEP)[0]
    long = settle_time(*exponential(0.5, 4e-9), 0.0, 100e-9 - STEP)[0]
    assert long == pytest.approx(2 * short, rel=0.01)


def test_late_excursion_counts():
    time, signal = exponential(0.5, 1e-9)
    signal[(time > 40e-9) & (time < 41e-9)] += 0.003
    settle, _ = settle_time(time, signal, 0.0, time[-1])
    assert settle == pytest.approx(41e-9, abs=2 * STEP)


def test_short_phase_is_refused():
    time, signal = exponential(0.5, 1e-9, length=8e-9)
    with pytest.raises(MeasureError):
        settle_time(time, signal, 0.0, time[-1])


def phase_wave(time, edges):
    wave = np.zeros_like(time)
    for rise, fall in edges:
        wave[(time >= rise) & (time < fall)] = SUPPLY
    return wave


def test_only_long_phases_are_judged():
    time = np.arange(0, 400e-9, 0.1e-9)
    phase = phase_wave(time, [(10e-9, 35e-9), (60e-9, 160e-9), (185e-9, 210e-9), (235e-9, 335e-9)])
    phases, _ = judged_phases(time, phase)
    assert len(phases) == 2
    assert phases[0][0] == pytest.approx(60e-9, abs=0.1e-9)
    assert phases[1][1] == pytest.approx(335e-9, abs=0.1e-9)


def write_run(folder, taus):
    time = np.arange(0, 400e-9, 0.02e-9)
    edges = [(50e-9, 150e-9), (250e-9, 350e-9)]
    phase = phase_wave(time, edges)
    output = np.zeros_like(time)
    for (rise, fall), tau in zip(edges, taus):
        inside = (time >= rise) & (time < fall)
        output[inside] = -0.25 + 0.5 * np.exp(-(time[inside] - rise) / tau)
    high = np.where(phase > 0, SUPPLY, 0.0)
    low = high.copy()
    table = np.column_stack([time, phase, output, high, low, np.zeros_like(time)])
    np.savetxt(folder / "settling.txt", table)


@pytest.mark.parametrize("taus", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_main_reports_the_worst_case(tmp_path, monkeypatch, capsys, taus):
    write_run(tmp_path, taus)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    settling.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = 2e-9 * np.log(0.5 / TOLERANCE) * 1e9
    assert float(figures["settle_ns"]) == pytest.approx(expected, abs=0.05)
    assert int(float(figures["decision_high"])) == 1


def test_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        settling.main()


def test_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "settling.txt").write_text("0 0 0.1 0 0 0\n1e-9 0 0.1 0 zero 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        settling.main()


def test_one_long_phase_is_refused(tmp_path, monkeypatch):
    time = np.arange(0, 200e-9, 0.1e-9)
    phase = phase_wave(time, [(50e-9, 150e-9)])
    table = np.column_stack([time, phase] + [np.zeros_like(time)] * 4)
    np.savetxt(tmp_path / "settling.txt", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        settling.main()
