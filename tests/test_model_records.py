# ------------------------------------------------------------------------------
# test_model_records.py : model spectra, level and frequency sweeps
# ------------------------------------------------------------------------------

import cmath
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

SCRIPTS = pathlib.Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import channel_model  # noqa: E402
import model_records  # noqa: E402
import records  # noqa: E402
import spectrum  # noqa: E402
from channel_model import Channel, Shared  # noqa: E402
from records import RecordError  # noqa: E402

POINTS = 256
TONE_BIN = 63
SAMPLE_RATE = 80e6

IDEAL = Channel(gain=1.0, offset=0.0, delay=0.0, tau=1e-12)


def parameter_file(folder, channels, shared=None, name="twinhold_params.svh"):
    path = pathlib.Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    channel_model.write_parameters(str(path), channels, shared)
    return str(path)


def decibels(ratio):
    return 20 * math.log10(ratio)


# ==============================================================================
# Tone bins
# ==============================================================================

def test_chosen_bins_are_coherent_and_clear():
    chosen = [(model_records.SPECTRUM_BIN, model_records.SPECTRUM_POINTS),
              (model_records.LEVEL_BIN, model_records.SWEEP_POINTS)]
    chosen += [(tone_bin, model_records.SWEEP_POINTS) for tone_bin in model_records.FREQUENCY_BINS]
    for tone_bin, points in chosen:
        model_records.check_bin(tone_bin, points)
        half = points // 2
        spurs = [half - tone_bin, spectrum.aliased_bin(2 * tone_bin, points),
                 spectrum.aliased_bin(3 * tone_bin, points)]
        assert len(set(spurs + [tone_bin, 0, half])) == 6

    run = model_records.spectrum_runs(corners=("typical",))[0]
    assert run.frequency == pytest.approx(991 * SAMPLE_RATE / 4096)
    assert abs(run.frequency - 19.375e6) < 0.025e6
    frequencies = [tone_bin * SAMPLE_RATE / 1024 for tone_bin in model_records.FREQUENCY_BINS]
    assert 0.9e6 < min(frequencies) < 1.1e6 and 38.9e6 < max(frequencies) < 39.1e6
    assert len(frequencies) == 12


@pytest.mark.parametrize("tone_bin, points", [(0, 4096), (992, 4096), (1024, 4096),
                                              (2048, 4096), (2049, 4096), (15, 1000),
                                              (21, 1001)])
def test_bad_tone_bin_fails(tone_bin, points):
    with pytest.raises(RecordError):
        model_records.check_bin(tone_bin, points)


# ==============================================================================
# Known answers
# ==============================================================================

def test_frequency_sweep_image_matches_the_closed_form(tmp_path):
    # 0.5 % gain and 50 ps of skew: the gain sets the image at 1 MHz, the
    # skew at 31.6 MHz, so a wrong frequency, gain or skew moves it.
    channels = {"a": Channel(gain=1.0, offset=0.0, delay=-300e-12, tau=400e-12),
                "b": Channel(gain=1.005, offset=0.0, delay=-250e-12, tau=400e-12)}
    path = parameter_file(tmp_path, channels)
    runs = [run for run in model_records.frequency_runs(("fast",), POINTS, (3, 101))
            if not run.noise]
    results = model_records.measure(runs, {"fast": path}, str(tmp_path / "runs"), seed=1)

    for result, tone_bin in zip(results, (3, 101)):
        frequency = tone_bin * SAMPLE_RATE / POINTS
        omega = 2 * math.pi * frequency
        phasors = [c.gain * cmath.exp(1j * omega * (c.delay + c.tau)) / (1 + 1j * omega * c.tau)
                   for c in (channels["a"], channels["b"])]
        assert result.run.frequency == pytest.approx(frequency)
        assert result.run.corner == "fast"
        assert result.figures.image_dbc == pytest.approx(
            decibels(abs(phasors[0] - phasors[1]) / abs(phasors[0] + phasors[1])), abs=0.05)
        assert result.figures.tone_db == pytest.approx(
            decibels(abs(phasors[0] + phasors[1]) / 2), abs=0.01)
        assert result.figures.sfdr_dbc == pytest.approx(-result.figures.image_dbc, abs=1e-6)
    assert results[1].figures.image_dbc - results[0].figures.image_dbc > 6


def test_level_sweep_harmonics_match_the_closed_form(tmp_path):
    # HD3 against the tone is third A^2 / 4 and HD2 second A / 2, so halving
    # A lowers them by 12 dB and 6 dB. The tone rises by 3/4 third A^2.
    second, third = 0.01, 0.16
    path = parameter_file(tmp_path, {"a": IDEAL, "b": IDEAL}, Shared(second=second, third=third))
    levels = (0.0, decibels(0.5))
    runs = [run for run in model_records.level_runs("typical", POINTS, TONE_BIN, levels)
            if not run.noise]
    results = model_records.measure(runs, {"typical": path}, str(tmp_path / "runs"), seed=1,
                                    jobs=2)

    hd3 = []
    gains = []
    for result, amplitude in zip(results, (0.5, 0.25)):
        assert result.run.amplitude == pytest.approx(amplitude)
        gain = 1 + 0.75 * third * amplitude ** 2
        gains.append(gain)
        figures = result.figures
        assert figures.tone_db == pytest.approx(decibels(gain), abs=0.005)
        assert figures.hd2_dbc == pytest.approx(decibels(second * amplitude / 2 / gain), abs=0.05)
        assert figures.hd3_dbc == pytest.approx(decibels(third * amplitude ** 2 / 4 / gain),
                                                abs=0.05)
        assert figures.sfdr_dbc == pytest.approx(-figures.hd3_dbc, abs=1e-6)
        hd3.append(figures.hd3_dbc)
    assert hd3[0] - hd3[1] == pytest.approx(decibels(4 * gains[1] / gains[0]), abs=0.05)


def test_spectrum_figures_land_on_their_corner_and_noise_setting(tmp_path):
    # Offsets of 4 mV and 1 mV apart give 2 mV and 0.5 mV at fs/2. The noise
    # of 3 mV rms and 0.3 mV rms shows only with noise on.
    paths = {
        "typical": parameter_file(tmp_path / "typical", {
            "a": Channel(1.0, 2e-3, 0.0, 1e-12), "b": Channel(1.0, -2e-3, 0.0, 1e-12)},
            Shared(noise=3e-3)),
        "slow": parameter_file(tmp_path / "slow", {
            "a": Channel(1.0, 1e-3, 0.0, 1e-12), "b": Channel(1.0, 0.0, 0.0, 1e-12)},
            Shared(noise=0.3e-3)),
    }
    runs = model_records.spectrum_runs(("typical", "slow"), POINTS, TONE_BIN)
    results = model_records.measure(runs, paths, str(tmp_path / "runs"), seed=3, jobs=2)
    found = {(result.run.corner, result.run.noise): result.figures for result in results}
    assert set(found) == {(corner, noise) for corner in ("typical", "slow")
                          for noise in (False, True)}

    # The noise is read from the difference of the two records, since 128
    # draws a channel leave its power 10 % uncertain. Its share of the fs/2
    # bin adds to the offset as an amplitude, hence the wider SNDR tolerance.
    values = {(result.run.corner, result.run.noise): result.values for result in results}
    signal = 0.5 ** 2 / 2
    for corner, offset, noise in (("typical", 2e-3, 3e-3), ("slow", 0.5e-3, 0.3e-3)):
        drawn = values[(corner, True)] - values[(corner, False)]
        assert np.std(drawn) == pytest.approx(noise, rel=0.15)
        assert found[(corner, False)].offset_dbc == pytest.approx(decibels(offset / 0.5),
                                                                  abs=0.05)
        assert found[(corner, False)].sndr_db == pytest.approx(
            10 * math.log10(signal / offset ** 2), abs=0.05)
        assert found[(corner, True)].sndr_db == pytest.approx(
            10 * math.log10(signal / (offset ** 2 + np.var(drawn))), abs=1.0)


# ==============================================================================
# Worst case
# ==============================================================================

def result(corner, sfdr, image):
    figures = spectrum.Figures(tone_db=0.0, sfdr_dbc=sfdr, sndr_db=sfdr - 3, image_dbc=image,
                               offset_dbc=-90.0, hd2_dbc=-90.0, hd3_dbc=-90.0)
    run = model_records.Run("frequency", corner, False, POINTS, TONE_BIN)
    return model_records.Result(run, figures, np.zeros(POINTS), 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_lowest_sfdr_and_the_highest_image(order):
    results = [result("typical", 60.0, -70.0), result("slow", 52.0, -61.0),
               result("fast", 57.0, -66.0)][::order]
    assert model_records.worst(results, "sfdr_dbc").run.corner == "slow"
    assert model_records.worst(results, "sndr_db").run.corner == "slow"
    assert model_records.worst(results, "image_dbc").run.corner == "slow"

    # Worst SFDR and worst image at different corners
    results = [result("typical", 50.0, -70.0), result("fast", 57.0, -55.0)][::order]
    assert model_records.worst(results, "sfdr_dbc").run.corner == "typical"
    assert model_records.worst(results, "image_dbc").run.corner == "fast"


# ==============================================================================
# Failures
# ==============================================================================

GOOD = {"a": Channel(1.0, 1e-3, -340e-12, 410e-12), "b": Channel(1.002, -3e-3, -320e-12, 390e-12)}


def test_parameters_are_read_to_their_own_channel(tmp_path):
    values = model_records.read_parameters(parameter_file(tmp_path, GOOD, Shared(third=-0.02)))
    assert values["gain_a"] == 1.0 and values["gain_b"] == 1.002
    assert values["offset_a"] == 1e-3 and values["delay_b"] == -320e-12
    assert values["third"] == -0.02


GARBLES = {
    "value": lambda lines: lines[:3] + [lines[3].rstrip() + "x\n"] + lines[4:],
    "missing": lambda lines: lines[:5] + lines[6:],
    "repeated": lambda lines: lines + [lines[2]],
    "unknown": lambda lines: lines + ["`define TWINHOLD_GAIN_C 1.0\n"],
    "stray": lambda lines: lines + ["gain_a = 1.0\n"],
    "leading point": lambda lines: [lines[0], "`define TWINHOLD_GAIN_A .5\n"] + lines[2:],
    "infinite": lambda lines: [lines[0], "`define TWINHOLD_GAIN_A 1e999\n"] + lines[2:],
    "negative gain": lambda lines: [lines[0], "`define TWINHOLD_GAIN_A -1.0\n"] + lines[2:],
    "empty": lambda lines: [],
}


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_parameter_file_fails(tmp_path, garble):
    path = pathlib.Path(parameter_file(tmp_path, GOOD))
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(GARBLES[garble](lines)))
    with pytest.raises(RecordError):
        model_records.read_parameters(str(path))


def arguments(tmp_path, paths=None, *extra):
    paths = paths or {corner: parameter_file(tmp_path / corner, GOOD)
                      for corner in model_records.CORNERS}
    words = []
    for corner, path in paths.items():
        words += ["--params", f"{corner}={path}"]
    return words + ["--out", str(tmp_path / "out"), "--source", "hand-made"] + list(extra)


def test_missing_parameter_file_fails_from_the_command_line(tmp_path):
    paths = {corner: parameter_file(tmp_path / corner, GOOD) for corner in model_records.CORNERS}
    paths["slow"] = str(tmp_path / "nowhere" / "twinhold_params.svh")
    result = subprocess.run([sys.executable, str(SCRIPTS / "model_records.py"),
                             *arguments(tmp_path, paths)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "does not exist" in result.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("change", ["corner", "twice", "no path", "short", "jobs", "seed",
                                    "source"])
def test_bad_argument_fails(tmp_path, change):
    words = arguments(tmp_path)
    typical = words[1]
    if change == "corner":
        words[1] = typical.replace("typical=", "typ=")
    elif change == "twice":
        words[3] = typical
    elif change == "no path":
        words[1] = "typical"
    elif change == "short":
        words = words[2:]
    elif change == "jobs":
        words += ["--jobs", "3"]
    elif change == "seed":
        words += ["--seed", "0"]
    else:
        words[words.index("hand-made")] = " "
    with pytest.raises(RecordError):
        model_records.main(words)


def test_model_run_that_fails_stops_the_records(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module twinhold_model (\n")
    monkeypatch.setattr(channel_model, "MODEL", str(broken))
    with pytest.raises(SystemExit) as stop:
        records.main_guard("model_records", lambda: model_records.main(arguments(tmp_path)))
    assert stop.value.code == 1
    assert not (tmp_path / "out" / model_records.SUMMARY).exists()


def test_record_with_nan_fails(tmp_path, monkeypatch):
    def nan_record(folder, samples, **_):
        values = np.cos(2 * np.pi * TONE_BIN * np.arange(samples) / samples)
        values[7] = math.nan
        return values

    monkeypatch.setattr(channel_model, "run_model", nan_record)
    path = parameter_file(tmp_path, GOOD)
    runs = model_records.spectrum_runs(("typical",), POINTS, TONE_BIN)
    with pytest.raises(RecordError, match="NaN"):
        model_records.measure(runs, {"typical": path}, str(tmp_path / "runs"), seed=1)
