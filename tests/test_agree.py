# ------------------------------------------------------------------------------
# test_agree.py : model parameters from block runs and the model's reading
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import agree  # noqa: E402
import channel_model  # noqa: E402
import spectrum  # noqa: E402
from records import RecordError  # noqa: E402

OMEGA = 2 * math.pi * agree.TONE_FREQUENCY
EDGES = 300e-9 + 25e-9 * np.arange(agree.TONE_SAMPLES)


def polynomial_record(gain=0.998, delay=-300e-12, offset=-1.6e-3, second=0.0, third=0.0,
                      amplitude=0.5, edges=EDGES):
    x = amplitude * np.sin(OMEGA * (edges + delay))
    return edges, offset + gain * (x + second * x ** 2 + third * x ** 3)


# ==============================================================================
# Tone fit
# ==============================================================================

@pytest.mark.parametrize("gain, delay, offset", [(0.998, -300e-12, -1.6e-3),
                                                 (0.5, 40e-12, 2e-3)])
def test_tone_fit_known_answer(gain, delay, offset):
    fit = agree.tone_fit(*polynomial_record(gain, delay, offset))
    assert fit.gain == pytest.approx(gain, rel=1e-9)
    assert fit.delay == pytest.approx(delay, abs=1e-15)
    assert fit.offset == pytest.approx(offset, abs=1e-12)
    assert abs(fit.second) < 1e-9 and abs(fit.third) < 1e-9


@pytest.mark.parametrize("second, third", [(2e-3, -4e-3), (-2e-3, 4e-3), (1e-3, 0.0)])
def test_polynomial_terms_keep_size_and_sign(second, third):
    fits = [agree.tone_fit(*polynomial_record(second=second, third=third, delay=d))
            for d in (-300e-12, -310e-12)]
    found_second, found_third = agree.polynomial_terms(fits)
    # the third-order term also moves the tone by 3/4 a3 A^2, a relative 1e-3 here
    assert found_second == pytest.approx(second, rel=2e-3, abs=1e-9)
    assert found_third == pytest.approx(third, rel=2e-3, abs=1e-9)


def test_polynomial_terms_average_the_channels():
    fits = [agree.tone_fit(*polynomial_record(third=t)) for t in (-2e-3, -6e-3)]
    assert agree.polynomial_terms(fits)[1] == pytest.approx(-4e-3, rel=3e-3)
    fits.reverse()
    assert agree.polynomial_terms(fits)[1] == pytest.approx(-4e-3, rel=3e-3)


def test_tone_fit_refuses_short_or_broken_records():
    edges, held = polynomial_record()
    with pytest.raises(RecordError, match="too short"):
        agree.tone_fit(edges[:8], held[:8])
    held[5] = math.nan
    with pytest.raises(RecordError, match="not finite"):
        agree.tone_fit(edges, held)
    with pytest.raises(RecordError, match="far below"):
        agree.tone_fit(edges, 1e-3 * polynomial_record()[1])


def test_harmonic_levels_of_the_power_terms():
    assert agree.harmonic_dbc(4e-3, 3) == pytest.approx(20 * math.log10(4e-3 * 0.25 / 4))
    assert agree.harmonic_dbc(2e-3, 2) == pytest.approx(20 * math.log10(2e-3 * 0.5 / 2))


# ==============================================================================
# Printed figures of the block decks
# ==============================================================================

def test_printed_values_known_answer(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: no compatibility mode\nheld = 4.99587e-01\nfinal\t=\t5.0e-01\n"
                   "error_pct = 8.2e-03\n")
    values = agree.printed_values(str(log), ("held", "final"))
    assert values == {"held": pytest.approx(0.499587), "final": pytest.approx(0.5)}
    assert agree.settle_ratio(values) == pytest.approx(0.499587 / 0.5 - 1)


@pytest.mark.parametrize("text", ["held = 4.9e-01\n", "held = 4.9e-01\nfinal = nan\n",
                                  "held = 4.9e-01\nfinal = 5.0e-01x\n", ""])
def test_printed_values_missing_or_garbled_fail(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(RecordError):
        agree.printed_values(str(log), ("held", "final"))


def test_settle_ratio_needs_a_full_scale_hold():
    with pytest.raises(RecordError, match="full-scale"):
        agree.settle_ratio({"held": 0.01, "final": 0.02})


# ==============================================================================
# Model parameters and the model's reading of them
# ==============================================================================

def model_tone(tmp_path, channels, shared, noise=False, seed=1):
    channel_model.write_parameters(str(tmp_path / channel_model.PARAMETERS), channels, shared)
    values = channel_model.run_model(str(tmp_path), noise=noise, seed=seed)
    period = 25e-9
    edges = {"a": np.arange(64) * period, "b": np.arange(64) * period + period / 2}
    return values, edges


def test_model_reproduces_the_fitted_tone(tmp_path):
    """Parameters made from two fitted channels give the same channels back."""
    settle, second, third = -2e-4, 1e-3, -3e-3
    fits = {"a": agree.tone_fit(*polynomial_record(0.9975, -306e-12, -1.62e-3, second, third)),
            "b": agree.tone_fit(*polynomial_record(0.9990, -296e-12, -1.50e-3, second, third))}
    taus = {"a": 384e-12, "b": 390e-12}
    found_second, found_third = agree.polynomial_terms([fits["a"], fits["b"]])
    channels = {c: agree.model_channel(fits[c], taus[c], settle, found_second, found_third)
                for c in "ab"}
    shared = channel_model.Shared(settle=settle, second=found_second, third=found_third)
    values, _ = model_tone(tmp_path, channels, shared)

    # The model's own edges start at an unknown time, so compare the channels.
    refits = {}
    for index, channel in enumerate("ab"):
        samples = values[index::2]
        times = 25e-9 * np.arange(64) + 12.5e-9 * index
        refits[channel] = agree.tone_fit(times, samples)
    assert refits["b"].gain / refits["a"].gain == pytest.approx(0.9990 / 0.9975, rel=2e-5)
    skew = (refits["b"].delay - refits["a"].delay) * 1e12
    assert skew == pytest.approx(10.0, abs=0.2)
    # DC of the held record, which holds the second-order term's DC too
    assert refits["a"].offset == pytest.approx(fits["a"].offset, abs=2e-6)
    assert refits["b"].offset == pytest.approx(fits["b"].offset, abs=2e-6)
    assert fits["a"].offset == pytest.approx(-1.62e-3 + 0.9975 * second * 0.125, abs=1e-9)
    assert agree.polynomial_terms([refits["a"], refits["b"]])[1] == pytest.approx(third, rel=0.02)


def test_model_noise_is_seeded_and_switches_off(tmp_path):
    channels = {c: channel_model.Channel(gain=1.0, offset=0.0, delay=-300e-12, tau=385e-12)
                for c in "ab"}
    shared = channel_model.Shared(noise=1e-3)
    quiet, _ = model_tone(tmp_path, channels, shared, noise=False)
    noisy, _ = model_tone(tmp_path, channels, shared, noise=True, seed=7)
    again, _ = model_tone(tmp_path, channels, shared, noise=True, seed=7)
    other, _ = model_tone(tmp_path, channels, shared, noise=True, seed=8)
    residual = noisy - quiet
    assert np.std(residual) == pytest.approx(1e-3, rel=0.25)
    assert np.array_equal(noisy, again)
    assert not np.array_equal(noisy, other)
    assert spectrum.figures(quiet).sndr_db > 100


@pytest.mark.parametrize("term", ["SETTLE", "SECOND", "THIRD", "NOISE"])
def test_model_fails_on_a_missing_shared_term(tmp_path, term):
    channels = {c: channel_model.Channel(gain=1.0, offset=0.0, delay=0.0, tau=1e-10)
                for c in "ab"}
    path = tmp_path / channel_model.PARAMETERS
    channel_model.write_parameters(str(path), channels, channel_model.Shared())
    lines = [line for line in path.read_text().splitlines(keepends=True)
             if f"TWINHOLD_{term} " not in line]
    path.write_text("".join(lines))
    with pytest.raises(RecordError):
        channel_model.run_model(str(tmp_path))


def test_negative_noise_is_refused(tmp_path):
    channels = {c: channel_model.Channel(gain=1.0, offset=0.0, delay=0.0, tau=1e-10)
                for c in "ab"}
    with pytest.raises(RecordError, match="negative"):
        channel_model.write_parameters(str(tmp_path / channel_model.PARAMETERS), channels,
                                       channel_model.Shared(noise=-1e-6))


def test_record_tolerance_replaces_the_whole_circuit_line(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n* reltol=1e-3 in a comment\n"
                    f"{agree.WHOLE_CIRCUIT_TOLERANCE}\n.options trtol=1\n.end\n")
    agree.tighten_tolerance(str(deck))
    lines = deck.read_text().split("\n")
    assert lines[2] == agree.RECORD_TOLERANCE == ".options reltol=1e-4 klu method=trap"
    assert lines[1] == "* reltol=1e-3 in a comment" and lines[3] == ".options trtol=1"


@pytest.mark.parametrize("count", [0, 2])
def test_record_tolerance_needs_the_line_once(tmp_path, count):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n" + f"{agree.WHOLE_CIRCUIT_TOLERANCE}\n" * count + ".end\n")
    with pytest.raises(RecordError, match=f"{count} times"):
        agree.tighten_tolerance(str(deck))
