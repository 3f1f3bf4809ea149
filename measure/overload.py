# ==========================================================================
#  overload.py   whole-converter overload sweep, peaks and recovery
# ==========================================================================

import argparse
import json
import os
import re
import resource
import subprocess

import numpy as np

from measure.adc import (COMMON_MODE, FLASH_DECISIONS, FULL_SCALE, PERIOD, ROOT, STAGE_DECISIONS,
                         calibrate, compile_logic, converter_block, figure, preamble,
                         read_code_lines, simulate)
from measure.data import MeasureError, emit, main_guard, run_folder
from measure.overrange import highest, read_peaks

PEAK_LIMIT_V = 1.95
CODE_TOLERANCE = 1
CODES = 256

# amplitudes in units of full scale (1.0 Vpp differential)
SWEEP = (1.00, 1.20, 0.02)
RECOVERY_LEVEL = 0.5
WARMUP_SAMPLES = 4
REFERENCE_SAMPLES = 3
OVERLOAD_SAMPLES = 2
RECOVERY_SAMPLES = 3

# Each level starts 2 ns into the track phase, after stage 1 has taken the
# previous held sample, so no held sample sees an input edge.
EDGE_DELAY = 2e-9
EDGE = 100e-12

# The logic is released after two periods and registers the code of the
# sample taken in period m on the rising edge that starts period m + 6.
FIRST_CODE_EDGE = 3
LATENCY_EDGES = 6

# A reference pair off by more than this from 2 x 0.25 V x 256 codes/V
# means a dead, halved or reversed converter.
REFERENCE_SPAN_TOLERANCE = 8

STAGE_COUNT = 6
HALVES = ("p", "n")
GATES = [f"xadc.xsample.xh{half}.g" for half in HALVES] \
    + [f"xadc.xslice{stage}.xst.xh{half}_g" for stage in range(1, STAGE_COUNT + 1) for half in HALVES]
STACK_NODES = [f"xadc.xslice{stage}.xst.xh{half}_x"
               for stage in range(1, STAGE_COUNT + 1) for half in HALVES]
OUTPUTS = [f"xadc.s{stage}{half}" for stage in range(STAGE_COUNT + 1) for half in HALVES]
NETS = GATES + STACK_NODES + OUTPUTS + STAGE_DECISIONS + FLASH_DECISIONS + ["vdd"]


# --------------------------------------------------------------------------
#  Stimulus
# --------------------------------------------------------------------------

def amplitudes(text):
    """Amplitudes from 'first:last:step' or a comma-separated list."""
    try:
        if ":" in text:
            first, last, step = (float(field) for field in text.split(":"))
            if step <= 0 or last < first:
                raise ValueError
            count = int(round((last - first) / step)) + 1
            values = [first + index * step for index in range(count)]
        else:
            values = [float(field) for field in text.split(",")]
    except ValueError:
        raise MeasureError(f"unreadable amplitudes '{text}'") from None
    values = [round(value, 4) for value in values]
    if not values or values[0] != 1.0 or not np.all(np.diff(values) > 0):
        raise MeasureError(f"amplitudes '{text}' must rise from full scale")
    return values


def plan(sweep):
    """Differential level of every sample, the reference samples and the cases."""
    full = FULL_SCALE / 2
    level = RECOVERY_LEVEL * full
    levels = [level] * (WARMUP_SAMPLES + REFERENCE_SAMPLES) + [-level] * REFERENCE_SAMPLES
    references = {
        1: list(range(WARMUP_SAMPLES, WARMUP_SAMPLES + REFERENCE_SAMPLES)),
        -1: list(range(WARMUP_SAMPLES + REFERENCE_SAMPLES, WARMUP_SAMPLES + 2 * REFERENCE_SAMPLES)),
    }
    cases = []
    for amplitude in sweep:
        for sign in (1, -1):
            first = len(levels)
            levels += [sign * amplitude * full] * OVERLOAD_SAMPLES
            levels += [-sign * level] * RECOVERY_SAMPLES
            cases.append({"amplitude": amplitude, "sign": sign, "first": first})
    return {"levels": levels, "references": references, "cases": cases}


def windows(schedule):
    """Start and end time of each case's peak window."""
    starts = [case["first"] * PERIOD + EDGE_DELAY for case in schedule["cases"]]
    return list(zip(starts, starts[1:] + [stop_time(schedule)]))


def stop_time(schedule):
    # the last code is written on its rising edge and flushed on the next fall
    return (len(schedule["levels"]) - 1 + LATENCY_EDGES + 0.75) * PERIOD


def source_points(levels, sign):
    """PWL points of one side's source, common mode plus or minus half the level."""
    values = [COMMON_MODE + sign * value / 2 for value in levels]
    points = [f"0 {values[0]:.5f}"]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            change = index * PERIOD + EDGE_DELAY
            points.append(f"{change:.6g} {values[index - 1]:.5f}")
            points.append(f"{change + EDGE:.6g} {values[index]:.5f}")
    return " ".join(points)


def overload_deck(schedule):
    stop = stop_time(schedule)
    lines = [preamble("whole converter, overload sweep"), f"""
* levels through 50 ohm a side, 100 ps edges
Vinp inp_src 0 pwl({source_points(schedule["levels"], 1)})
Vinn inn_src 0 pwl({source_points(schedule["levels"], -1)})
Rinp inp_src inp 50
Rinn inn_src inn 50

{converter_block()}.save {" ".join(f"v({net})" for net in NETS)}
.tran 0.1n {stop:.6g} 0 1n

* peaks_NN.txt holds the highest voltage of every saved net in case NN's
* window, from its first overloaded level to the next case's.
.control
shell rm -f peaks_*.txt
run
let last = length(time) - 1
if time[last] < {stop - 1e-9:.6g}
  echo "error: the transient stopped early"
  quit 1
end
"""]
    for number, (start, end) in enumerate(windows(schedule)):
        lines.append(f"""let inside = (time ge {start:.6g}) & (time lt {end:.6g})
foreach net {" ".join(NETS)}
  let top = vecmax(v($net) - 100 * (1 - inside))
  echo "$net $&top" >> peaks_{number:02d}.txt
end
""")
    lines.append("""rusage traniter tranpoints
quit 0
.endc
.end
""")
    return "".join(lines)


# --------------------------------------------------------------------------
#  Nets
# --------------------------------------------------------------------------

NET_NAMES = [
    (r"xadc\.xsample\.xh([pn])\.g", lambda match: f"S/H {half(match[1])} gate"),
    (r"xadc\.xslice(\d)\.xst\.xh([pn])_g", lambda match: f"stage {match[1]} {half(match[2])} gate"),
    (r"xadc\.xslice(\d)\.xst\.xh([pn])_x", lambda match: f"stage {match[1]} {half(match[2])} stack node"),
    (r"xadc\.s0([pn])", lambda match: f"S/H {half(match[1])} output"),
    (r"xadc\.s(\d)([pn])", lambda match: f"stage {match[1]} {half(match[2])} output"),
    (r"d(\d+)", lambda match: f"stage {int(match[1]) // 2 + 1} decision {'H' if int(match[1]) % 2 else 'L'}"),
    (r"f(\d)", lambda match: f"flash decision {match[1]}"),
    (r"vdd", lambda match: "supply"),
]


def half(letter):
    return "positive" if letter == "p" else "negative"


def describe(net):
    for pattern, name in NET_NAMES:
        match = re.fullmatch(pattern, net)
        if match:
            return name(match)
    raise MeasureError(f"unknown net '{net}'")


def case_peaks(path):
    """Highest net and highest gate of one window, from a peaks file."""
    peaks = read_peaks(path)
    names = [name for name, _ in peaks]
    missing = sorted(set(NETS) - set(names))
    if missing:
        raise MeasureError(f"{path}: no peak for {', '.join(missing)}")
    extra = sorted(set(names) - set(NETS))
    if extra or len(names) != len(NETS):
        raise MeasureError(f"{path}: unexpected or repeated nets {', '.join(extra) or names}")
    net, value = highest(peaks)
    gate, gate_value = highest([peak for peak in peaks if peak[0] in GATES])
    return {"net": net, "net_name": describe(net), "net_v": value,
            "gate": gate, "gate_name": describe(gate), "gate_v": gate_value}


# --------------------------------------------------------------------------
#  Codes
# --------------------------------------------------------------------------

def sample_codes(lines, count):
    """Code of each of count samples, sample 0 first."""
    offset = LATENCY_EDGES - FIRST_CODE_EDGE
    if len(lines) < count + offset:
        raise MeasureError(f"codes.txt holds {len(lines)} codes, fewer than {count + offset}")
    codes = np.asarray(lines[offset:offset + count], dtype=int)
    if np.any((codes < 0) | (codes >= CODES)):
        raise MeasureError("a code lies outside 0 to 255")
    return codes


def reference_codes(codes, references):
    """Code of each recovery level before any overload.

    The samples at each level must agree within one code, which also
    catches codes read one sample off, as the levels change between them.
    """
    found = {}
    for sign, samples in references.items():
        values = codes[samples]
        if values.max() - values.min() > CODE_TOLERANCE:
            raise MeasureError(f"the {'positive' if sign > 0 else 'negative'} recovery level is "
                               f"not steady before the overloads: codes {values.tolist()}")
        found[sign] = int(np.median(values))
    expected = 2 * RECOVERY_LEVEL * FULL_SCALE / 2 * CODES / FULL_SCALE
    span = found[1] - found[-1]
    if abs(span - expected) > REFERENCE_SPAN_TOLERANCE:
        raise MeasureError(f"the recovery levels read {found[1]} and {found[-1]}, "
                           f"{span} codes apart against {expected:.0f}")
    return found


def recovery(after, reference):
    """First sample after an overload from which every code is correct.

    A code is correct within one code of the reference. A count of
    len(after) + 1 means that the last sample held was still wrong.
    """
    if len(after) == 0:
        raise MeasureError("no samples after the overload")
    good = [abs(int(code) - reference) <= CODE_TOLERANCE for code in after]
    first = len(after) + 1
    while first > 1 and good[first - 2]:
        first -= 1
    return first


# --------------------------------------------------------------------------
#  Results
# --------------------------------------------------------------------------

def results(folder, schedule):
    """One record for each case, from codes.txt and the peaks files."""
    codes = sample_codes(read_code_lines(folder), len(schedule["levels"]))
    references = reference_codes(codes, schedule["references"])
    records = []
    for number, case in enumerate(schedule["cases"]):
        first = case["first"]
        overloaded = codes[first:first + OVERLOAD_SAMPLES]
        after = codes[first + OVERLOAD_SAMPLES:first + OVERLOAD_SAMPLES + RECOVERY_SAMPLES]
        reference = references[-case["sign"]]
        record = {
            "amplitude": case["amplitude"],
            "sign": case["sign"],
            "overload_codes": overloaded.tolist(),
            "recovery_codes": after.tolist(),
            "reference_code": reference,
            "recovery_samples": recovery(after, reference),
        }
        record.update(case_peaks(os.path.join(folder, f"peaks_{number:02d}.txt")))
        records.append(record)
    return references, records


def summary(records):
    """Figures at full scale, the worst of the sweep and the largest amplitude that holds the limit."""
    full = [record for record in records if record["amplitude"] == 1.0]
    if {record["sign"] for record in full} != {1, -1}:
        raise MeasureError("the sweep needs both signs at full scale")
    figures = {
        "full_scale_code_max": max(max(r["overload_codes"]) for r in full if r["sign"] > 0),
        "full_scale_code_min": min(min(r["overload_codes"]) for r in full if r["sign"] < 0),
        "full_scale_peak_v": max(r["net_v"] for r in full),
        "full_scale_gate_v": max(r["gate_v"] for r in full),
        "worst_recovery": max(r["recovery_samples"] for r in records),
        "worst_peak_v": max(r["net_v"] for r in records),
    }
    figures["held_amplitude"] = held_amplitude(records, "net_v")
    figures["held_gate_amplitude"] = held_amplitude(records, "gate_v")
    return figures


def held_amplitude(records, key):
    """Largest amplitude at which, and below which, no case of either sign passes the limit."""
    held = None
    for amplitude in sorted({record["amplitude"] for record in records}):
        if any(r[key] > PEAK_LIMIT_V for r in records if r["amplitude"] == amplitude):
            break
        held = amplitude
    return held


def commit():
    described = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                               capture_output=True, text=True)
    if described.returncode != 0:
        raise MeasureError(f"git describe failed: {described.stderr.strip()}")
    return described.stdout.strip()


def main():
    parser = argparse.ArgumentParser(description="whole-converter overload sweep")
    parser.add_argument("--amplitudes", default=":".join(f"{value:g}" for value in SWEEP))
    arguments = parser.parse_args()
    sweep = amplitudes(arguments.amplitudes)
    folder = run_folder()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    revision = commit()

    sample_gain, fitted, flash_step = calibrate(folder, vdd)
    compile_logic(folder)

    schedule = plan(sweep)
    # signoff's minutes bound the run, as its length follows the sweep
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    output = simulate(folder, "overload", overload_deck(schedule))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    references, records = results(folder, schedule)
    figures = summary(records)
    record = {
        "corner": corner,
        "vdd": vdd,
        "commit": revision,
        "sample_gain": sample_gain,
        "stage_gain": fitted["gain"],
        "flash_step": flash_step,
        "references": {"positive": references[1], "negative": references[-1]},
        "recovery_level": RECOVERY_LEVEL,
        "overload_samples": OVERLOAD_SAMPLES,
        "recovery_samples": RECOVERY_SAMPLES,
        "cpu_s": cpu,
        "timepoints": figure(output, "Transient timepoints"),
        "periods": round(stop_time(schedule) / PERIOD, 2),
        "figures": figures,
        "cases": records,
    }
    with open(os.path.join(folder, "overload.json"), "w") as handle:
        json.dump(record, handle, indent=1)

    for case in records:
        print(f"{case['amplitude']:.2f} {'+' if case['sign'] > 0 else '-'} "
              f"highest {case['net']} {case['net_v']:.3f} V, gate {case['gate']} {case['gate_v']:.3f} V, "
              f"codes {case['overload_codes']} then {case['recovery_codes']}, "
              f"recovery {case['recovery_samples']}")
    for name, nets in (("held_amplitude", "net"), ("held_gate_amplitude", "gate")):
        if figures[name] is None:
            print(f"no amplitude of the sweep holds every {nets} at {PEAK_LIMIT_V} V")
        else:
            emit(name, figures[name])
    for name in ("full_scale_code_max", "full_scale_code_min", "full_scale_peak_v", "full_scale_gate_v",
                 "worst_peak_v"):
        emit(name, figures[name])
    emit("worst_recovery_samples", figures["worst_recovery"])
    emit("cpu_s", cpu)
    emit("timepoints", record["timepoints"])


if __name__ == "__main__":
    main_guard(main)
