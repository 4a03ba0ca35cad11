# ------------------------------------------------------------------------------
# test_interleaved_post.py : fft, psrr and plot scripts on synthetic runs
# ------------------------------------------------------------------------------

import cmath
import math
import os
import pathlib
import re
import subprocess
import sys
from dataclasses import dataclass, field

import numpy as np
import pytest

import post_runner
from post_runner import write_table

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import fft  # noqa: E402
from records import RecordError  # noqa: E402

VDD = 1.2
PERIOD = 12.5e-9
COUNT = 128
FS = 1 / PERIOD
TONE_FREQUENCY = 31 * FS / COUNT
FIRST_EDGE = 4e-9
READ_DELAY = 11e-9
RAMP = 50e-12
COLUMNS = ["time", "v(clk)", "v(ready)", "v(holda)", "v(holdb)",
           "v(outap)", "v(outan)", "v(outbp)", "v(outbn)", "isupply"]


# ==============================================================================
# Synthetic interleaved run
# ==============================================================================

@dataclass
class Channel:
    gain: float = 1.0
    offset: float = 0.0
    skew: float = 0.0


@dataclass
class Run:
    amplitude: float = 0.5
    a: Channel = field(default_factory=Channel)
    b: Channel = field(default_factory=Channel)
    tones: list = field(default_factory=list)
    common_tones: list = field(default_factory=list)
    ready_edge: int = 50
    ready_before_edge: float = 3e-9
    edges: int = 190
    current: float = 3.5e-3
    current_slope: float = 1e5
    skip_hold: tuple = ()
    disturb: dict = field(default_factory=dict)

    def edge_time(self, index):
        return FIRST_EDGE + index * PERIOD

    def held(self, index):
        channel = self.a if index % 2 == 0 else self.b
        instant = self.edge_time(index) + channel.skew
        value = self.amplitude * math.sin(2 * math.pi * TONE_FREQUENCY * instant)
        for frequency, amplitude in self.tones:
            value += amplitude * math.sin(2 * math.pi * frequency * instant + 0.4)
        value = channel.gain * value + channel.offset
        return value + self.disturb.get(index - self.first_sample(), 0.0)

    def common(self, index):
        instant = self.edge_time(index)
        return 0.55 + sum(amplitude * math.sin(2 * math.pi * frequency * instant + 0.2)
                          for frequency, amplitude in self.common_tones)

    def table(self):
        stop = self.edge_time(self.edges) + 5e-9
        points = {0.0, stop}
        clock, holds, outputs = [], {"a": [], "b": []}, {"a": [], "b": []}
        for index in range(self.edges):
            edge = self.edge_time(index)
            clock += [(edge - RAMP / 2, 0.0), (edge + RAMP / 2, VDD),
                      (edge + PERIOD / 2 - RAMP / 2, VDD), (edge + PERIOD / 2 + RAMP / 2, 0.0)]
            if index in self.skip_hold:
                continue
            channel = "a" if index % 2 == 0 else "b"
            start, stop_hold = edge + 0.3e-9, edge + 18.6e-9
            holds[channel] += [(start, 0.0), (start + RAMP, VDD),
                               (stop_hold, VDD), (stop_hold + RAMP, 0.0)]
            value, common = self.held(index), self.common(index)
            outputs[channel] += [(start, 0.0, 0.55), (edge + 2e-9, value, common),
                                 (stop_hold, value, common), (stop_hold + 0.2e-9, 0.0, 0.55)]
        ready = self.edge_time(self.ready_edge) - self.ready_before_edge
        ready_points = [(ready - RAMP / 2, 0.0), (ready + RAMP / 2, VDD)]

        for group in (clock, ready_points, holds["a"], holds["b"]):
            points.update(t for t, _ in group)
        for channel in "ab":
            points.update(t for t, _, _ in outputs[channel])
        time = np.array(sorted(t for t in points if 0 <= t <= stop))

        def piecewise(pairs, before):
            if not pairs:
                return np.full(len(time), before)
            t, v = zip(*pairs)
            return np.interp(time, t, v, left=before, right=v[-1])

        columns = {"time": time, "v(clk)": piecewise(clock, 0.0),
                   "v(ready)": piecewise(ready_points, 0.0)}
        for channel in "ab":
            columns[f"v(hold{channel})"] = piecewise(holds[channel], 0.0)
            t = [p[0] for p in outputs[channel]]
            difference = np.interp(time, t, [p[1] for p in outputs[channel]], left=0.0)
            common = np.interp(time, t, [p[2] for p in outputs[channel]], left=0.55)
            columns[f"v(out{channel}p)"] = common + difference / 2
            columns[f"v(out{channel}n)"] = common - difference / 2
        middle = (time[0] + time[-1]) / 2
        columns["isupply"] = self.current * (1 + self.current_slope * (time - middle))
        return columns

    def first_sample(self):
        return self.ready_edge + (self.ready_edge % 2)


def run_script(script, folder, vdd=VDD, arguments=(), environment=None):
    return post_runner.run_script(script, folder, vdd, arguments, environment)


def fft_run(tmp_path, run, arguments=(), names=None):
    write_table(tmp_path / "fft.dat", run.table(), names)
    result, figures = run_script("fft_post.py", tmp_path, arguments=arguments)
    assert result.returncode == 0, result.stderr
    return figures


def read_record(path):
    lines = path.read_text().splitlines()
    assert lines[0] == "index,edge_time_s,channel,held_v"
    rows = [line.split(",") for line in lines[1:]]
    return (np.array([float(row[1]) for row in rows]), [row[2] for row in rows],
            np.array([float(row[3]) for row in rows]))


def image_and_tone(run):
    phase = 2 * math.pi * TONE_FREQUENCY
    a = run.a.gain * cmath.exp(1j * phase * run.a.skew)
    b = run.b.gain * cmath.exp(1j * phase * run.b.skew)
    return run.amplitude * abs(a - b) / 2, run.amplitude * abs(a + b) / 2


# ==============================================================================
# fft_post: known answers
# ==============================================================================

def test_ideal_tone_and_rate(tmp_path):
    figures = fft_run(tmp_path, Run())
    assert figures["tone_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["sfdr_dbc"] > 200
    assert figures["sample_rate_msps"] == pytest.approx(80.0, rel=1e-6)


def test_half_amplitude_reads_minus_six_db(tmp_path):
    figures = fft_run(tmp_path, Run(amplitude=0.25))
    assert figures["tone_db"] == pytest.approx(-6.0206, abs=1e-3)
    figures = fft_run(tmp_path, Run(amplitude=0.25), ["--input-amplitude", "0.25"])
    assert figures["tone_db"] == pytest.approx(0.0, abs=1e-6)


def test_gain_skew_and_offset_mismatch_against_analytic(tmp_path):
    run = Run(a=Channel(gain=1.004, offset=2.0e-3, skew=-2.5e-12),
              b=Channel(gain=0.996, offset=-1.0e-3, skew=2.5e-12))
    figures = fft_run(tmp_path, run)
    image, tone = image_and_tone(run)
    assert figures["image_dbc"] == pytest.approx(20 * math.log10(image / tone), abs=0.1)
    offset = (run.a.offset - run.b.offset) / 2
    assert figures["offset_dbc"] == pytest.approx(20 * math.log10(offset / tone), abs=0.1)
    assert figures["tone_db"] == pytest.approx(20 * math.log10(tone / 0.5), abs=1e-3)
    assert figures["sfdr_dbc"] == pytest.approx(-max(figures["image_dbc"],
                                                     figures["offset_dbc"]), abs=1e-3)


def test_offset_spur_is_not_doubled(tmp_path):
    # A 3 mV offset difference against the 0.5 V tone is exactly -50.46 dBc.
    run = Run(a=Channel(offset=1.5e-3), b=Channel(offset=-1.5e-3))
    figures = fft_run(tmp_path, run)
    assert figures["offset_dbc"] == pytest.approx(20 * math.log10(3e-3), abs=0.01)


def test_skew_alone_gives_its_image(tmp_path):
    run = Run(a=Channel(skew=0.0), b=Channel(skew=10e-12))
    figures = fft_run(tmp_path, run)
    image, tone = image_and_tone(run)
    assert figures["image_dbc"] == pytest.approx(20 * math.log10(image / tone), abs=0.1)
    assert figures["image_dbc"] == pytest.approx(
        20 * math.log10(math.pi * TONE_FREQUENCY * 10e-12), abs=0.1)


@pytest.mark.parametrize("second, third", [(2e-4, 6e-4), (6e-4, 2e-4)])
def test_harmonics_and_sfdr_in_either_order(tmp_path, second, third):
    run = Run(tones=[(2 * TONE_FREQUENCY, second), (3 * TONE_FREQUENCY, third)])
    figures = fft_run(tmp_path, run)
    assert figures["hd2_dbc"] == pytest.approx(20 * math.log10(second / 0.5), abs=1e-3)
    assert figures["hd3_dbc"] == pytest.approx(20 * math.log10(third / 0.5), abs=1e-3)
    assert figures["sfdr_dbc"] == pytest.approx(20 * math.log10(0.5 / 6e-4), abs=1e-3)


def test_power_over_the_record_window(tmp_path):
    run = Run()
    figures = fft_run(tmp_path, run)
    table = run.table()
    start = run.edge_time(run.first_sample())
    stop = run.edge_time(run.first_sample() + COUNT - 1) + PERIOD
    middle = (table["time"][0] + table["time"][-1]) / 2
    mean = run.current * (1 + run.current_slope * ((start + stop) / 2 - middle))
    assert figures["power_mw"] == pytest.approx(VDD * mean * 1e3, rel=2e-5)
    shifted = run.current * (1 + run.current_slope * ((start + stop - PERIOD) / 2 - middle))
    assert figures["power_mw"] != pytest.approx(VDD * shifted * 1e3, rel=2e-5)


def test_power_uses_the_corner_supply(tmp_path):
    write_table(tmp_path / "fft.dat", Run().table())
    low, low_figures = run_script("fft_post.py", tmp_path, vdd=1.08)
    high, high_figures = run_script("fft_post.py", tmp_path, vdd=1.32)
    assert low.returncode == 0 and high.returncode == 0
    assert high_figures["power_mw"] / low_figures["power_mw"] == pytest.approx(1.32 / 1.08,
                                                                              rel=1e-3)


# ==============================================================================
# fft_post: first samples after READY against the settled record
# ==============================================================================

def test_spurs_in_the_fit_leave_no_start_error(tmp_path):
    run = Run(a=Channel(gain=1.004, offset=2e-3, skew=-3e-12), b=Channel(offset=-1e-3),
              tones=[(2 * TONE_FREQUENCY, 3e-4), (3 * TONE_FREQUENCY, 6e-4)])
    figures = fft_run(tmp_path, run)
    assert figures["start_error_pct"] < 1e-6
    assert figures["fit_residual_pct"] < 1e-6


@pytest.mark.parametrize("step", [1e-3, -1e-3, 2e-3])
def test_offset_on_the_first_samples_is_read_in_percent_of_full_scale(tmp_path, step):
    run = Run(disturb={index: step for index in range(8)})
    figures = fft_run(tmp_path, run)
    assert figures["start_error_pct"] == pytest.approx(100 * abs(step) / 0.5, rel=1e-6)
    assert figures["fit_residual_pct"] < 1e-6


@pytest.mark.parametrize("index, first", [(0, True), (7, True), (8, False), (63, False)])
def test_only_the_first_eight_samples_are_judged(tmp_path, index, first):
    figures = fft_run(tmp_path, Run(disturb={index: 1e-3}))
    if first:
        assert figures["start_error_pct"] == pytest.approx(0.2, rel=1e-6)
    else:
        assert figures["start_error_pct"] < 1e-6


def test_disturbance_in_the_second_half_shows_in_the_fit_residual(tmp_path):
    figures = fft_run(tmp_path, Run(disturb={100: 1e-3}))
    assert 0.1 < figures["fit_residual_pct"] < 0.2
    assert figures["start_error_pct"] < 0.02


# ==============================================================================
# fft_post: edges, channels and sign
# ==============================================================================

def test_record_starts_at_first_a_edge_on_rising_clock(tmp_path):
    # READY rises just before a B edge, so the record starts one edge later.
    run = Run(ready_edge=51)
    fft_run(tmp_path, run)
    edges, channels, values = read_record(tmp_path / "record.csv")
    first = run.first_sample()
    assert first == 52
    expected = np.array([run.edge_time(first + i) for i in range(COUNT)])
    assert np.abs(edges - expected).max() < 1e-15
    assert channels[:4] == ["A", "B", "A", "B"]
    assert np.allclose(values, [run.held(first + i) for i in range(COUNT)], atol=1e-12)


def test_held_value_has_the_sign_of_outp_minus_outn(tmp_path):
    run = Run(a=Channel(offset=0.1), b=Channel(offset=0.1))
    figures = fft_run(tmp_path, run)
    _, _, values = read_record(tmp_path / "record.csv")
    assert values.mean() == pytest.approx(0.1, abs=1e-3)

    swapped = ["time", "v(clk)", "v(ready)", "v(holda)", "v(holdb)",
               "v(outan)", "v(outap)", "v(outbn)", "v(outbp)", "isupply"]
    table = run.table()
    write_table(tmp_path / "fft.dat", {new: table[old] for new, old in zip(COLUMNS, swapped)})
    result, swapped_figures = run_script("fft_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    _, _, negated = read_record(tmp_path / "record.csv")
    assert np.allclose(negated, -values, atol=1e-12)
    assert swapped_figures["tone_db"] == pytest.approx(figures["tone_db"], abs=1e-9)


def test_columns_are_picked_by_name(tmp_path):
    run = Run(a=Channel(gain=1.01))
    reference = fft_run(tmp_path, run)
    shuffled = list(reversed(COLUMNS))
    write_table(tmp_path / "fft.dat", run.table(), shuffled)
    result, figures = run_script("fft_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == reference


def test_exchanged_hold_signals_are_not_a_silent_pass(tmp_path):
    # Each output is then read while its own channel is in reset.
    table = Run(a=Channel(gain=1.01)).table()
    table["v(holda)"], table["v(holdb)"] = table["v(holdb)"], table["v(holda)"]
    write_table(tmp_path / "fft.dat", table)
    result, figures = run_script("fft_post.py", tmp_path)
    assert result.returncode != 0 and not figures
    assert "no tone" in result.stderr


def test_exchanged_channels_give_the_channel_swapped_answer(tmp_path):
    run = Run(a=Channel(gain=1.006, offset=1e-3, skew=3e-12), b=Channel(gain=0.998))
    reference = fft_run(tmp_path, run)
    table = run.table()
    exchanged = {"v(holda)": "v(holdb)", "v(holdb)": "v(holda)", "v(outap)": "v(outbp)",
                 "v(outbp)": "v(outap)", "v(outan)": "v(outbn)", "v(outbn)": "v(outan)"}
    write_table(tmp_path / "fft.dat", {name: table[exchanged.get(name, name)] for name in COLUMNS})
    result, figures = run_script("fft_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    _, _, values = read_record(tmp_path / "record.csv")
    first = run.first_sample() + 1
    assert np.allclose(values, [run.held(first + i) for i in range(COUNT)], atol=1e-12)
    assert figures["image_dbc"] == pytest.approx(reference["image_dbc"], abs=0.01)
    assert figures["offset_dbc"] == pytest.approx(reference["offset_dbc"], abs=0.01)


def test_missing_hold_pulse_breaks_alternation(tmp_path):
    run = Run(skip_hold=(81,))
    write_table(tmp_path / "fft.dat", run.table())
    result, figures = run_script("fft_post.py", tmp_path)
    assert result.returncode != 0 and not figures
    assert "alternate" in result.stderr


def test_clock_gap_is_caught(tmp_path):
    # One clock edge lost while both channels skip it keeps the alternation.
    run = Run(skip_hold=(90, 91))
    table = run.table()
    time = table["time"]
    for index in (90, 91):
        edge = run.edge_time(index)
        table["v(clk)"][(time > edge - PERIOD / 2) & (time < edge + PERIOD / 2)] = 0.0
    write_table(tmp_path / "fft.dat", table)
    result, figures = run_script("fft_post.py", tmp_path)
    assert result.returncode != 0 and not figures
    assert "apart" in result.stderr


def test_falling_clock_edges_are_not_sampling_edges(tmp_path):
    # With the clock inverted, the last rise before each HOLD rise is half a
    # period early, and the record must show it.
    run = Run()
    table = run.table()
    table["v(clk)"] = VDD - table["v(clk)"]
    write_table(tmp_path / "fft.dat", table)
    result, _ = run_script("fft_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    edges, _, _ = read_record(tmp_path / "record.csv")
    # The A edge at 50 moves before READY, so the record starts at edge 52.
    assert edges[0] == pytest.approx(run.edge_time(52) - PERIOD / 2, abs=1e-13)


# ==============================================================================
# fft_post: missing and garbled input
# ==============================================================================

def garble(path, how):
    lines = path.read_text().splitlines()
    if how == "empty":
        path.write_text("")
    elif how == "header_only":
        path.write_text(lines[0] + "\n")
    elif how == "nan":
        fields = lines[400].split()
        fields[5] = "nan"
        lines[400] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    elif how == "text":
        fields = lines[400].split()
        fields[3] = "1.2.3"
        lines[400] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    elif how == "short_row":
        path.write_text("\n".join(lines) + "\n" + lines[-1].rsplit(" ", 3)[0] + "\n")
    elif how == "truncated":
        path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    elif how == "time_back":
        lines[300], lines[301] = lines[301], lines[300]
        path.write_text("\n".join(lines) + "\n")
    elif how == "missing":
        path.unlink()


@pytest.mark.parametrize("how", ["empty", "header_only", "nan", "text", "short_row",
                                 "truncated", "time_back", "missing"])
def test_garbled_fft_file_fails(tmp_path, how):
    write_table(tmp_path / "fft.dat", Run().table())
    garble(tmp_path / "fft.dat", how)
    result, figures = run_script("fft_post.py", tmp_path)
    assert result.returncode != 0
    assert not figures
    assert "fft_post: error:" in result.stderr


def test_repeated_time_point_is_dropped(tmp_path):
    reference = fft_run(tmp_path, Run())
    lines = (tmp_path / "fft.dat").read_text().splitlines()
    lines.insert(500, lines[500])
    (tmp_path / "fft.dat").write_text("\n".join(lines) + "\n")
    result, figures = run_script("fft_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == reference


def test_missing_column_fails(tmp_path):
    write_table(tmp_path / "fft.dat", Run().table(), [c for c in COLUMNS if c != "isupply"])
    result, figures = run_script("fft_post.py", tmp_path)
    assert result.returncode != 0 and not figures
    assert "isupply" in result.stderr


@pytest.mark.parametrize("folder, vdd", [(None, VDD), ("run", None), ("run", "abc"),
                                         ("nowhere", VDD)])
def test_missing_environment_fails(tmp_path, folder, vdd):
    write_table(tmp_path / "fft.dat", Run().table())
    where = None if folder is None else (tmp_path if folder == "run" else tmp_path / folder)
    result, figures = run_script("fft_post.py", where, vdd=vdd)
    assert result.returncode != 0 and not figures


def test_no_ready_rise_fails(tmp_path):
    table = Run().table()
    table["v(ready)"] = np.zeros(len(table["time"]))
    write_table(tmp_path / "fft.dat", table)
    result, figures = run_script("fft_post.py", tmp_path)
    assert result.returncode != 0 and not figures
    assert "READY" in result.stderr


def test_negative_supply_current_fails(tmp_path):
    table = Run().table()
    table["isupply"] = -table["isupply"]
    write_table(tmp_path / "fft.dat", table)
    result, figures = run_script("fft_post.py", tmp_path)
    assert result.returncode != 0 and not figures


# ==============================================================================
# psrr_post
# ==============================================================================

PSRR_COLUMNS = [c for c in COLUMNS if c != "isupply"]
UPPER = 33 * FS / COUNT
LOWER = 29 * FS / COUNT
RIPPLE = 2 * FS / COUNT


def psrr_files(tmp_path, clean, ripple):
    write_table(tmp_path / "psrr_clean.dat", clean.table(), PSRR_COLUMNS)
    write_table(tmp_path / "psrr_ripple.dat", ripple.table(), PSRR_COLUMNS)


def mismatched(**keywords):
    return Run(a=Channel(gain=1.003, offset=0.5e-3), b=Channel(gain=0.997), **keywords)


@pytest.mark.parametrize("upper, lower", [(1e-3, 4e-4), (4e-4, 1e-3)])
def test_psrr_from_the_difference_in_either_order(tmp_path, upper, lower):
    clean = mismatched()
    ripple = mismatched(tones=[(UPPER, upper), (LOWER, lower)], common_tones=[(RIPPLE, 2e-3)])
    psrr_files(tmp_path, clean, ripple)
    result, figures = run_script("psrr_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(5e-3 / 1e-3), abs=0.02)
    assert figures["psrr_bin"] == (33 if upper > lower else 29)
    assert figures["cm_psrr_db"] == pytest.approx(20 * math.log10(5e-3 / 2e-3), abs=0.02)


def test_psrr_is_not_read_from_one_spectrum(tmp_path):
    # The mismatch image at bin 33 is present in both records and cancels.
    clean = mismatched()
    ripple = mismatched(tones=[(UPPER, 1e-4)], common_tones=[(RIPPLE, 1e-3)])
    psrr_files(tmp_path, clean, ripple)
    result, figures = run_script("psrr_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(5e-3 / 1e-4), abs=0.05)


def test_psrr_ripple_amplitude_option(tmp_path):
    clean = Run()
    ripple = Run(tones=[(UPPER, 1e-3)], common_tones=[(RIPPLE, 1e-3)])
    psrr_files(tmp_path, clean, ripple)
    result, figures = run_script("psrr_post.py", tmp_path, arguments=["--ripple-amplitude",
                                                                     "0.01"])
    assert result.returncode == 0, result.stderr
    assert figures["psrr_db"] == pytest.approx(20.0, abs=0.02)


@pytest.mark.parametrize("text, amplitude", [("1.58m", 1.58e-3), ("5m", 5e-3),
                                             ("0.01", 1e-2), ("1580u", 1.58e-3)])
def test_psrr_ripple_from_the_corner_parameter(tmp_path, text, amplitude):
    clean = Run()
    ripple = Run(tones=[(UPPER, 1e-4)], common_tones=[(RIPPLE, 1e-4)])
    psrr_files(tmp_path, clean, ripple)
    result, figures = run_script("psrr_post.py", tmp_path,
                                 environment={"SIGNOFF_RIPPLE": text})
    assert result.returncode == 0, result.stderr
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(amplitude / 1e-4), abs=0.02)


@pytest.mark.parametrize("text", ["", "abc", "1.5.8m", "nan", "-"])
def test_psrr_garbled_ripple_parameter_fails(tmp_path, text):
    psrr_files(tmp_path, Run(), Run(tones=[(UPPER, 1e-4)], common_tones=[(RIPPLE, 1e-4)]))
    result, figures = run_script("psrr_post.py", tmp_path, environment={"SIGNOFF_RIPPLE": text})
    assert result.returncode != 0 and not figures


def test_psrr_identical_records_fail(tmp_path):
    psrr_files(tmp_path, mismatched(), mismatched())
    result, figures = run_script("psrr_post.py", tmp_path)
    assert result.returncode != 0 and not figures
    assert "identical" in result.stderr


def test_psrr_misaligned_records_fail(tmp_path):
    clean = Run()
    ripple = Run(tones=[(UPPER, 1e-3)], common_tones=[(RIPPLE, 1e-3)], ready_edge=52)
    psrr_files(tmp_path, clean, ripple)
    result, figures = run_script("psrr_post.py", tmp_path)
    assert result.returncode != 0 and not figures


@pytest.mark.parametrize("name", ["psrr_clean.dat", "psrr_ripple.dat"])
@pytest.mark.parametrize("how", ["missing", "nan", "truncated"])
def test_psrr_garbled_file_fails(tmp_path, name, how):
    psrr_files(tmp_path, Run(), Run(tones=[(UPPER, 1e-3)], common_tones=[(RIPPLE, 1e-3)]))
    garble(tmp_path / name, how)
    result, figures = run_script("psrr_post.py", tmp_path)
    assert result.returncode != 0 and not figures
    assert "psrr_post: error:" in result.stderr


# ==============================================================================
# fft command: both records at once
# ==============================================================================

FAKE_NGSPICE = """#!{python}
import os, shutil, sys, time

record = os.path.basename(os.getcwd())
started = time.time()
time.sleep(1.0)
with open("fake.txt", "w") as handle:
    handle.write(f"{{started}} {{time.time()}} {{os.environ.get('OMP_NUM_THREADS')}}\\n")
fault, _, where = os.environ.get("FAKE_FAULT", "").partition(":")
if where == record and fault == "exit":
    sys.exit(1)
if not (where == record and fault == "nodata"):
    shutil.copy(os.path.join(os.environ["FAKE_DATA"], record + ".dat"), "fft.dat")
if where == record and fault == "error":
    print("Error: no such vector v(outap)")
print("No. of Data Rows : 45526")
"""


def fft_command(tmp_path, clean, ripple, environment=None):
    """Runs scripts/fft.py with a fake ngspice that copies prepared records."""
    data = tmp_path / "data"
    data.mkdir()
    write_table(data / "clean.dat", clean.table())
    write_table(data / "ripple.dat", ripple.table())
    binaries = tmp_path / "bin"
    binaries.mkdir()
    (binaries / "ngspice").write_text(FAKE_NGSPICE.format(python=sys.executable))
    (binaries / "ngspice").chmod(0o755)
    cells = tmp_path / "kit" / fft.decks.STANDARD_CELLS
    cells.parent.mkdir(parents=True)
    cells.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text(".subckt ota A\n.ends\n")
    folder = tmp_path / "run"
    folder.mkdir()
    settings = {"PATH": f"{binaries}:{os.environ['PATH']}", "FAKE_DATA": str(data),
                "PDK_ROOT": str(tmp_path / "kit"),
                "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    settings.update(environment or {})
    return run_script("fft.py", folder, environment=settings)


def psrr_pair():
    return mismatched(), mismatched(tones=[(UPPER, 1e-3)], common_tones=[(RIPPLE, 2e-3)])


def test_fft_command_runs_both_records_at_once(tmp_path):
    result, figures = fft_command(tmp_path, *psrr_pair())
    assert result.returncode == 0, result.stderr
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(5e-3 / 1e-3), abs=0.02)
    assert figures["psrr_bin"] == 33
    assert figures["cm_psrr_db"] == pytest.approx(20 * math.log10(5e-3 / 2e-3), abs=0.02)
    times = {name: (tmp_path / "run" / name / "fake.txt").read_text().split()
             for name in ("ripple", "clean")}
    assert float(times["ripple"][0]) < float(times["clean"][1])
    assert float(times["clean"][0]) < float(times["ripple"][1])
    assert times["ripple"][2] == times["clean"][2] == "1"


def test_fft_command_reads_the_spectrum_from_the_clean_record(tmp_path):
    # The ripple record's tone at bin 33 lies on the image, 10 dB over the
    # clean record's image from 0.6 % of gain mismatch.
    result, figures = fft_command(tmp_path, *psrr_pair())
    assert result.returncode == 0, result.stderr
    assert figures["image_dbc"] == pytest.approx(20 * math.log10(0.003), abs=0.05)
    assert figures["tone_db"] == pytest.approx(0, abs=0.01)
    assert figures["power_mw"] > 0
    assert (tmp_path / "run" / "record.csv").is_file()
    assert (tmp_path / "run" / "spectrum.csv").is_file()


def test_fft_command_ripple_parameter_reaches_deck_and_figure(tmp_path):
    result, figures = fft_command(tmp_path, *psrr_pair(),
                                   environment={"SIGNOFF_RIPPLE": "1.58m"})
    assert result.returncode == 0, result.stderr
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(1.58e-3 / 1e-3), abs=0.02)
    deck = (tmp_path / "run" / "ripple" / "run.sp").read_text()
    assert re.search(r"^\.param .* ripple=0\.00158 ", deck, re.MULTILINE)


@pytest.mark.parametrize("ripple", [None, "1.58m"])
def test_psrr_decks_differ_only_in_ripple(tmp_path, monkeypatch, ripple):
    cells = tmp_path / "kit" / fft.decks.STANDARD_CELLS
    cells.parent.mkdir(parents=True)
    cells.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    if ripple:
        monkeypatch.setenv("SIGNOFF_RIPPLE", ripple)
    else:
        monkeypatch.delenv("SIGNOFF_RIPPLE", raising=False)
    (tmp_path / "header.spice").write_text("")
    (tmp_path / "cells.spice").write_text(".subckt ota A\n.ends\n")
    decks, amplitude = fft.write_decks(str(tmp_path), str(tmp_path / "header.spice"),
                                        str(tmp_path / "cells.spice"))
    assert amplitude == (1.58e-3 if ripple else 5e-3)

    texts = {name: pathlib.Path(deck).read_text().splitlines() for name, deck in decks.items()}
    assert len(texts["ripple"]) == len(texts["clean"])
    differ = [(a, b) for a, b in zip(texts["ripple"], texts["clean"]) if a != b]
    assert len(differ) == 1
    with_ripple, without = differ[0]
    assert with_ripple.replace("ripple=0.00158 " if ripple else "ripple=0.005 ",
                               "ripple=0 ") == without
    for lines in texts.values():
        assert lines[3] == f".include {cells}"
        assert not any("$ROOT" in line for line in lines)
        assert not any(line.lower().startswith(".subckt ota ") for line in lines)


def test_psrr_deck_with_its_own_ripple_is_refused(tmp_path, monkeypatch):
    cells = tmp_path / "kit" / fft.decks.STANDARD_CELLS
    cells.parent.mkdir(parents=True)
    cells.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    (tmp_path / "header.spice").write_text("")
    (tmp_path / "cells.spice").write_text("")
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.param fin=1meg ripple=5m frip=1.25meg\n.end\n")
    with pytest.raises(RecordError, match="its clean record must have none"):
        fft.write_decks(str(tmp_path), str(tmp_path / "header.spice"),
                         str(tmp_path / "cells.spice"), str(deck))


@pytest.mark.parametrize("lines", [["t\n", "* ripple=5m\n"],
                                   ["t\n", ".param ripple=5m\n", ".param x=1 ripple=1m\n"],
                                   ["t\n", ".param ripple=abc\n"]])
def test_psrr_deck_needs_one_ripple_value(lines):
    with pytest.raises(RecordError):
        fft.deck_ripple(lines)


@pytest.mark.parametrize("record", ["ripple", "clean"])
@pytest.mark.parametrize("fault", ["exit", "error", "nodata"])
def test_fft_command_fails_on_either_record(tmp_path, record, fault):
    result, figures = fft_command(tmp_path, *psrr_pair(),
                                   environment={"FAKE_FAULT": f"{fault}:{record}"})
    assert result.returncode != 0 and not figures
    assert "fft: error:" in result.stderr
    assert (record if fault != "nodata" else f"{record}/fft.dat") in result.stderr


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_fft_command_needs_header_and_netlist(tmp_path, name):
    result, figures = fft_command(tmp_path, *psrr_pair(), environment={name: ""})
    assert result.returncode != 0 and not figures


# ==============================================================================
# plot_spectrum
# ==============================================================================

def test_plot_of_a_record(tmp_path):
    fft_run(tmp_path, Run(a=Channel(gain=1.01)))
    output = tmp_path / "spectrum.png"
    result = subprocess.run([sys.executable, "scripts/plot_spectrum.py",
                             str(tmp_path / "record.csv"), str(output)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("content", ["", "index,edge_time_s,channel,held_v\n0,1e-9,A,x\n",
                                     "bin,frequency_hz\n1,2\n"])
def test_plot_of_a_garbled_record_fails(tmp_path, content):
    (tmp_path / "record.csv").write_text(content)
    result = subprocess.run([sys.executable, "scripts/plot_spectrum.py",
                             str(tmp_path / "record.csv"), str(tmp_path / "out.png")],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert not (tmp_path / "out.png").exists()


# ==============================================================================
# plot_settling
# ==============================================================================

def settling_table(bump=0.5e-3, at=(5e-9, 6e-9)):
    """The synthetic run with a bump on OUTAP at a known time in every hold."""
    table = Run(edges=200).table()
    time = table["time"]
    extra = np.zeros_like(time)
    for index in range(0, 200, 2):
        edge = FIRST_EDGE + index * PERIOD
        extra[(time >= edge + at[0]) & (time <= edge + at[1])] = bump
    # the bump needs its own points, so the table is resampled finely
    fine = np.arange(0.0, time[-1], 10e-12)
    columns = {name: np.interp(fine, time, values) for name, values in table.items()}
    for index in range(0, 200, 2):
        edge = FIRST_EDGE + index * PERIOD
        inside = (fine > edge + at[0]) & (fine < edge + at[1])
        columns["v(outap)"][inside] += bump
    return columns


def test_settling_curves_known_answer():
    sys.path.insert(0, str(ROOT / "scripts"))
    import plot_settling
    offsets, curves = plot_settling.settling_curves(settling_table(), VDD)
    assert len(curves) == plot_settling.HOLDS
    inside = (offsets > 5.2e-9) & (offsets < 5.8e-9)
    late = offsets > 6.2e-9
    for curve in curves:
        # 0.5 mV on the positive output is 0.1 % of 0.5 V, positive
        assert np.allclose(curve[inside], 0.1, atol=1e-6)
        assert np.allclose(curve[late], 0.0, atol=1e-9)


def test_settling_plot_of_a_short_record_fails(tmp_path):
    table = Run(edges=200).table()
    stop = FIRST_EDGE + 176 * PERIOD + 11.5e-9
    short = {name: values[table["time"] < stop] for name, values in table.items()}
    write_table(tmp_path / "fft.dat", short)
    output = tmp_path / "settling.png"
    result = subprocess.run([sys.executable, "scripts/plot_settling.py",
                             str(tmp_path / "fft.dat"), str(output)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert not output.exists()
