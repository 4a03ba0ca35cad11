# ------------------------------------------------------------------------------
# spectrum.py : coherent single-sided spectrum and its spur figures
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from records import RecordError

TONE_BIN = 31
INPUT_AMPLITUDE = 0.5


# ==============================================================================
# Single-sided spectrum
# ==============================================================================

def single_sided(values):
    """Complex single-sided spectrum, bins 0 to N/2, scaled to amplitudes.

    Bins 0 < k < N/2 are 2 X_k / N. DC and fs/2 are X_k / N and are never
    doubled, so an alternating offset of +-dV/2 reads dV/2 at fs/2.
    """
    values = np.asarray(values, dtype=float)
    count = len(values)
    if count < 8 or count % 2:
        raise RecordError(f"a record of {count} samples is not even and at least 8")
    if not np.all(np.isfinite(values)):
        raise RecordError("the record holds NaN or an infinite value")
    transform = np.fft.fft(values)[:count // 2 + 1] / count
    transform[1:count // 2] *= 2
    return transform


def aliased_bin(harmonic_bin, count):
    folded = harmonic_bin % count
    return count - folded if folded > count // 2 else folded


# ==============================================================================
# Figures
# ==============================================================================

@dataclass
class Figures:
    tone_db: float
    sfdr_dbc: float
    sndr_db: float
    image_dbc: float
    offset_dbc: float
    hd2_dbc: float
    hd3_dbc: float


def decibels(ratio, name):
    if not (ratio > 0 and math.isfinite(ratio)):
        raise RecordError(f"{name} has no finite level (ratio {ratio})")
    return 20 * math.log10(ratio)


def figures(values, tone_bin=TONE_BIN, input_amplitude=INPUT_AMPLITUDE):
    spectrum = single_sided(values)
    count = len(values)
    half = count // 2
    if not 0 < tone_bin < half or 2 * tone_bin == half:
        raise RecordError(f"tone bin {tone_bin} is not inside 1 to {half - 1} "
                          f"apart from its own image")
    if not input_amplitude > 0:
        raise RecordError("the input amplitude must be positive")

    amplitude = np.abs(spectrum)
    tone = amplitude[tone_bin]
    if not tone > 0:
        raise RecordError(f"the record holds no tone at bin {tone_bin}, so channels "
                          f"or outputs may be exchanged")

    # Every bin but DC and the tone
    others = np.delete(np.arange(1, half + 1), tone_bin - 1)
    spur = amplitude[others].max()

    # Power of bin k is A^2/2 below fs/2 and A^2 at fs/2.
    power = amplitude ** 2 / 2
    power[half] = amplitude[half] ** 2
    noise = power[others].sum()
    if not noise > 0:
        raise RecordError("the record holds no noise or distortion at all")

    harmonics = {}
    for order in (2, 3):
        index = aliased_bin(order * tone_bin, count)
        if index in (0, tone_bin):
            raise RecordError(f"harmonic {order} folds onto DC or the tone")
        harmonics[order] = amplitude[index]

    return Figures(
        tone_db=decibels(tone / input_amplitude, "the tone"),
        sfdr_dbc=decibels(tone / spur, "the largest spur"),
        sndr_db=decibels(math.sqrt(power[tone_bin] / noise), "the tone power"),
        image_dbc=decibels(amplitude[half - tone_bin] / tone, "the image"),
        offset_dbc=decibels(amplitude[half] / tone, "the offset spur"),
        hd2_dbc=decibels(harmonics[2] / tone, "the second harmonic"),
        hd3_dbc=decibels(harmonics[3] / tone, "the third harmonic"),
    )


def spectrum_table(values, sample_rate, tone_bin=TONE_BIN):
    """Rows of bin, frequency, amplitude and level against the tone."""
    amplitude = np.abs(single_sided(values))
    tone = amplitude[tone_bin]
    count = len(values)
    rows = []
    for index, level in enumerate(amplitude):
        dbc = 20 * math.log10(level / tone) if level > 0 else -math.inf
        rows.append((index, index * sample_rate / count, level, dbc))
    return rows


def write_spectrum(path, values, sample_rate, tone_bin=TONE_BIN):
    with open(path, "w") as handle:
        handle.write("bin,frequency_hz,amplitude_v,dbc\n")
        for index, frequency, level, dbc in spectrum_table(values, sample_rate, tone_bin):
            handle.write(f"{index},{frequency:.6e},{level:.6e},{dbc:.3f}\n")
