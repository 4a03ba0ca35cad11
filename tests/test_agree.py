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


# ==============================================================================
# Run decks
# ==============================================================================

def test_whole_circuit_deck_gets_the_standard_cells_and_root(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota A\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("")
    folder, deck = agree.run_deck(str(tmp_path), "fft", str(header), str(netlist),
                                  extra=[".include /kit/cells.spice"])
    text = pathlib.Path(deck).read_text()
    assert text.splitlines()[1] == ".include /kit/cells.spice"
    assert "$ROOT" not in text and f"{agree.ROOT}/build/cosim/wake_cosim.so" in text
    assert ".subckt ota " not in text.lower()


def test_standard_cells_need_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RecordError, match="does not exist"):
        agree.standard_cells()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RecordError, match="PDK_ROOT"):
        agree.standard_cells()


def test_log_check_tells_figures_from_errors(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("error_pct           =  2.234790e-03\nerror_pct = 2.2e-03\n")
    agree.mismatch.check_log(str(log))
    for text in ("Error: no such vector held\n", "  error on line 12\n",
                 "doAnalyses: TRAN:  Timestep too small\n"):
        log.write_text("held = 1\n" + text)
        with pytest.raises(RecordError):
            agree.mismatch.check_log(str(log))


# ==============================================================================
# Decks run side by side
# ==============================================================================

# A stand-in for ngspice that prints its deck as its log, and exits with the
# status that the deck's first line names. A deck that asks for KLU and holds
# the words "no operating point under KLU" fails as ngspice does there.
FAKE_NGSPICE = """#!/bin/sh
cat "$2"
if grep -q '^[.]options klu' "$2" && grep -q 'no operating point under KLU' "$2"; then
    echo "Error: Transient op failed, timestep too small"
    exit 1
fi
exit $(head -n 1 "$2")
"""


def fake_decks(tmp_path, monkeypatch, contents):
    tools = tmp_path / "tools"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text(FAKE_NGSPICE)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{agree.os.environ['PATH']}")
    decks = {}
    for name, text in contents.items():
        folder = tmp_path / name
        folder.mkdir()
        (folder / "run.sp").write_text(text)
        decks[name] = str(folder / "run.sp")
    return decks


def test_decks_run_side_by_side_and_each_log_is_written(tmp_path, monkeypatch):
    decks = fake_decks(tmp_path, monkeypatch, {"fft": "0\nheld = 1\n", "settle": "0\nfinal = 2\n"})
    agree.mismatch.run_decks(decks)
    assert (tmp_path / "fft" / "run.log").read_text() == "0\nheld = 1\n"
    assert (tmp_path / "settle" / "run.log").read_text() == "0\nfinal = 2\n"


@pytest.mark.parametrize("contents, named", [
    ({"fft": "0\n", "settle": "1\n"}, "exited with 1 on the settle run"),
    ({"fft": "3\n", "settle": "0\n"}, "exited with 3 on the fft run"),
    ({"fft": "0\nError: no such vector v(clk)\n", "settle": "0\n"}, "fft run: ngspice reported"),
])
def test_a_failed_deck_among_several_fails_and_is_named(tmp_path, monkeypatch, contents, named):
    decks = fake_decks(tmp_path, monkeypatch, contents)
    with pytest.raises(RecordError, match=named):
        agree.mismatch.run_decks(decks)


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    folder = tmp_path / "fft"
    folder.mkdir()
    (folder / "run.sp").write_text("0\n")
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(RecordError, match="cannot start"):
        agree.mismatch.run_decks({"fft": str(folder / "run.sp")})


def test_a_failed_operating_point_under_klu_is_run_again_without_it(tmp_path, monkeypatch):
    decks = fake_decks(tmp_path, monkeypatch, {
        "mismatch": "0\n.options klu\n* no operating point under KLU\nheld = 1\n",
        "settle": "0\n.options klu\nfinal = 2\n"})
    assert agree.mismatch.run_decks(decks) == ["mismatch"]
    assert "Transient op failed" in (tmp_path / "mismatch" / "run_klu.log").read_text()
    assert "held = 1" in (tmp_path / "mismatch" / "run.log").read_text()
    assert not agree.mismatch.asks_for_klu(decks["mismatch"])
    assert agree.mismatch.asks_for_klu(decks["settle"])
    assert not (tmp_path / "settle" / "run_klu.log").exists()


def test_any_failure_under_klu_is_run_again_and_a_second_failure_stands(tmp_path, monkeypatch):
    decks = fake_decks(tmp_path, monkeypatch, {
        "mismatch": "0\n.options klu\nError: no such vector v(clk)\n",
        "settle": "2\n.options klu\n",
        "channel_tone": "0\n.options klu\nheld = 1\n"})
    with pytest.raises(RecordError, match="mismatch run: ngspice reported") as failure:
        agree.mismatch.run_decks(decks)
    assert "exited with 2 on the settle run" in str(failure.value)
    assert "channel_tone" not in str(failure.value)
    for name in ("mismatch", "settle"):
        assert (tmp_path / name / "run_klu.log").exists()
        assert not agree.mismatch.asks_for_klu(decks[name])
    assert not (tmp_path / "channel_tone" / "run_klu.log").exists()


def test_without_klu_a_failed_run_is_not_repeated(tmp_path, monkeypatch):
    decks = fake_decks(tmp_path, monkeypatch, {
        "mismatch": "0\nError: Transient op failed, timestep too small\n"})
    with pytest.raises(RecordError, match="mismatch run"):
        agree.mismatch.run_decks(decks)
    assert not (tmp_path / "mismatch" / "run_klu.log").exists()


def test_one_deck_returns_its_cpu_time_and_whether_it_was_run_again(tmp_path, monkeypatch):
    decks = fake_decks(tmp_path, monkeypatch, {
        "mismatch": "0\n.options klu\n* no operating point under KLU\n"})
    cpu, repeated = agree.mismatch.run_ngspice(str(tmp_path / "mismatch"), decks["mismatch"])
    assert repeated and cpu >= 0
    with pytest.raises(RecordError, match="does not lie in"):
        agree.mismatch.run_ngspice(str(tmp_path), decks["mismatch"])
