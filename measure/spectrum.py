# ==========================================================================
#  spectrum.py   SNDR, SFDR and harmonics of a coherent record
# ==========================================================================

import numpy as np

from measure.data import MeasureError


def folded_bin(bin_index, points):
    """Bin where a tone at bin_index lands after sampling."""
    folded = bin_index % points
    return points - folded if folded > points // 2 else folded


def power_spectrum(samples):
    """One-sided power in each bin from DC to Nyquist, in V2."""
    samples = np.asarray(samples, dtype=float)
    points = samples.size
    if points < 8:
        raise MeasureError(f"{points} samples are too few for a spectrum")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("a sample is not finite")
    spectrum = np.fft.rfft(samples) / points
    power = np.abs(spectrum) ** 2
    power[1:] *= 2
    if points % 2 == 0:
        power[-1] /= 2
    return power


def analyse(samples, signal_bin, harmonics=9):
    """Figures of a record that holds a whole number of signal periods."""
    samples = np.asarray(samples, dtype=float)
    points = samples.size
    power = power_spectrum(samples)
    if not 0 < signal_bin < points / 2:
        raise MeasureError(f"signal bin {signal_bin} lies outside 1..{points // 2 - 1}")

    signal = power[signal_bin]
    if signal <= 0:
        raise MeasureError("the record holds no signal")
    others = power.copy()
    others[0] = 0.0
    others[signal_bin] = 0.0
    noise_distortion = max(others.sum(), 1e-30)
    spur = max(others.max(), 1e-30)

    figures = {
        "signal_v2": signal,
        "amplitude_v": np.sqrt(2 * signal),
        "sndr_db": 10 * np.log10(signal / noise_distortion),
        "sfdr_db": 10 * np.log10(signal / spur),
    }
    figures["enob"] = (figures["sndr_db"] - 1.76) / 6.02
    for order in range(2, harmonics + 1):
        harmonic = folded_bin(order * signal_bin, points)
        level = max(power[harmonic], 1e-30) if harmonic != signal_bin else 1e-30
        figures[f"hd{order}_dbc"] = 10 * np.log10(level / signal)
    return figures
