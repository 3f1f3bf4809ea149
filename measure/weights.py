# ==========================================================================
#  weights.py   correction weights from measured gains and steps
# ==========================================================================

import numpy as np

from measure.data import MeasureError

FULL_SCALE = 1.0
CODES = 256
FRACTION_BITS = 6
WORD_BITS = 14
STAGES = 6
FLASH_LEVELS = 7


def weights(sample_gain, stage_gains, stage_steps, flash_step, stage_offsets=None):
    """Weights w0..w6 and wf in output LSBs for code = w0 + sum dk wk + wf sum(F).

    The stage k residue is Gk r(k-1) - dk Sk + ck and r0 = A vin, so each
    decision is worth Sk / (A G1...Gk) at the input.
    """
    if len(stage_gains) != STAGES or len(stage_steps) != STAGES:
        raise MeasureError(f"need {STAGES} stage gains and steps")
    offsets = np.zeros(STAGES) if stage_offsets is None else np.asarray(stage_offsets, float)
    values = [sample_gain, flash_step, *stage_gains, *stage_steps, *offsets]
    if not all(np.isfinite(values)):
        raise MeasureError("a gain or step is not finite")
    if sample_gain <= 0 or flash_step <= 0 or min(stage_gains) <= 0 or min(stage_steps) <= 0:
        raise MeasureError("gains and steps must be positive")

    lsb_per_volt = CODES / FULL_SCALE
    cumulative = sample_gain
    stage_weights = []
    offset_volts = 0.0
    for gain, step, offset in zip(stage_gains, stage_steps, offsets):
        cumulative *= gain
        stage_weights.append(lsb_per_volt * step / cumulative)
        offset_volts += offset / cumulative
    flash_weight = lsb_per_volt * flash_step / cumulative

    # The flash code 0..7 centres on 3.5 steps. The half code puts the
    # 127 to 128 transition at zero input, so both full-scale inputs sit on
    # a transition and the clamps hold them at 0 and 255. Without it -FS
    # lies in the middle of code 0 and read as code 1 with a quarter code of
    # error.
    w0 = (CODES - 1) / 2 - (FLASH_LEVELS / 2) * flash_weight - lsb_per_volt * offset_volts
    return [w0, *stage_weights, flash_weight]


def quantise(weight_list):
    """Signed 14-bit words with 6 fractional bits."""
    scale = 1 << FRACTION_BITS
    limit = 1 << (WORD_BITS - 1)
    words = []
    for weight in weight_list:
        word = int(round(weight * scale))
        if not -limit <= word < limit:
            raise MeasureError(f"weight {weight:.3f} does not fit a {WORD_BITS}-bit word")
        words.append(word)
    return words


def hex_words(words):
    """Lines for $readmemh, two's complement."""
    mask = (1 << WORD_BITS) - 1
    return [f"{word & mask:04x}" for word in words]


def correct(decisions, flash_sum, words):
    """The code that adc_correct forms from one sample's decisions."""
    scale = 1 << FRACTION_BITS
    total = words[0] + sum(d * w for d, w in zip(decisions, words[1:1 + STAGES]))
    total += flash_sum * words[-1]
    code = (total + scale // 2) >> FRACTION_BITS
    return min(max(code, 0), CODES - 1)
