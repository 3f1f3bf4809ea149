# ==========================================================================
#  budget.py   error budget and the monotonic weight trade
# ==========================================================================

import argparse
import json
import math
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
FULL_SCALE = 1.0
CODES = 256
MIDDLE_CODE = (CODES - 1) / 2
LEVEL_DBFS = -0.5
STAGES = 6
FLASH_COMPARATORS = 7
SEEDS = 300

SIGNAL_V2 = (FULL_SCALE / 2 * 10 ** (LEVEL_DBFS / 20)) ** 2 / 2

# planning figures, closed at the lowest corner gain
PLAN = {
    "sample_gain":              0.93,
    "stage_gain":               1.85,
    "flash_step_v":             0.125,
    "sample_cap_f":             200e-15,
    "stage_cap_f":              400e-15,
    "temperature_c":            70.0,
    "follower_noise_v2":        4.0e-9,
    "linearity_pct":            0.1,
    "sha_hd3_dbc":              -60.0,
    "settling_error_pct":       0.1,
    "memory_pct":               0.1,
    "weight_error_v2":          0.05e-6,
    "comparator_sigma_v":       0.010,
    "stage_offset_v2":          0.02e-6,
    "stage_comparator_sigma_v": 0.010,
    "stage_offset_v":           0.0,
}

# behavioural pipeline
OLD_STEP_RATIO = 3.36
FRACTION_BITS = 6
CALIBRATION_POINTS = 1 << 16
SINE_POINTS = 4096
SINE_BIN = 2003
SINE_PHASE = 0.3
OFFSET_SEED = 2027
PERCENTILE = 10
ROW_SNDR_DB = 46.0

METADATA = ("comment", "estimated")

# budget terms that the behavioural pipeline holds in its own error
PIPELINE_TERMS = (
    "output rounding to 8 bits",
    "back-end quantization",
    "flash unredundant offset",
    "weight error",
    "stage comparator offset",
)


# --------------------------------------------------------------------------
#  Terms
# --------------------------------------------------------------------------

def chain_gains(figures):
    """Gain from the input to each stage input, S/H first."""
    gains = figures.get("stage_gains") or [figures["stage_gain"]] * STAGES
    return figures["sample_gain"] * np.concatenate([[1.0], np.cumprod(gains)])


def flash_offset_power(figures, seeds=SEEDS):
    """Added error power at the flash input for random threshold offsets."""
    step = figures["flash_step_v"]
    sigma = figures["comparator_sigma_v"]
    residue = np.linspace(-4 * step, 4 * step, 4001)[1:-1]
    ideal = (np.arange(FLASH_COMPARATORS) - 3) * step
    levels = (np.arange(FLASH_COMPARATORS + 1) - 3.5) * step
    floor = np.mean((levels[np.searchsorted(ideal, residue)] - residue) ** 2)
    generator = np.random.default_rng(2026)
    added = []
    for _ in range(seeds):
        thresholds = np.sort(ideal + generator.normal(0.0, sigma, FLASH_COMPARATORS))
        codes = np.searchsorted(thresholds, residue)
        added.append(np.mean((levels[codes] - residue) ** 2) - floor)
    return np.array(added)


def terms(figures):
    gains = chain_gains(figures)
    back_end = gains[-1]
    first = gains[1]
    kelvin = figures["temperature_c"] + 273.15
    thermal = 2 * BOLTZMANN * kelvin / figures["sample_cap_f"] / figures["sample_gain"] ** 2
    thermal += sum(2 * BOLTZMANN * kelvin / figures["stage_cap_f"] / gain ** 2 for gain in gains[1:-1])
    thermal += sum(figures["follower_noise_v2"] / gain ** 2 for gain in gains[1:])

    # a residue bow of the row's size at stage 1, mostly third order
    bow = figures["linearity_pct"] / 100 * FULL_SCALE / first
    hd3 = 10 ** (figures["sha_hd3_dbc"] / 20) * np.sqrt(2 * SIGNAL_V2)
    nonlinearity = bow ** 2 / 8 + hd3 ** 2 / 2

    residue_rms = FULL_SCALE / 2 / np.sqrt(3)
    settling = (figures["settling_error_pct"] / 100 * residue_rms / first) ** 2 / 2
    memory = (figures["memory_pct"] / 100 * residue_rms / first) ** 2

    offsets = flash_offset_power(figures)
    flash = FLASH_COMPARATORS / 8 * figures["comparator_sigma_v"] ** 2 / back_end ** 2

    return {
        "output rounding to 8 bits":   (FULL_SCALE / CODES) ** 2 / 12,
        "back-end quantization":       (figures["flash_step_v"] / back_end) ** 2 / 12,
        "kT/C and follower noise":     thermal,
        "follower and S/H nonlinearity": nonlinearity,
        "incomplete settling":         settling,
        "flash unredundant offset":    flash,
        "residue memory":              memory,
        "weight error":                figures["weight_error_v2"],
        "stage comparator offset":     figures["stage_offset_v2"],
    }, offsets / back_end ** 2


def sndr(total_v2):
    return 10 * np.log10(SIGNAL_V2 / total_v2)


def error_power(sndr_db):
    """Input-referred error power that gives sndr_db at the budget's level."""
    return SIGNAL_V2 / 10 ** (np.asarray(sndr_db) / 10)


# --------------------------------------------------------------------------
#  Figures
# --------------------------------------------------------------------------

def checked(corner, figures):
    """Figures of one corner with every value a finite number or list of them."""
    if not isinstance(figures, dict):
        raise ValueError(f"{corner}: figures are not a table")
    values = {}
    for name, value in figures.items():
        if name in METADATA:
            continue
        items = value if isinstance(value, list) else [value]
        if not items or not all(isinstance(item, (int, float)) and not isinstance(item, bool)
                                and math.isfinite(item) for item in items):
            raise ValueError(f"{corner}: {name} is not a finite number")
        values[name] = value
    estimated = figures.get("estimated", [])
    if not isinstance(estimated, list) or not set(estimated) <= set(values):
        raise ValueError(f"{corner}: estimated names a figure that is not given")
    return values


def read_corners(path):
    with open(path) as handle:
        corners = json.load(handle)
    if not isinstance(corners, dict):
        raise ValueError(f"{path}: not a table of corners")
    corners = {name: figures for name, figures in corners.items() if name not in METADATA}
    if not corners:
        raise ValueError(f"{path}: no corner")
    return corners


# --------------------------------------------------------------------------
#  Behavioural pipeline
# --------------------------------------------------------------------------
# A stage's residue is G r - d S + c, with d from two comparators near
# plus and minus one flash step, and r0 = A vin. The flash counts its
# seven comparators near (k - 3) flash steps. A row of decision columns
# is [1, d1..d6, F], so a sum is columns @ weights.

def pipeline(figures, step_ratio=None):
    """Gains, steps and comparator spreads of one design at one corner.

    With step_ratio, the flash step is the last stage's step over that
    ratio instead of the figures' own flash step."""
    gains = figures.get("stage_gains") or [figures["stage_gain"]] * STAGES
    steps = figures.get("stage_steps_v") or [figures["stage_step_v"]] * STAGES
    offsets = figures.get("stage_offsets_v") or [figures["stage_offset_v"]] * STAGES
    if not len(gains) == len(steps) == len(offsets) == STAGES:
        raise ValueError(f"need {STAGES} stage gains, steps and offsets")
    design = {
        "sample_gain": float(figures["sample_gain"]),
        "gains":       np.array(gains, dtype=float),
        "steps":       np.array(steps, dtype=float),
        "offsets":     np.array(offsets, dtype=float),
        "flash_step":  float(steps[-1] / step_ratio if step_ratio else figures["flash_step_v"]),
        "stage_sigma": float(figures["stage_comparator_sigma_v"]),
        "flash_sigma": float(figures["comparator_sigma_v"]),
    }
    if design["sample_gain"] <= 0 or design["flash_step"] <= 0:
        raise ValueError("the S/H gain and the flash step must be positive")
    if np.any(design["gains"] <= 1) or np.any(design["steps"] <= 0):
        raise ValueError("stage gains must exceed 1 and steps be positive")
    if design["stage_sigma"] < 0 or design["flash_sigma"] < 0:
        raise ValueError("a comparator sigma is negative")
    return design


def comparator_draws(seeds, generator_seed=OFFSET_SEED):
    """Unit-sigma offsets of every comparator, one row a seed.

    Both designs take the same draws, so their figures pair seed by seed."""
    generator = np.random.default_rng(generator_seed)
    return {
        "high":  generator.standard_normal((seeds, STAGES)),
        "low":   generator.standard_normal((seeds, STAGES)),
        "flash": generator.standard_normal((seeds, FLASH_COMPARATORS)),
    }


def thresholds(design, draws, seed):
    step = design["flash_step"]
    ideal_flash = (np.arange(FLASH_COMPARATORS) - 3) * step
    return {
        "high":  step + design["stage_sigma"] * draws["high"][seed],
        "low":   -step + design["stage_sigma"] * draws["low"][seed],
        "flash": ideal_flash + design["flash_sigma"] * draws["flash"][seed],
    }


def convert(design, levels, vin):
    """Decision columns of each input, one sample at a time."""
    vin = np.asarray(vin, dtype=float)
    columns = np.empty((vin.size, STAGES + 2))
    columns[:, 0] = 1.0
    residue = design["sample_gain"] * vin
    for stage in range(STAGES):
        decision = (residue > levels["high"][stage]).astype(float) + (residue > levels["low"][stage]) - 1
        columns[:, stage + 1] = decision
        residue = design["gains"][stage] * residue - decision * design["steps"][stage] + design["offsets"][stage]
    columns[:, -1] = np.searchsorted(np.sort(levels["flash"]), residue)
    return columns


def split(edges, slope, intercept, columns, cut):
    """Intervals split where the residue slope * vin + intercept crosses cut."""
    crossing = (cut - intercept) / slope
    inside = (crossing > edges[:-1]) & (crossing < edges[1:])
    repeat = 1 + inside.astype(int)
    edges = np.sort(np.concatenate([edges, crossing[inside]]))
    return edges, np.repeat(slope, repeat), np.repeat(intercept, repeat), np.repeat(columns, repeat, axis=0)


def transfer(design, levels):
    """Input intervals over full scale in which no decision changes.

    Inside an interval every residue is linear in the input, so each
    comparator's crossing is found exactly. The intervals are the limit
    of an infinitely fine ramp. Returns their edges and their columns."""
    edges = np.array([-FULL_SCALE / 2, FULL_SCALE / 2])
    slope = np.array([design["sample_gain"]])
    intercept = np.zeros(1)
    columns = np.ones((1, 1))
    for stage in range(STAGES):
        for cut in (levels["low"][stage], levels["high"][stage]):
            edges, slope, intercept, columns = split(edges, slope, intercept, columns, cut)
        middle = slope * (edges[:-1] + edges[1:]) / 2 + intercept
        decision = (middle > levels["high"][stage]).astype(float) + (middle > levels["low"][stage]) - 1
        columns = np.column_stack([columns, decision])
        intercept = design["gains"][stage] * intercept - decision * design["steps"][stage] + design["offsets"][stage]
        slope = design["gains"][stage] * slope

    flash = np.sort(levels["flash"])
    for cut in flash:
        edges, slope, intercept, columns = split(edges, slope, intercept, columns, cut)
    middle = slope * (edges[:-1] + edges[1:]) / 2 + intercept
    return edges, np.column_stack([columns, np.searchsorted(flash, middle)])


def lookup(edges, columns, vin):
    """Columns of the intervals that hold each input."""
    index = np.searchsorted(edges, vin, side="right") - 1
    return columns[np.clip(index, 0, columns.shape[0] - 1)]


def exact_weights(design):
    """w0..w6 and wf in output LSBs from the gains and steps, as measure/weights.py forms them."""
    lsb_per_volt = CODES / FULL_SCALE
    cumulative = design["sample_gain"] * np.cumprod(design["gains"])
    stage_weights = lsb_per_volt * design["steps"] / cumulative
    flash_weight = lsb_per_volt * design["flash_step"] / cumulative[-1]
    offset = lsb_per_volt * np.sum(design["offsets"] / cumulative)
    w0 = MIDDLE_CODE - FLASH_COMPARATORS / 2 * flash_weight - offset
    return np.array([w0, *stage_weights, flash_weight])


# --------------------------------------------------------------------------
#  Weights from a slow ramp
# --------------------------------------------------------------------------
# The ramp holds points at the centres of equal slices of full scale, and
# each is aimed at the ideal code 127.5 + 256 vin, whose 127 to 128
# transition lies at zero as in measure/weights.py.

def ramp(points):
    return FULL_SCALE * ((np.arange(points) + 0.5) / points - 0.5)


def ideal_code(vin):
    return MIDDLE_CODE + CODES / FULL_SCALE * np.asarray(vin)


def ramp_counts(edges, points):
    """Ramp points in each interval, and the sum of their inputs."""
    first = np.ceil((edges / FULL_SCALE + 0.5) * points - 0.5)
    first = np.clip(first, 0, points)
    counts = np.diff(first)
    index_sums = (first[:-1] + first[1:] - 1) * counts / 2
    input_sums = FULL_SCALE * ((index_sums + counts / 2) / points - counts / 2)
    return counts, input_sums


def normal_equations(columns, counts, input_sums):
    """Least-squares normal equations of the ramp, per point."""
    total = counts.sum()
    if total < columns.shape[1]:
        raise ValueError(f"{int(total)} ramp points are too few to fit {columns.shape[1]} weights")
    matrix = (columns * (counts / total)[:, None]).T @ columns
    target = columns.T @ ((MIDDLE_CODE * counts + CODES / FULL_SCALE * input_sums) / total)
    if np.linalg.cond(matrix) > 1e12:
        raise ValueError("the ramp leaves a decision constant, so a weight is undefined")
    return matrix, target


def fitted_weights(matrix, target):
    """Unconstrained least squares against the known ramp."""
    return np.linalg.solve(matrix, target)


def distinct_rows(changes):
    changes = changes[np.any(changes != 0, axis=1)]
    keys = np.zeros(changes.shape[0], dtype=np.int64)
    for column in np.rint(changes.T).astype(np.int64):
        keys = keys * 32 + column + 16
    _, first = np.unique(keys, return_index=True)
    return changes[np.sort(first)]


def ramp_transitions(columns, counts):
    """Distinct changes of the columns between neighbouring ramp points."""
    sampled = columns[counts > 0]
    if sampled.shape[0] < 2:
        raise ValueError("the ramp never changes a decision")
    return distinct_rows(np.diff(sampled, axis=0))


def nonnegative_least_squares(matrix, target, tolerance=1e-12):
    """Lawson and Hanson's active-set solution of min |Ax - b| with x >= 0."""
    columns = matrix.shape[1]
    solution = np.zeros(columns)
    passive = np.zeros(columns, dtype=bool)
    for _ in range(10 * columns + 50):
        gradient = matrix.T @ (target - matrix @ solution)
        candidates = ~passive & (gradient > tolerance)
        if not candidates.any():
            return solution
        passive[np.argmax(np.where(candidates, gradient, -np.inf))] = True
        while True:
            trial = np.zeros(columns)
            trial[passive] = np.linalg.lstsq(matrix[:, passive], target, rcond=None)[0]
            if np.all(trial[passive] > 0):
                solution = trial
                break
            blocked = passive & (trial <= 0)
            fraction = np.min(solution[blocked] / (solution[blocked] - trial[blocked]))
            solution = solution + fraction * (trial - solution)
            passive &= solution > tolerance
    raise ValueError("the constrained fit did not converge")


def bounds_of(rows):
    # half a word step for each unit of the row, so rounding to words keeps it
    return np.abs(rows).sum(axis=1) / 2 ** (FRACTION_BITS + 1)


def monotonic_weights(matrix, target, rows):
    """Least squares in which no transition of rows lowers the sum.

    A row is the change of the columns across one transition, so
    rows @ w >= 0 keeps the sum from falling there. The fit is solved in
    its least-distance form with nonnegative least squares (Lawson and
    Hanson, Solving Least Squares Problems, chapter 23)."""
    free = np.linalg.solve(matrix, target)
    bounds = bounds_of(rows)
    if np.all(rows @ free >= bounds):
        return free
    inverse = np.linalg.inv(np.linalg.cholesky(matrix).T)
    norms = np.linalg.norm(rows, axis=1)
    distance_rows = rows @ inverse / norms[:, None]
    distance_bounds = (bounds - rows @ free) / norms
    stacked = np.vstack([distance_rows.T, distance_bounds])
    unit = np.zeros(stacked.shape[0])
    unit[-1] = 1.0
    remainder = stacked @ nonnegative_least_squares(stacked, unit) - unit
    if remainder[-1] > -1e-9:
        raise ValueError("no weights keep every transition from falling")
    weights = free + inverse @ (-remainder[:-1] / remainder[-1])
    if np.any(rows @ weights < bounds - 1e-9):
        raise ValueError("the constrained fit missed a bound")
    return weights


def words(weights):
    """Weights in 2^-6 LSB, as the correction logic holds them."""
    return np.round(np.asarray(weights) * 2 ** FRACTION_BITS)


def binding(rows, weights, tolerance=1e-6):
    return rows[rows @ weights < bounds_of(rows) + tolerance]


def describe(row):
    """A transition's bound written as, for example, w3 >= 2 w4 - wf."""
    names = [f"w{stage}" for stage in range(STAGES + 1)] + ["wf"]
    row = np.rint(row).astype(int)
    lead = next((index for index in range(1, len(row)) if row[index]), None)
    if lead is None:
        raise ValueError("a transition changes no decision")

    def term(value, name):
        return name if abs(value) == 1 else f"{abs(value)} {name}"

    values = -row * np.sign(row[lead])
    right = " ".join(f"{'-' if values[index] < 0 else '+'} {term(values[index], names[index])}"
                     for index in range(lead + 1, len(row)) if values[index])
    right = right.removeprefix("+ ") or "0"
    if right.startswith("- "):
        right = "-" + right[2:]
    relation = ">=" if row[lead] > 0 else "<="
    return f"{term(row[lead], names[lead])} {relation} {right}"


# --------------------------------------------------------------------------
#  Figures of one set of weights
# --------------------------------------------------------------------------

def codes_of(sums):
    """Rounded and clamped codes from sums in words, as adc_correct forms them."""
    rounded = np.floor((sums + 2 ** (FRACTION_BITS - 1)) / 2 ** FRACTION_BITS)
    return np.clip(rounded, 0, CODES - 1)


def stage_of(changes):
    """First stage whose decision changes, STAGES + 1 for the flash alone."""
    moved = changes[:, 1:STAGES + 1] != 0
    return np.where(moved.any(axis=1), np.argmax(moved, axis=1) + 1, STAGES + 1)


def transfer_figures(columns, word_list):
    """Reversals of the sum and of the code, by stage, and missing codes."""
    sums = columns @ word_list
    codes = codes_of(sums)
    steps = np.diff(sums)
    falls = steps < 0
    changes = np.diff(columns, axis=0)[falls]
    return {
        "sum_reversals":  int(np.count_nonzero(falls)),
        "code_reversals": int(np.count_nonzero(np.diff(codes) < 0)),
        "missing_codes":  int(np.count_nonzero(np.bincount(codes.astype(int), minlength=CODES) == 0)),
        "largest_fall":   float(max(0.0, -steps.min(initial=0.0)) / 2 ** FRACTION_BITS),
        "by_stage":       np.bincount(stage_of(changes), minlength=STAGES + 2)[1:],
    }


def sine():
    index = np.arange(SINE_POINTS)
    amplitude = FULL_SCALE / 2 * 10 ** (LEVEL_DBFS / 20)
    return amplitude * np.sin(2 * np.pi * SINE_BIN * (index + SINE_PHASE) / SINE_POINTS)


def sine_sndr(codes):
    """SNDR of a coherent record with its tone at SINE_BIN, in dB."""
    codes = np.asarray(codes, dtype=float)
    if codes.size != SINE_POINTS or not np.all(np.isfinite(codes)):
        raise ValueError(f"need {SINE_POINTS} finite codes")
    power = np.abs(np.fft.rfft(codes)) ** 2
    signal = power[SINE_BIN]
    power[[0, SINE_BIN]] = 0.0
    if signal <= 0 or power.sum() <= 0:
        raise ValueError("the record holds no signal or no error")
    return 10 * np.log10(signal / power.sum())


# --------------------------------------------------------------------------
#  Monte Carlo over comparator offsets
# --------------------------------------------------------------------------

WEIGHT_SETS = ("exact", "fitted", "last stage", "monotonic")


def monte_carlo(design, draws, seeds, points=CALIBRATION_POINTS):
    """Per-seed figures of four weight sets, and the bounds that bind.

    exact takes the weights from the gains and steps, fitted is least
    squares on a slow ramp of points, last stage adds the bounds of stage
    6's transitions alone, and monotonic adds every transition of the
    exact transfer. ramp_left counts the reversals that remain when the
    bounds come only from transitions that the slow ramp sees."""
    record = sine()
    results = {name: [] for name in WEIGHT_SETS}
    bounds, ramp_left = [], []
    for seed in range(seeds):
        levels = thresholds(design, draws, seed)
        edges, columns = transfer(design, levels)
        counts, input_sums = ramp_counts(edges, points)
        matrix, target = normal_equations(columns, counts, input_sums)
        rows = distinct_rows(np.diff(columns, axis=0))
        last = rows[stage_of(rows) >= STAGES]
        chosen = {
            "exact":      exact_weights(design),
            "fitted":     fitted_weights(matrix, target),
            "last stage": monotonic_weights(matrix, target, last),
            "monotonic":  monotonic_weights(matrix, target, rows),
        }
        record_columns = lookup(edges, columns, record)
        for name, weights in chosen.items():
            word_list = words(weights)
            figures = transfer_figures(columns, word_list)
            figures["sndr_db"] = sine_sndr(codes_of(record_columns @ word_list))
            figures["weights"] = weights
            results[name].append(figures)
        bounds.append({describe(row) for row in binding(rows, chosen["monotonic"])})
        seen = monotonic_weights(matrix, target, ramp_transitions(columns, counts))
        ramp_left.append(transfer_figures(columns, words(seen))["sum_reversals"])
    return results, bounds, np.array(ramp_left)


# --------------------------------------------------------------------------
#  Report
# --------------------------------------------------------------------------

def report(name, figures, estimated=()):
    budget, offsets = terms(figures)
    total = sum(budget.values())
    print(f"{name}: stage gain {min(chain_gains(figures)[1:] / chain_gains(figures)[:-1]):.3f}"
          f", S/H gain {figures['sample_gain']:.3f}")
    if estimated:
        print(f"  estimated: {', '.join(estimated)}")
    print(f"  {'term':32s} {'mV2':>8s}")
    for term, value in budget.items():
        print(f"  {term:32s} {value * 1e6:8.3f}")
    print(f"  {'total':32s} {total * 1e6:8.3f}")
    print(f"  predicted SNDR {sndr(total):.2f} dB")
    print(f"  flash offsets over {offsets.size} seeds: mean {offsets.mean() * 1e6:.3f} mV2,"
          f" 90th percentile {np.percentile(offsets, 90) * 1e6:.3f} mV2")
    worst = total - budget["flash unredundant offset"] + np.percentile(offsets, 90)
    print(f"  SNDR with 90th-percentile flash offsets {sndr(worst):.2f} dB")
    return sndr(total)


def summary(results):
    """Mean, 10th percentile and worst of each figure over the seeds."""
    def values(key):
        return np.array([figures[key] for figures in results], dtype=float)

    sndr_db = values("sndr_db")
    return {
        "sum_reversals":  (values("sum_reversals").mean(), values("sum_reversals").max()),
        "code_reversals": (values("code_reversals").mean(), values("code_reversals").max()),
        "missing_codes":  (values("missing_codes").mean(), values("missing_codes").max()),
        "sndr_db":        (sndr_db.mean(), np.percentile(sndr_db, PERCENTILE), sndr_db.min()),
        "error_v2":       error_power(sndr_db),
        "by_stage":       np.mean([figures["by_stage"][:STAGES] for figures in results], axis=0),
    }


def row(label, cells):
    print(f"    {label:50s}" + "".join(f"{cell:>24s}" for cell in cells))


TITLES = {
    "exact":      "exact weights",
    "fitted":     "least-squares weights",
    "last stage": "least squares, stage 6 bounded",
    "monotonic":  "least squares, every bound",
}


def pipeline_report(figures, draws, seeds):
    new = pipeline(figures)
    designs = {
        f"new, S6 = {new['steps'][-1] / new['flash_step']:.2f} steps": new,
        f"old, S6 = {OLD_STEP_RATIO:.2f} steps": pipeline(figures, OLD_STEP_RATIO),
    }
    runs = {name: monte_carlo(design, draws, seeds) for name, design in designs.items()}
    summaries = {name: {weights: summary(results[weights]) for weights in WEIGHT_SETS}
                 for name, (results, _, _) in runs.items()}

    print(f"  pipeline over {seeds} seeds, comparator sigma {figures['stage_comparator_sigma_v'] * 1e3:.2f} mV"
          f" in the stages and {figures['comparator_sigma_v'] * 1e3:.1f} mV in the flash")
    print(f"  weights fitted on a {CALIBRATION_POINTS}-point ramp, reversals counted on the exact transfer,"
          f" SNDR of a {SINE_POINTS}-point sine in bin {SINE_BIN} at {LEVEL_DBFS} dBFS")
    row("", designs)
    row("flash step, mV", [f"{design['flash_step'] * 1e3:.1f}" for design in designs.values()])
    for weights in WEIGHT_SETS:
        print(f"  {TITLES[weights]}")
        lines = {
            "sum reversals, mean and worst":  ("sum_reversals", "{:.1f} {:5.0f}"),
            "code reversals, mean and worst": ("code_reversals", "{:.1f} {:5.0f}"),
            "missing codes, mean and worst":  ("missing_codes", "{:.2f} {:5.0f}"),
            f"SNDR dB, mean, {PERCENTILE}th percentile, worst": ("sndr_db", "{:.2f} {:.2f} {:.2f}"),
        }
        for label, (key, form) in lines.items():
            row(label, [form.format(*summaries[name][weights][key]) for name in designs])

    print("  sum reversals by the first stage that changes, mean over seeds")
    print(f"    {'stage':50s}" + "".join(f"{stage:>6d}" for stage in range(1, STAGES + 1)))
    for weights in WEIGHT_SETS[:-1]:
        for name in designs:
            counts = "".join(f"{count:6.1f}" for count in summaries[name][weights]["by_stage"])
            print(f"    {TITLES[weights] + ', ' + name.split(',')[0]:50s}{counts}")

    print("  every bound: no transition of the exact transfer lowers the sum, so each stage")
    print("  weight is at least the fall of the back end that its own transition replaces")
    print("  cost of every bound")
    costs, left = [], []
    for name, (_, _, ramp_left) in runs.items():
        added = summaries[name]["monotonic"]["error_v2"] - summaries[name]["fitted"]["error_v2"]
        costs.append(f"{added.mean() * 1e6:.3f} {np.percentile(added, 100 - PERCENTILE) * 1e6:.3f}")
        left.append(f"{np.count_nonzero(ramp_left)} {ramp_left.sum():5d}")
    row(f"added error, mV2, mean and {100 - PERCENTILE}th percentile", costs)
    row("bounds from ramp steps, seeds and reversals left", left)

    for name, (_, bounds, _) in runs.items():
        tally = {}
        for seed_bounds in bounds:
            for bound in seed_bounds:
                tally[bound] = tally.get(bound, 0) + 1
        common = sorted(tally.items(), key=lambda item: (-item[1], item[0]))[:6]
        print(f"  bounds that bind most often, {name}, seeds of {seeds}")
        for bound, count in common:
            row(bound, [str(count)])

    budget, _ = terms(figures)
    others = sum(value for term, value in budget.items() if term not in PIPELINE_TERMS)
    print(f"  budget with the pipeline's error for {len(PIPELINE_TERMS)} of its terms,"
          f" {others * 1e6:.3f} mV2 of others")
    for weights in ("fitted", "monotonic"):
        cells, under = [], []
        for name in designs:
            error = summaries[name][weights]["error_v2"] + others
            cells.append(f"{sndr(error.mean()):.2f} {sndr(np.percentile(error, 100 - PERCENTILE)):.2f}")
            under.append(f"{np.count_nonzero(sndr(error) < ROW_SNDR_DB)}")
        print(f"  {TITLES[weights]}")
        row(f"SNDR dB, mean and {PERCENTILE}th percentile", cells)
        row(f"seeds under {ROW_SNDR_DB:.0f} dB", under)


def main():
    parser = argparse.ArgumentParser(description="error budget and monotonic weight trade of the converter")
    parser.add_argument("figures", nargs="?",
                        help="JSON of circuit figures by corner, merged over the plan")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="comparator offset draws")
    arguments = parser.parse_args()
    if arguments.seeds < 1:
        raise ValueError("need at least one seed")
    print(f"signal at {LEVEL_DBFS} dBFS: {SIGNAL_V2:.4f} V2,"
          f" 8-bit rounding alone gives {sndr((FULL_SCALE / CODES) ** 2 / 12):.1f} dB")
    if not arguments.figures:
        report("plan", PLAN)
        print("the pipeline needs a stage step, which the plan does not give")
        return
    draws = comparator_draws(arguments.seeds)
    for corner, figures in read_corners(arguments.figures).items():
        merged = {**PLAN, **checked(corner, figures)}
        print()
        report(corner, merged, figures.get("estimated", []))
        pipeline_report(merged, draws, arguments.seeds)


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, TypeError, ValueError, np.linalg.LinAlgError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
