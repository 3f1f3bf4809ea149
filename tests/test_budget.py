# ==========================================================================
#  test_budget.py   error budget terms against hand calculations
# ==========================================================================

import json
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, "design")
import budget  # noqa: E402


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


def test_figures_file_and_bad_input(tmp_path):
    good = tmp_path / "figures.json"
    good.write_text(json.dumps({"ss_cold": {"stage_gain": 1.86}}))
    result = subprocess.run([sys.executable, "design/budget.py", str(good)],
                            capture_output=True, text=True)
    assert result.returncode == 0 and "ss_cold" in result.stdout
    bad = tmp_path / "bad.json"
    bad.write_text("{ not json")
    result = subprocess.run([sys.executable, "design/budget.py", str(bad)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "error" in result.stderr
