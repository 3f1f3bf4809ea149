# ==========================================================================
#  budget.py   error budget against the quantization floor
# ==========================================================================

import argparse
import json
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
FULL_SCALE = 1.0
CODES = 256
LEVEL_DBFS = -0.5
STAGES = 6
FLASH_COMPARATORS = 7
SEEDS = 300

SIGNAL_V2 = (FULL_SCALE / 2 * 10 ** (LEVEL_DBFS / 20)) ** 2 / 2

# planning figures, closed at the lowest corner gain
PLAN = {
    "sample_gain":        0.93,
    "stage_gain":         1.85,
    "flash_step_v":       0.125,
    "sample_cap_f":       200e-15,
    "stage_cap_f":        400e-15,
    "temperature_c":      70.0,
    "follower_noise_v2":  4.0e-9,
    "linearity_pct":      0.1,
    "sha_hd3_dbc":        -60.0,
    "settling_error_pct": 0.1,
    "memory_pct":         0.1,
    "weight_error_v2":    0.05e-6,
    "comparator_sigma_v": 0.010,
    "stage_offset_v2":    0.02e-6,
}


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


# --------------------------------------------------------------------------
#  Report
# --------------------------------------------------------------------------

def report(name, figures):
    budget, offsets = terms(figures)
    total = sum(budget.values())
    print(f"{name}: stage gain {min(chain_gains(figures)[1:] / chain_gains(figures)[:-1]):.3f}"
          f", S/H gain {figures['sample_gain']:.3f}")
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


def main():
    parser = argparse.ArgumentParser(description="error budget of the converter")
    parser.add_argument("figures", nargs="?",
                        help="JSON of bench figures by corner, merged over the plan")
    arguments = parser.parse_args()
    print(f"signal at {LEVEL_DBFS} dBFS: {SIGNAL_V2:.4f} V2,"
          f" 8-bit rounding alone gives {sndr((FULL_SCALE / CODES) ** 2 / 12):.1f} dB")
    if not arguments.figures:
        report("plan", PLAN)
        return
    with open(arguments.figures) as handle:
        corners = json.load(handle)
    for corner, figures in corners.items():
        report(corner, {**PLAN, **figures})


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
