# ==========================================================================
#  overload.py   document of the overload sweep runs
# ==========================================================================
import argparse
import json
import sys
import textwrap
import tomllib
from pathlib import Path

PEAK_LIMIT_V = 1.95
RECOVERY_GOAL = 2
FIELDS = ("corner", "commit", "cases", "figures", "references", "recovery_level", "recovery_samples",
          "overload_samples", "cpu_s", "timepoints", "periods")
FIGURES = ("held_amplitude", "held_gate_amplitude", "full_scale_code_min", "full_scale_code_max",
           "full_scale_gate_v", "worst_peak_v", "worst_recovery")


FAILED = "failed"


class TableError(RuntimeError):
    pass


def corners_of(config):
    """Corner names of a configuration and the files it includes."""
    names = []
    pending = [Path(config)]
    while pending:
        path = pending.pop(0)
        if not path.is_file():
            raise TableError(f"{path}: no such file")
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        names += [corner["name"] for corner in data.get("corner", [])]
        if "include" in data:
            pending.append(Path(data["include"]))
    if not names:
        raise TableError(f"{config}: no corners")
    return names


def run_of(folder):
    """The record that the bench wrote, None where the corner has no run and FAILED where it stopped."""
    path = Path(folder) / "overload.json"
    if not Path(folder).is_dir():
        return None
    if not path.is_file():
        return FAILED
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: unreadable ({error})") from None
    missing = [field for field in FIELDS if field not in record]
    if not missing:
        missing = [name for name in FIGURES if name not in record["figures"]]
    if missing or not record["cases"]:
        raise TableError(f"{path}: no {', '.join(missing) or 'cases'}")
    return record


def sign_name(sign):
    return "positive" if sign > 0 else "negative"


def amplitude_text(value):
    return "none of the sweep" if value is None else f"{value:.2f}"


def listed(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def amplitudes_text(cases):
    values = sorted({case["amplitude"] for case in cases})
    steps = {round(later - earlier, 4) for earlier, later in zip(values, values[1:])}
    if len(values) > 2 and len(steps) == 1:
        return f"the amplitudes from {values[0]:.2f} to {values[-1]:.2f} in steps of {steps.pop():.2f}"
    return "the amplitudes " + listed([f"{value:.2f}" for value in values])


def misses(corner, run):
    lines = []
    figures = run["figures"]
    if figures["full_scale_code_max"] != 255 or figures["full_scale_code_min"] != 0:
        lines.append(f"At {corner} the full-scale cases reach codes {figures['full_scale_code_min']} "
                     f"and {figures['full_scale_code_max']}, not 0 and 255.")
    over = [case for case in run["cases"] if case["net_v"] > PEAK_LIMIT_V]
    if over:
        top = max(over, key=lambda case: case["net_v"])
        first = min(over, key=lambda case: (case["amplitude"], -case["sign"]))
        lines.append(f"At {corner} a net passes {PEAK_LIMIT_V} V in {len(over)} of {len(run['cases'])} cases, "
                     f"first at amplitude {first['amplitude']:.2f} ({sign_name(first['sign'])}, "
                     f"{first['net_v']:.3f} V on the {first['net_name']}) and highest at amplitude "
                     f"{top['amplitude']:.2f} ({sign_name(top['sign'])}, {top['net_v']:.3f} V on the "
                     f"{top['net_name']}).")
    for case in run["cases"]:
        if case["recovery_samples"] > RECOVERY_GOAL:
            count = case["recovery_samples"]
            said = (f"is still wrong after the {count - 1} samples held" if count > run["recovery_samples"]
                    else f"takes {count} samples to recover")
            lines.append(f"At {corner} and amplitude {case['amplitude']:.2f} ({sign_name(case['sign'])}) "
                         f"the code {said}, against the goal of {RECOVERY_GOAL}.")
    return lines


def rating_table(corners, runs):
    lines = paragraph(
        "The table below gives the figures of each corner. The largest amplitude under "
        f"{PEAK_LIMIT_V} V is the largest at which no watched net passes {PEAK_LIMIT_V} V, at it and at "
        "every smaller amplitude, for both signs. The gate column counts the follower gates of the "
        "S/H and the stages alone.")
    lines += [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Run",
        f"     - Largest amplitude, every net under {PEAK_LIMIT_V} V",
        f"     - Largest amplitude, every gate under {PEAK_LIMIT_V} V",
        "     - Codes at full scale",
        "     - Highest gate at full scale, V",
        "     - Highest net of the sweep, V",
        "     - Worst recovery, samples",
    ]
    for corner in corners:
        run = runs.get(corner)
        lines.append(f"   * - {corner}")
        if run is None or run == FAILED:
            lines += ["     - not run" if run is None else "     - failed"] + ["     -"] * 6
            continue
        figures = run["figures"]
        lines += [
            f"     - commit {run['commit']}",
            f"     - {amplitude_text(figures['held_amplitude'])}",
            f"     - {amplitude_text(figures['held_gate_amplitude'])}",
            f"     - {figures['full_scale_code_min']} to {figures['full_scale_code_max']}",
            f"     - {figures['full_scale_gate_v']:.3f}",
            f"     - {figures['worst_peak_v']:.3f}",
            f"     - {figures['worst_recovery']}",
        ]
    return lines


def case_table(corner, run):
    references = run["references"]
    lines = paragraph(
        f"The run at {corner} on commit {run['commit']} took {run['cpu_s']:.0f} s of CPU time on one "
        f"thread for {run['periods']:.0f} periods ({run['timepoints']:.0f} timepoints). Its recovery "
        f"levels read codes {references['positive']} and {references['negative']} before the first "
        "overload. The table below gives each case.")
    lines += [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Amplitude",
        "     - Sign",
        "     - Highest net",
        "     - V",
        "     - Highest gate",
        "     - V",
        "     - Codes overloaded",
        "     - Codes after",
        "     - Recovery",
    ]
    for case in run["cases"]:
        lines += [
            f"   * - {case['amplitude']:.2f}",
            f"     - {sign_name(case['sign'])}",
            f"     - {case['net_name']}",
            f"     - {case['net_v']:.3f}",
            f"     - {case['gate_name']}",
            f"     - {case['gate_v']:.3f}",
            f"     - {' '.join(str(code) for code in case['overload_codes'])}",
            f"     - {' '.join(str(code) for code in case['recovery_codes'])}",
            f"     - {case['recovery_samples']}",
        ]
    return lines


def title(text, rule):
    return [text, rule * len(text), ""]


def paragraph(text):
    return textwrap.wrap(text, width=76) + [""]


def render(corners, runs):
    done = [corner for corner in corners if runs.get(corner) not in (None, FAILED)]
    failed = [corner for corner in corners if runs.get(corner) == FAILED]
    skipped = [corner for corner in corners if corner not in runs]
    if not done:
        raise TableError("no corner has a finished run")
    first = runs[done[0]]
    commits = sorted({runs[corner]["commit"] for corner in done})
    lines = [
        ".. ==========================================================================",
        "..  overload.rst   whole-converter overload sweep",
        ".. ==========================================================================",
        "",
        ".. Generated by design/overload.py from `make overload`; do not edit.",
        "",
        "==============",
        "Overload sweep",
        "==============",
        "",
    ]
    lines += title("1. Sweep", "=")
    lines += paragraph(
        "The whole converter (clock generator, bias, S/H, six slices and the flash, with the "
        "correction logic in Icarus) converts held levels fed through 50 ohm a side about the "
        "0.45 V input common mode, with 100 ps edges. Each case holds an overload of one sign for "
        f"{first['overload_samples']} samples and then the recovery level, {first['recovery_level']:g} "
        f"of full scale with the other sign, for {first['recovery_samples']} samples. The amplitude "
        "is given in units of full scale (1.0 Vpp differential), and the sweep takes "
        f"{amplitudes_text(first['cases'])}, each amplitude with both signs. The weights come "
        "from the adc bench's block runs at the same corner. Each level starts 2 ns into the "
        "S/H's track phase, so no held sample sees an input edge.")
    lines += paragraph(
        "A code is correct when it lies within one code of the code that the same recovery level "
        "gave in the three samples before the first overload. The recovery is the first sample "
        "after the overload from which every code of the case is correct, so 1 means that no code "
        "was wrong. A recovery one greater than the samples held means that the last of them was "
        "still wrong. The highest net is the highest voltage from the case's first overloaded "
        "level to the next case's, over the follower gates of the S/H and of every stage, the "
        "stages' stack nodes, the S/H and stage outputs, the stage and flash decisions and the "
        f"supply. The limit on every net is {PEAK_LIMIT_V} V, and the design review's recovery "
        f"goal is {RECOVERY_GOAL} samples.")
    text = ("Every figure comes from the transistor-level converter with the extracted stage "
            "(C only) and the other blocks as schematics, run by signoff sim of "
            f"design/overload.toml on commit {listed(commits)} at {listed(done)}.")
    if failed:
        text += f" The run at {listed(failed)} stopped without results, and its log is in its run folder."
    if skipped:
        text += f" No run was made at {listed(skipped)}."
    lines += paragraph(text)
    lines += title("2. Rating", "=")
    lines += rating_table(corners, runs)
    lines.append("")
    for number, corner in enumerate(done, 3):
        lines += title(f"{number}. Cases at {corner}", "=")
        lines += case_table(corner, runs[corner])
        lines.append("")
    found = [f"The run at {corner} stopped without results." for corner in failed]
    found += [line for corner in done for line in misses(corner, runs[corner])]
    lines += title(f"{len(done) + 3}. Misses", "=")
    if found:
        lines += paragraph("The sweep missed the following limits and goals.")
        for line in found:
            lines += textwrap.wrap(line, width=76, initial_indent="- ", subsequent_indent="  ")
    else:
        lines.append("The corners run met every limit and goal of the sweep.")
    return "\n".join(lines).rstrip("\n") + "\n"


def main():
    parser = argparse.ArgumentParser(description="document of the overload sweep")
    parser.add_argument("--config", default="design/overload.toml")
    parser.add_argument("--runs", default="build/overload/spec/overload")
    parser.add_argument("--out", default="doc/overload.rst")
    arguments = parser.parse_args()
    try:
        corners = corners_of(arguments.config)
        runs = {}
        for corner in corners:
            run = run_of(Path(arguments.runs) / corner)
            if run is not None:
                runs[corner] = run
        text = render(corners, runs)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    Path(arguments.out).write_text(text)


if __name__ == "__main__":
    main()
