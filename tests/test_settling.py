# ==========================================================================
#  test_settling.py   settling time against known exponentials
# ==========================================================================

import numpy as np
import pytest

from measure import settling
from measure.data import MeasureError
from measure.settling import LEVELS, TOLERANCE, WARMUP, long_phases, settle_time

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
    phase = phase_wave(time, [(10e-9, 35e-9), (60e-9, 110e-9), (185e-9, 210e-9), (235e-9, 335e-9)])
    phases, _ = long_phases(time, phase)
    assert len(phases) == 2
    assert phases[0][0] == pytest.approx(60e-9, abs=0.1e-9)
    assert phases[1][1] == pytest.approx(335e-9, abs=0.1e-9)


PERIOD = 100e-9
PHASES = WARMUP + LEVELS


def write_run(folder, first_taus, second_taus, decisions=None, phases=PHASES):
    """A settling.txt as the deck writes it: each stage amplifies for half of
    each period and settles exponentially from a 0.5 V step with the time
    constant given for that phase."""
    time = np.arange(0, (phases + 1) * PERIOD, 0.02e-9)
    first_edges = [(10e-9 + PERIOD * index, 60e-9 + PERIOD * index) for index in range(phases)]
    second_edges = [(rise + PERIOD / 2, fall + PERIOD / 2) for rise, fall in first_edges]
    columns = [time]
    outputs = []
    for edges, taus in ((first_edges, first_taus), (second_edges, second_taus)):
        columns.append(phase_wave(time, edges))
        output = np.zeros_like(time)
        for (rise, fall), tau in zip(edges, taus):
            inside = (time >= rise) & (time < fall)
            output[inside] = -0.25 + 0.5 * np.exp(-(time[inside] - rise) / tau)
        outputs.append(output)
    high = np.zeros_like(time)
    low = np.zeros_like(time)
    for index, decision in (decisions or {}).items():
        rise, fall = first_edges[WARMUP + index]
        window = (time >= rise) & (time < fall)
        high[window] = SUPPLY if decision == 1 else 0.0
        low[window] = SUPPLY if decision >= 0 else 0.0
    table = np.column_stack(columns + outputs + [high, low])
    np.savetxt(folder / "settling.txt", table, fmt="%.6g")


def taus(worst=None, tau=1e-9):
    values = [tau] * PHASES
    if worst is not None:
        values[worst] = 2e-9
    return values


def figures_of(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("first, second", [(WARMUP + 5, None), (None, WARMUP + 20)])
def test_main_reports_the_worst_phase_of_either_stage(tmp_path, monkeypatch, capsys, first, second):
    write_run(tmp_path, taus(first), taus(second))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    settling.main()
    figures = figures_of(capsys)
    slow = 2e-9 * np.log(0.5 / TOLERANCE) * 1e9
    fast = 1e-9 * np.log(0.5 / TOLERANCE) * 1e9
    assert figures["settle_ns"] == pytest.approx(slow, abs=0.05)
    assert figures["settle_into_slice_ns"] == pytest.approx(slow if first else fast, abs=0.05)
    assert figures["settle_into_flash_ns"] == pytest.approx(slow if second else fast, abs=0.05)


def test_warmup_phases_are_not_judged(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, taus(WARMUP - 1), taus(0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    settling.main()
    assert figures_of(capsys)["settle_ns"] == pytest.approx(1e-9 * np.log(0.5 / TOLERANCE) * 1e9, abs=0.05)


def test_aimed_levels_and_their_decisions(tmp_path, monkeypatch, capsys):
    first = taus()
    first[WARMUP + 1] = 1.5e-9
    write_run(tmp_path, first, taus(), decisions={1: 1, 3: -1})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    settling.main()
    figures = figures_of(capsys)
    assert figures["settle_high_ns"] == pytest.approx(1.5 * np.log(0.5 / TOLERANCE), abs=0.05)
    assert figures["settle_low_ns"] == pytest.approx(np.log(0.5 / TOLERANCE), abs=0.05)
    assert figures["decision_high"] == 1
    assert figures["decision_low"] == -1


def test_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        settling.main()


def test_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "settling.txt").write_text("0 0 0 0.1 0 0 0\n1e-9 0 0 0.1 0 zero 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        settling.main()


def test_a_missing_phase_is_refused(tmp_path, monkeypatch):
    write_run(tmp_path, taus(), taus(), phases=PHASES - 1)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        settling.main()
