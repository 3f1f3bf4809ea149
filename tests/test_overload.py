# ==========================================================================
#  test_overload.py   overload sweep figures against known records
# ==========================================================================

import re

import numpy as np
import pytest

from measure import overload
from measure.data import MeasureError
from measure.overload import (GATES, NETS, amplitudes, case_peaks, describe, overload_deck, plan,
                              recovery, reference_codes, results, sample_codes, summary, windows)

POSITIVE = 192
NEGATIVE = 64
SWEEP = [1.0, 1.02, 1.04]


def record(schedule, late=None, overload_codes=(255, 0)):
    """Codes of every sample, each case's first samples after it wrong by late[number]."""
    late = late or {}
    codes = []
    for level in schedule["levels"]:
        if abs(level) >= overload.FULL_SCALE / 2:
            codes.append(overload_codes[0] if level > 0 else overload_codes[1])
        else:
            codes.append(POSITIVE if level > 0 else NEGATIVE)
    for number, case in enumerate(schedule["cases"]):
        start = case["first"] + overload.OVERLOAD_SAMPLES
        for index in range(late.get(number, 0)):
            codes[start + index] += 5 * case["sign"]
    return codes


def code_lines(codes):
    """codes.txt lines: the samples before the first are the reset's zeros."""
    return [0] * (overload.LATENCY_EDGES - overload.FIRST_CODE_EDGE) + list(codes) + [128]


def write_peaks(folder, count, peaks=None):
    """A peaks file for each case, every net at 1.8 V unless peaks[number] says otherwise."""
    for number in range(count):
        values = {net: 1.8 for net in NETS}
        values.update((peaks or {}).get(number, {}))
        lines = [f"{net} {value}" for net, value in values.items()]
        (folder / f"peaks_{number:02d}.txt").write_text("\n".join(lines) + "\n")


def write_run(folder, schedule, codes, peaks=None):
    (folder / "codes.txt").write_text("".join(f"{code}\n" for code in code_lines(codes)))
    write_peaks(folder, len(schedule["cases"]), peaks)


# --------------------------------------------------------------------------
#  Stimulus
# --------------------------------------------------------------------------

def test_sweep_text_gives_full_scale_to_one_point_two():
    values = amplitudes("1.00:1.20:0.02")
    assert len(values) == 11
    assert values[0] == 1.0 and values[-1] == 1.2
    assert amplitudes("1.00,1.20") == [1.0, 1.2]


@pytest.mark.parametrize("text", ["1.00:high:0.02", "0.90:1.20:0.1", "1.2,1.0", "", "1.00:1.20:-0.02"])
def test_garbled_sweep_fails(text):
    with pytest.raises(MeasureError):
        amplitudes(text)


def test_plan_overloads_both_signs_and_recovers_on_the_other_side():
    schedule = plan([1.0, 1.2])
    levels = np.array(schedule["levels"])
    assert [case["sign"] for case in schedule["cases"]] == [1, -1, 1, -1]
    third = schedule["cases"][2]
    overloaded = levels[third["first"]:third["first"] + overload.OVERLOAD_SAMPLES]
    assert overloaded == pytest.approx([0.6] * overload.OVERLOAD_SAMPLES)
    after = levels[third["first"] + overload.OVERLOAD_SAMPLES:third["first"] + 5]
    assert after == pytest.approx([-0.25] * overload.RECOVERY_SAMPLES)
    assert levels[schedule["references"][1]] == pytest.approx([0.25] * 3)
    assert levels[schedule["references"][-1]] == pytest.approx([-0.25] * 3)


def source_at(deck, name, moment):
    points = re.search(rf"^{name} \S+ 0 pwl\(([^)]*)\)", deck, re.M).group(1).split()
    times, values = np.array(points[0::2], float), np.array(points[1::2], float)
    return np.interp(moment, times, values)


def test_deck_sources_hold_each_level_through_its_track_phase(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    schedule = plan([1.0, 1.2])
    deck = overload_deck(schedule)
    for sample, level in enumerate(schedule["levels"]):
        for moment in (sample * overload.PERIOD + 3e-9, (sample + 0.5) * overload.PERIOD - 0.1e-9):
            positive = source_at(deck, "Vinp", moment)
            negative = source_at(deck, "Vinn", moment)
            assert positive - negative == pytest.approx(level, abs=1e-6)
            assert (positive + negative) / 2 == pytest.approx(overload.COMMON_MODE, abs=1e-6)
    assert deck.count("let inside") == len(schedule["cases"])
    assert all(f"v({net})" in deck for net in NETS)


def test_windows_run_from_each_overload_to_the_next():
    schedule = plan(SWEEP)
    spans = windows(schedule)
    assert len(spans) == len(schedule["cases"])
    assert spans[0][0] == pytest.approx(schedule["cases"][0]["first"] * overload.PERIOD + overload.EDGE_DELAY)
    for (_, end), (start, _) in zip(spans, spans[1:]):
        assert end == start
    assert spans[1][0] - spans[0][0] == pytest.approx(5 * overload.PERIOD)


# --------------------------------------------------------------------------
#  Nets
# --------------------------------------------------------------------------

@pytest.mark.parametrize("net, name", [
    ("xadc.xslice6.xst.xhn_g", "stage 6 negative gate"),
    ("xadc.xsample.xhp.g", "S/H positive gate"),
    ("xadc.xslice2.xst.xhp_x", "stage 2 positive stack node"),
    ("xadc.s0n", "S/H negative output"),
    ("xadc.s3p", "stage 3 positive output"),
    ("d5", "stage 3 decision H"),
    ("d4", "stage 3 decision L"),
    ("f6", "flash decision 6"),
    ("vdd", "supply"),
])
def test_nets_are_named(net, name):
    assert describe(net) == name


def test_unknown_net_fails():
    with pytest.raises(MeasureError, match="unknown net"):
        describe("xadc.xslice7.xst.xhp_q")


def test_highest_net_and_gate_in_either_order(tmp_path):
    first, second = "xadc.xslice5.xst.xhp_g", "xadc.xslice6.xst.xhn_g"
    for values in ({first: 2.1, second: 2.4}, {first: 2.4, second: 2.1}):
        write_peaks(tmp_path, 1, {0: {**values, "xadc.xslice6.xst.xhn_x": 2.6}})
        peaks = case_peaks(str(tmp_path / "peaks_00.txt"))
        top = first if values[first] > values[second] else second
        assert peaks["gate"] == top and peaks["gate_v"] == pytest.approx(2.4)
        assert peaks["net"] == "xadc.xslice6.xst.xhn_x" and peaks["net_v"] == pytest.approx(2.6)
    assert set(GATES) < set(NETS)


def test_missing_garbled_and_foreign_peaks_fail(tmp_path):
    path = tmp_path / "peaks_00.txt"
    with pytest.raises(MeasureError, match="no such file"):
        case_peaks(str(path))
    write_peaks(tmp_path, 1)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(MeasureError, match="no peak for"):
        case_peaks(str(path))
    path.write_text("\n".join(lines + ["xadc.xslice7.xst.xhp_g 2.0"]) + "\n")
    with pytest.raises(MeasureError, match="unexpected"):
        case_peaks(str(path))
    path.write_text("\n".join([lines[0].split()[0] + " high"] + lines[1:]) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        case_peaks(str(path))


# --------------------------------------------------------------------------
#  Codes
# --------------------------------------------------------------------------

def test_codes_are_taken_after_the_logic_latency():
    lines = list(range(100, 140))
    codes = sample_codes(lines, 30)
    assert codes[0] == 103 and codes[29] == 132
    with pytest.raises(MeasureError, match="fewer than"):
        sample_codes(lines, 38)
    with pytest.raises(MeasureError, match="outside"):
        sample_codes([0, 0, 0, 300], 1)


def test_references_read_and_checked():
    schedule = plan(SWEEP)
    codes = np.array(record(schedule))
    assert reference_codes(codes, schedule["references"]) == {1: POSITIVE, -1: NEGATIVE}
    codes[schedule["references"][1][1]] += 1
    assert reference_codes(codes, schedule["references"])[1] in (POSITIVE, POSITIVE + 1)


def test_codes_one_sample_off_fail_the_references():
    schedule = plan(SWEEP)
    codes = np.array(record(schedule))
    for shifted in (np.roll(codes, 1), np.roll(codes, -1)):
        with pytest.raises(MeasureError, match="not steady"):
            reference_codes(shifted, schedule["references"])


@pytest.mark.parametrize("positive, negative", [(NEGATIVE, POSITIVE), (160, 96), (128, 128)])
def test_reversed_halved_or_dead_converter_fails(positive, negative):
    schedule = plan(SWEEP)
    codes = np.array(record(schedule))
    codes[schedule["references"][1]] = positive
    codes[schedule["references"][-1]] = negative
    with pytest.raises(MeasureError, match="apart"):
        reference_codes(codes, schedule["references"])


@pytest.mark.parametrize("after, expected", [
    ([64, 64, 64], 1), ([63, 65, 64], 1), ([70, 64, 64], 2), ([70, 62, 64], 3),
    ([70, 70, 70], 4), ([64, 70, 64], 3), ([64, 64, 66], 4),
])
def test_recovery_counts(after, expected):
    assert recovery(after, 64) == expected


def test_recovery_needs_samples():
    with pytest.raises(MeasureError):
        recovery([], 64)


# --------------------------------------------------------------------------
#  Whole record
# --------------------------------------------------------------------------

@pytest.mark.parametrize("late", [{0: 1, 3: 2}, {0: 2, 3: 1}])
def test_record_gives_each_case_and_the_worst_in_either_order(tmp_path, late):
    schedule = plan(SWEEP)
    write_run(tmp_path, schedule, record(schedule, late))
    references, records = results(str(tmp_path), schedule)
    assert references == {1: POSITIVE, -1: NEGATIVE}
    assert [r["recovery_samples"] for r in records] == [late.get(n, 0) + 1 for n in range(len(records))]
    assert records[0]["overload_codes"] == [255, 255]
    assert records[1]["overload_codes"] == [0, 0]
    assert records[0]["reference_code"] == NEGATIVE and records[1]["reference_code"] == POSITIVE
    assert summary(records)["worst_recovery"] == 3


@pytest.mark.parametrize("peaks, held, held_gate", [
    ({}, 1.04, 1.04),
    ({3: {"xadc.xslice6.xst.xhn_g": 1.96}}, 1.0, 1.0),
    ({2: {"xadc.xslice6.xst.xhp_g": 1.96}}, 1.0, 1.0),
    ({0: {"xadc.xslice6.xst.xhp_g": 2.2}}, None, None),
    ({5: {"d11": 1.97}}, 1.02, 1.04),
    ({1: {"xadc.xsample.xhn.g": 1.951}, 4: {"xadc.xslice1.xst.xhn_x": 2.0}}, None, None),
    ({4: {"xadc.xslice1.xst.xhn_x": 2.0}, 5: {"xadc.xsample.xhn.g": 1.951}}, 1.02, 1.02),
])
def test_largest_amplitude_that_holds_the_limit(tmp_path, peaks, held, held_gate):
    schedule = plan(SWEEP)
    write_run(tmp_path, schedule, record(schedule), peaks)
    _, records = results(str(tmp_path), schedule)
    figures = summary(records)
    assert figures["held_amplitude"] == held
    assert figures["held_gate_amplitude"] == held_gate


def test_full_scale_codes_and_peaks(tmp_path):
    schedule = plan(SWEEP)
    write_run(tmp_path, schedule, record(schedule, overload_codes=(253, 3)),
              {1: {"xadc.xslice6.xst.xhn_g": 1.9}, 0: {"xadc.xslice4.xst.xhp_x": 1.85}})
    _, records = results(str(tmp_path), schedule)
    figures = summary(records)
    assert figures["full_scale_code_max"] == 253
    assert figures["full_scale_code_min"] == 3
    assert figures["full_scale_gate_v"] == pytest.approx(1.9)
    assert figures["full_scale_peak_v"] == pytest.approx(1.9)


def test_sweep_without_full_scale_fails(tmp_path):
    schedule = plan(SWEEP)
    write_run(tmp_path, schedule, record(schedule))
    _, records = results(str(tmp_path), schedule)
    with pytest.raises(MeasureError, match="full scale"):
        summary([r for r in records if r["amplitude"] != 1.0])


def test_missing_and_short_records_fail(tmp_path):
    schedule = plan(SWEEP)
    with pytest.raises(MeasureError, match="codes.txt"):
        results(str(tmp_path), schedule)
    write_run(tmp_path, schedule, record(schedule)[:-3])
    with pytest.raises(MeasureError, match="fewer than"):
        results(str(tmp_path), schedule)
    write_run(tmp_path, schedule, record(schedule))
    (tmp_path / "peaks_02.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        results(str(tmp_path), schedule)
    write_run(tmp_path, schedule, record(schedule))
    (tmp_path / "codes.txt").write_text("12\nx\n")
    with pytest.raises(MeasureError, match="unreadable"):
        results(str(tmp_path), schedule)
