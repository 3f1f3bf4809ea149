# ==========================================================================
#  test_budget.py   error budget and monotonic weights against known cases
# ==========================================================================

import json
import subprocess
import sys

import numpy as np
import pytest

from measure.weights import weights as measured_weights

sys.path.insert(0, "design")
import budget  # noqa: E402

IDEAL = {
    "sample_gain":              1.0,
    "stage_gain":               2.0,
    "stage_step_v":             0.5,
    "stage_offset_v":           0.0,
    "flash_step_v":             0.125,
    "stage_comparator_sigma_v": 0.0,
    "comparator_sigma_v":       0.0,
}

TT = {
    "sample_gain":              0.993,
    "stage_gain":               1.8836,
    "stage_step_v":             0.4596,
    "stage_offset_v":           0.0,
    "flash_step_v":             0.1149,
    "stage_comparator_sigma_v": 0.00868,
    "comparator_sigma_v":       0.0104,
}


def no_offsets(seeds=1):
    draws = budget.comparator_draws(seeds)
    return {name: np.zeros_like(values) for name, values in draws.items()}


def stage6_high_by(offset_v):
    """Stage 6's high comparator alone off its threshold."""
    draws = no_offsets()
    draws["high"][0, 5] = 1.0
    return draws, offset_v


def run(figures, draws, step_ratio=None, seeds=1):
    design = budget.pipeline(figures, step_ratio)
    results, bounds, ramp_left = budget.monte_carlo(design, draws, seeds)
    return design, results, bounds, ramp_left


def figures_of(design, draws, word_list):
    levels = budget.thresholds(design, draws, 0)
    edges, columns = budget.transfer(design, levels)
    figures = budget.transfer_figures(columns, word_list)
    record = budget.lookup(edges, columns, budget.sine())
    figures["sndr_db"] = budget.sine_sndr(budget.codes_of(record @ word_list))
    return figures


# --------------------------------------------------------------------------
#  Budget terms
# --------------------------------------------------------------------------

def test_plan_closes_near_46_db():
    terms, _ = budget.terms(budget.PLAN)
    assert terms["output rounding to 8 bits"] == pytest.approx((1 / 256) ** 2 / 12)
    assert terms["back-end quantization"] * 1e6 == pytest.approx(0.937, abs=0.005)
    assert 45.8 < budget.sndr(sum(terms.values())) < 46.8


def test_flash_offsets_follow_the_closed_form():
    figures = dict(budget.PLAN, comparator_sigma_v=0.02)
    added = budget.flash_offset_power(figures, seeds=300)
    closed_form = 7 / 8 * 0.02 ** 2
    assert added.mean() == pytest.approx(closed_form, rel=0.2)
    assert np.all(budget.flash_offset_power(dict(figures, comparator_sigma_v=0.0), seeds=3) == 0)


def test_lower_gain_costs_sndr_in_either_order():
    low = dict(budget.PLAN, stage_gains=[1.80, 1.95, 1.9, 1.9, 1.9, 1.9])
    high = dict(budget.PLAN, stage_gains=[1.95, 1.80, 1.9, 1.9, 1.9, 1.9])
    plan = budget.sndr(sum(budget.terms(budget.PLAN)[0].values()))
    better = budget.sndr(sum(budget.terms(dict(budget.PLAN, stage_gain=1.95))[0].values()))
    assert better > plan + 0.5
    low_terms, high_terms = budget.terms(low)[0], budget.terms(high)[0]
    assert low_terms["back-end quantization"] == pytest.approx(high_terms["back-end quantization"])


# --------------------------------------------------------------------------
#  Behavioural pipeline
# --------------------------------------------------------------------------

def test_ideal_pipeline_is_monotonic_with_ideal_weights():
    design, results, bounds, ramp_left = run(IDEAL, no_offsets())
    ideal = measured_weights(1.0, [2.0] * 6, [0.5] * 6, 0.125)
    assert budget.exact_weights(design) == pytest.approx(ideal)
    assert results["fitted"][0]["weights"] == pytest.approx(ideal, abs=1e-6)
    assert results["fitted"][0]["weights"][1:7] == pytest.approx([64, 32, 16, 8, 4, 2], abs=1e-6)
    for name in budget.WEIGHT_SETS:
        figures = results[name][0]
        assert figures["sum_reversals"] == figures["code_reversals"] == figures["missing_codes"] == 0
        assert figures["sndr_db"] == pytest.approx(49.4, abs=0.3)
    assert bounds == [set()] and ramp_left.sum() == 0


def test_transfer_matches_sample_by_sample_conversion():
    design = budget.pipeline(TT)
    draws = budget.comparator_draws(3)
    vin = budget.ramp(1 << 14)
    for seed in range(3):
        levels = budget.thresholds(design, draws, seed)
        edges, columns = budget.transfer(design, levels)
        assert np.array_equal(budget.lookup(edges, columns, vin), budget.convert(design, levels, vin))
        counts, input_sums = budget.ramp_counts(edges, vin.size)
        assert counts.sum() == vin.size and input_sums.sum() == pytest.approx(vin.sum(), abs=1e-9)
        fitted = budget.fitted_weights(*budget.normal_equations(columns, counts, input_sums))
        dense = np.linalg.lstsq(budget.convert(design, levels, vin), budget.ideal_code(vin), rcond=None)[0]
        assert fitted == pytest.approx(dense, abs=1e-9)


def test_step_of_336_flash_steps_reverses_and_the_bound_mends_it():
    draws, offset = stage6_high_by(0.011)
    figures = dict(IDEAL, stage_comparator_sigma_v=offset)
    _, results, bounds, _ = run(figures, draws, step_ratio=3.36)
    exact = results["exact"][0]
    assert exact["sum_reversals"] > 0 and exact["by_stage"][5] == exact["sum_reversals"]
    assert exact["largest_fall"] == pytest.approx(0.64 * 256 * 0.5 / 3.36 / 64, abs=0.03)
    assert results["last stage"][0]["by_stage"][5] == 0
    assert results["monotonic"][0]["sum_reversals"] == results["monotonic"][0]["code_reversals"] == 0
    assert "w6 >= 4 wf" in bounds[0]
    weights = results["monotonic"][0]["weights"]
    assert weights[6] >= 4 * weights[7]

    _, results, bounds, _ = run(figures, draws, step_ratio=None)
    assert results["exact"][0]["sum_reversals"] == 0 and bounds == [set()]


def test_halved_or_flipped_weight_is_caught():
    design = budget.pipeline(IDEAL)
    draws = no_offsets()
    good = budget.words(budget.exact_weights(design))
    clean = figures_of(design, draws, good)
    for index, factor in ((1, 0.5), (3, 0.5), (7, 0.5), (6, -1.0)):
        bad = good.copy()
        bad[index] = np.round(bad[index] * factor)
        figures = figures_of(design, draws, bad)
        assert figures["sum_reversals"] > 0 or figures["sndr_db"] < clean["sndr_db"] - 1, index
    halved = good.copy()
    halved[1] /= 2
    figures = figures_of(design, draws, halved)
    assert figures["sum_reversals"] > 0 and figures["largest_fall"] > 20
    assert figures["sndr_db"] < clean["sndr_db"] - 10


def test_bounds_remove_reversals_at_tt():
    draws = budget.comparator_draws(12)
    design, results, bounds, _ = run(TT, draws, seeds=12)
    fitted = budget.summary(results["fitted"])
    bounded = budget.summary(results["monotonic"])
    assert fitted["sum_reversals"][0] > 0
    assert bounded["sum_reversals"] == (0, 0) and bounded["code_reversals"] == (0, 0)
    assert np.all(bounded["error_v2"] >= fitted["error_v2"] - 1e-12)
    assert 46.0 < fitted["sndr_db"][0] < 49.4
    assert any(bounds)


def test_summary_picks_the_worst_in_either_order():
    first = {"sum_reversals": 3, "code_reversals": 0, "missing_codes": 2, "sndr_db": 47.0,
             "by_stage": np.zeros(budget.STAGES + 1)}
    second = {"sum_reversals": 9, "code_reversals": 4, "missing_codes": 0, "sndr_db": 44.0,
              "by_stage": np.ones(budget.STAGES + 1)}
    for results in ([first, second], [second, first]):
        figures = budget.summary(results)
        assert figures["sum_reversals"] == (6, 9)
        assert figures["code_reversals"] == (2, 4)
        assert figures["missing_codes"] == (1, 2)
        assert figures["sndr_db"][0] == pytest.approx(45.5) and figures["sndr_db"][2] == 44.0


def test_codes_round_half_up_and_clamp_as_the_logic_does():
    sums = np.array([0, 31, 32, 95, 96, -100, 20000, 64 * 255 + 31])
    assert budget.codes_of(sums).tolist() == [0, 0, 1, 1, 2, 0, 255, 255]
    assert budget.words([1.0, -0.5, 0.2]).tolist() == [64, -32, 13]


def test_bounds_are_written_out():
    assert budget.describe([0, 0, 0, 0, 0, 0, 1, -4]) == "w6 >= 4 wf"
    assert budget.describe([0, 0, 0, 1, -2, 0, 0, 1]) == "w3 >= 2 w4 - wf"
    assert budget.describe([0, 1, -2, 0, 0, 1, -1, 2]) == "w1 >= 2 w2 - w5 + w6 - 2 wf"
    assert budget.describe([0, 0, 0, 0, 0, 0, 0, 1]) == "wf >= 0"
    with pytest.raises(ValueError):
        budget.describe([0] * 8)


def test_nonnegative_least_squares_known_answer():
    matrix = np.array([[1.0, 0.0], [0.0, 1.0], [1.0, 1.0]])
    solution = budget.nonnegative_least_squares(matrix, np.array([2.0, -1.0, 1.0]))
    assert solution == pytest.approx([1.5, 0.0])


def test_bad_pipeline_input_fails():
    with pytest.raises(KeyError):
        budget.pipeline({key: value for key, value in IDEAL.items() if key != "stage_step_v"})
    with pytest.raises(ValueError):
        budget.pipeline(dict(IDEAL, stage_gain=0.9))
    with pytest.raises(ValueError):
        budget.pipeline(dict(IDEAL, stage_gains=[2.0] * 5))
    design = budget.pipeline(IDEAL)
    edges, columns = budget.transfer(design, budget.thresholds(design, no_offsets(), 0))
    with pytest.raises(ValueError):
        budget.normal_equations(columns, *budget.ramp_counts(edges, 4))
    with pytest.raises(ValueError):
        budget.sine_sndr(np.zeros(budget.SINE_POINTS // 2))
    with pytest.raises(ValueError):
        budget.sine_sndr(np.full(budget.SINE_POINTS, np.nan))


# --------------------------------------------------------------------------
#  Figures file
# --------------------------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / "figures.json"
    path.write_text(text)
    return subprocess.run([sys.executable, "design/budget.py", str(path), "--seeds", "2"],
                          capture_output=True, text=True)


def test_figures_file_and_bad_input(tmp_path):
    corner = dict(TT, estimated=["stage_gain"], comment="test figures")
    result = write(tmp_path, json.dumps({"comment": "test", "ss_cold": corner}))
    assert result.returncode == 0, result.stderr
    assert "ss_cold" in result.stdout and "estimated: stage_gain" in result.stdout
    assert "every bound" in result.stdout and "new, S6 = 4.00 steps" in result.stdout

    missing = {key: value for key, value in TT.items() if key != "stage_step_v"}
    cases = [
        "{ not json",
        json.dumps({"ss_cold": missing}),
        json.dumps({"ss_cold": dict(TT, stage_gain="fast")}),
        json.dumps({"ss_cold": dict(TT, stage_gain=None)}),
        json.dumps({"ss_cold": dict(TT, estimated=["stage_noise"])}),
        json.dumps({"comment": "no corner"}),
        '{"ss_cold": {"stage_gain": NaN}}',
    ]
    for text in cases:
        result = write(tmp_path, text)
        assert result.returncode != 0 and "error" in result.stderr, text


def test_project_figures_file_is_complete():
    corners = budget.read_corners("design/figures.json")
    assert set(corners) == {"tt", "ss_cold", "ff_hot"}
    for name, figures in corners.items():
        merged = {**budget.PLAN, **budget.checked(name, figures)}
        design = budget.pipeline(merged)
        assert design["steps"][-1] / design["flash_step"] == pytest.approx(4.0, abs=0.1)
        assert figures["comment"]
    assert corners["tt"]["estimated"] == []
    assert set(corners["ss_cold"]["estimated"]) <= {"stage_comparator_sigma_v", "comparator_sigma_v"}
