# ------------------------------------------------------------------------------
# test_spectrum.py : single-sided spectrum and spur figures
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import spectrum  # noqa: E402
from records import RecordError  # noqa: E402

COUNT = 128
TONE = 31


def tone(amplitude, index, phase=0.3):
    n = np.arange(COUNT)
    return amplitude * np.cos(2 * np.pi * index * n / COUNT + phase)


def alternating(amplitude):
    return amplitude * (-1.0) ** np.arange(COUNT)


# ==============================================================================
# Amplitude scaling
# ==============================================================================

def test_tone_bin_reads_its_amplitude():
    amplitude = np.abs(spectrum.single_sided(tone(0.37, 12)))
    assert amplitude[12] == pytest.approx(0.37, rel=1e-12)
    assert np.delete(amplitude, 12).max() < 1e-12


def test_dc_is_not_doubled():
    amplitude = np.abs(spectrum.single_sided(np.full(COUNT, 0.2)))
    assert amplitude[0] == pytest.approx(0.2, rel=1e-12)


def test_nyquist_bin_is_not_doubled():
    # Channels at +dV/2 and -dV/2 read dV/2 at fs/2, never dV.
    amplitude = np.abs(spectrum.single_sided(alternating(0.004 / 2)))
    assert amplitude[COUNT // 2] == pytest.approx(0.002, rel=1e-12)


def test_offset_difference_gives_its_own_level_against_half_volt_tone():
    difference = 0.003
    values = tone(0.5, TONE) + alternating(difference / 2)
    result = spectrum.figures(values)
    assert result.offset_dbc == pytest.approx(20 * math.log10(difference), abs=1e-9)
    assert result.offset_dbc != pytest.approx(20 * math.log10(2 * difference), abs=1.0)


# ==============================================================================
# Figures
# ==============================================================================

def test_tone_level_against_input_amplitude():
    assert spectrum.figures(tone(0.5, TONE)).tone_db == pytest.approx(0.0, abs=1e-9)
    assert spectrum.figures(tone(0.25, TONE)).tone_db == pytest.approx(-6.0206, abs=1e-4)
    assert spectrum.figures(tone(0.25, TONE), input_amplitude=0.25).tone_db == \
        pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_sfdr_takes_the_largest_spur_in_either_order(first, second):
    values = tone(0.5, TONE) + tone(first, 10) + tone(second, 50)
    result = spectrum.figures(values)
    assert result.sfdr_dbc == pytest.approx(20 * math.log10(0.5 / 1e-3), abs=1e-6)


@pytest.mark.parametrize("image, third", [(2e-3, 5e-4), (5e-4, 2e-3)])
def test_image_and_third_harmonic_bins_in_either_order(image, third):
    values = tone(0.5, TONE) + tone(image, 33) + tone(third, 35)
    result = spectrum.figures(values)
    assert result.image_dbc == pytest.approx(20 * math.log10(image / 0.5), abs=1e-6)
    assert result.hd3_dbc == pytest.approx(20 * math.log10(third / 0.5), abs=1e-6)
    assert result.sfdr_dbc == pytest.approx(20 * math.log10(0.5 / 2e-3), abs=1e-6)


def test_second_harmonic_bin():
    result = spectrum.figures(tone(0.5, TONE) + tone(1e-4, 62) + tone(1e-6, 5))
    assert result.hd2_dbc == pytest.approx(-73.979, abs=1e-3)


def test_sfdr_counts_the_nyquist_bin():
    result = spectrum.figures(tone(0.5, TONE) + alternating(2e-3) + tone(1e-3, 7))
    assert result.sfdr_dbc == pytest.approx(20 * math.log10(0.5 / 2e-3), abs=1e-6)


def test_sndr_of_one_spur_below_and_one_at_nyquist():
    below = spectrum.figures(tone(0.5, TONE) + tone(0.5e-3, 20))
    assert below.sndr_db == pytest.approx(60.0, abs=1e-6)
    # At fs/2 an amplitude a carries a^2, not a^2/2.
    nyquist = spectrum.figures(tone(0.5, TONE) + alternating(0.5e-3))
    assert nyquist.sndr_db == pytest.approx(60.0 - 10 * math.log10(2), abs=1e-6)


def test_dc_is_left_out_of_sfdr_and_sndr():
    result = spectrum.figures(tone(0.5, TONE) + 0.1 + tone(0.5e-3, 20))
    assert result.sfdr_dbc == pytest.approx(60.0, abs=1e-6)
    assert result.sndr_db == pytest.approx(60.0, abs=1e-6)


def test_aliased_bins():
    assert spectrum.aliased_bin(62, COUNT) == 62
    assert spectrum.aliased_bin(93, COUNT) == 35
    assert spectrum.aliased_bin(128 + 5, COUNT) == 5


# ==============================================================================
# Bad records
# ==============================================================================

@pytest.mark.parametrize("values", [np.zeros(127), np.zeros(4)])
def test_odd_or_short_record_fails(values):
    with pytest.raises(RecordError):
        spectrum.single_sided(values)


def test_nan_in_record_fails():
    values = tone(0.5, TONE)
    values[17] = math.nan
    with pytest.raises(RecordError):
        spectrum.figures(values)


def test_silent_record_fails():
    with pytest.raises(RecordError):
        spectrum.figures(np.zeros(COUNT))


@pytest.mark.parametrize("bin_index", [0, 32, 64, 70])
def test_tone_bin_outside_the_plan_fails(bin_index):
    with pytest.raises(RecordError):
        spectrum.figures(tone(0.5, TONE), tone_bin=bin_index)
