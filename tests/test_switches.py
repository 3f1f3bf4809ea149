# ==========================================================================
#  test_switches.py   switch figures and the size check
# ==========================================================================

import numpy as np
import pytest

from measure.data import MeasureError
from measure.switches import SWITCHES, STEP, check_copies, worst

SWEEP = np.linspace(0, 1, 11)
SUPPLY = np.full(SWEEP.size, 1.8)


def columns(resistance, threshold):
    """Columns as the deck writes them, with one resistance sweep for all."""
    table = []
    for _, kind, _, _, _ in SWITCHES:
        conductance = 1 / resistance
        table.append(conductance * STEP if kind == "current" else conductance)
        table.append(np.full(SWEEP.size, threshold))
    return table


@pytest.mark.parametrize("resistance", [np.linspace(1e3, 3e3, 11), np.linspace(3e3, 1e3, 11)])
def test_worst_resistance_in_both_orders(resistance):
    figures = worst(SWEEP, SUPPLY, columns(resistance, 0.5))
    for name in figures:
        assert figures[name][0] == pytest.approx(3e3)


def test_overdrive_at_the_range_ends():
    figures = worst(SWEEP, SUPPLY, columns(np.full(SWEEP.size, 1e3), 0.5))
    assert figures["s1"][1] == pytest.approx(1.8 - 1.0 - 0.5)
    assert figures["s4"][1] == pytest.approx(1.05 - 0.5)
    assert figures["s3"][1] == pytest.approx(1.8 - 0.05 - 0.5)


def test_highest_voltage_with_enough_overdrive():
    figures = worst(SWEEP, SUPPLY, columns(np.full(SWEEP.size, 1e3), 0.8))
    assert figures["s1"][2] == pytest.approx(0.15 + 0.8 * 0.85)
    assert figures["s1"][1] == pytest.approx(1.8 - 1.0 - 0.8)


def test_pmos_threshold_sign_is_ignored():
    figures = worst(SWEEP, SUPPLY, columns(np.full(SWEEP.size, 1e3), -0.5))
    assert figures["dac"][1] == pytest.approx(0.55)


def test_no_conduction_is_refused():
    table = columns(np.full(SWEEP.size, 1e3), 0.5)
    table[0][3] = 0.0
    with pytest.raises(MeasureError):
        worst(SWEEP, SUPPLY, table)


STAGE = """XS0A   BAP S0G BAN VSS sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.5
XS4    X PAB B2 VDD sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35
XLA    BA NA RA VDD sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35
XS3    KS PA VSS VSS sky130_fd_pr__nfet_01v8      w=4    l=0.15
"""

SAMPLE_HOLD = """XS1    IN P1 G VSS sky130_fd_pr__nfet_01v8_lvt  w=20   l=0.5
"""


def write_files(folder, bench_s4_width, bench_sh_width=20):
    stage = folder / "stage.spice"
    sample_hold = folder / "sha.spice"
    bench = folder / "switches.sp"
    stage.write_text(STAGE)
    sample_hold.write_text(SAMPLE_HOLD)
    bench.write_text(STAGE.replace("XS0A", "XS0").replace("XLA", "XLG")
                     .replace("w=1    l=0.35", f"w={bench_s4_width} l=0.35")
                     + SAMPLE_HOLD.replace("XS1", "XSH").replace("w=20", f"w={bench_sh_width}"))
    return str(stage), str(bench), str(sample_hold)


def test_copies_that_match(tmp_path):
    check_copies(*write_files(tmp_path, 1))


@pytest.mark.parametrize("widths", [(2, 20), (1, 10)])
def test_copy_that_differs(tmp_path, widths):
    with pytest.raises(MeasureError):
        check_copies(*write_files(tmp_path, *widths))


def test_missing_stage(tmp_path):
    with pytest.raises(MeasureError):
        check_copies(str(tmp_path / "none.spice"), str(tmp_path / "none.sp"),
                     str(tmp_path / "none.spice"))
