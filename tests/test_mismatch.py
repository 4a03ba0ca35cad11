# ------------------------------------------------------------------------------
# test_mismatch.py : channel figures and the channel model
# ------------------------------------------------------------------------------

import cmath
import math
import pathlib
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import mismatch  # noqa: E402
import records  # noqa: E402
from records import RecordError  # noqa: E402

VDD = 1.2
LEVEL = 0.433
PERIOD = 12.5e-9
FIRST_EDGE = 2e-9
MEASURED = FIRST_EDGE + PERIOD + 10 * 25e-9
LATE = MEASURED + 112.5e-9
END = LATE + 75e-9
TONE = 2 * math.pi * 19.375e6


# ==============================================================================
# Synthetic transient of the mismatch deck
# ==============================================================================

def sequence(start, slope):
    """Corners of +level, -level and the two ramps from the edge at start."""
    first_ramp = start + 50e-9
    second_ramp = start + 62.5e-9
    low = LEVEL - 6.5e-9 * slope
    high = LEVEL + 1e-9 * slope
    return [(start - 11.5e-9, -LEVEL), (start - 10.5e-9, LEVEL), (start + 13.5e-9, LEVEL),
            (start + 14.5e-9, -LEVEL), (first_ramp - 11.5e-9, -LEVEL),
            (first_ramp - 10.5e-9, low), (first_ramp - 6.5e-9, low), (first_ramp + 1e-9, high),
            (first_ramp + 2e-9, low), (second_ramp - 6.5e-9, low), (second_ramp + 1e-9, high),
            (second_ramp + 2e-9, -LEVEL)]


def ramp_source(time, falling=False, shift=0.0):
    """Source difference of the deck: -level, then the sequence from an A and a B edge."""
    slope = -60e6 if falling else 60e6
    corners = [(0, -LEVEL)] + sequence(MEASURED + shift, slope) \
        + sequence(LATE + shift, slope) + [(1, -LEVEL)]
    return np.interp(time, *zip(*corners))


def synthetic_table(channels, swap_holds=False, swap_outputs=False, falling_ramp=False,
                    square=0.0, memory=0.0, kick=0.0, shift=0.0, end=END):
    """Deck-like waveforms whose held values follow gain, offset, delay and tau.

    square adds square * x^2 to every held value, and memory adds memory times
    the channel's previous sampled input. kick adds kick times the input 6.25 ns
    after the edge, where the other channel starts tracking while this one
    holds, so it differs between the channel that samples a sequence first and
    the one that samples it second.
    """
    time = np.arange(0, end, 10e-12)
    source = ramp_source(time, falling=falling_ramp, shift=shift)
    edges = FIRST_EDGE + PERIOD * np.arange(0, 45)
    edges = edges[edges < time[-1]]

    clock = np.zeros_like(time)
    for edge in edges:
        clock += np.clip((time - edge) / 50e-12 + 0.5, 0, 1) * (time < edge + PERIOD / 2)
    clock *= VDD

    table = {"time": time, "v(clk)": clock, "v(inp_src)": 0.55 + source / 2,
             "v(inn_src)": 0.55 - source / 2}
    for channel, first in (("a", 1), ("b", 2)):
        own = edges[first::2]
        other = edges[3 - first::2]
        parameters = channels[channel]
        hold = np.zeros_like(time)
        difference = np.zeros_like(time)
        gate = np.full_like(time, VDD)
        previous = 0.0
        for edge in own:
            after = [e for e in other if e > edge]
            end_of_hold = after[0] + 0.5e-9 if after else time[-1] + 1
            hold[(time >= edge + 0.3e-9) & (time < end_of_hold)] = VDD
            sampled = np.interp(edge + parameters.delay, time, source)
            value = parameters.gain * sampled + parameters.offset + square * sampled ** 2 \
                + memory * previous + kick * np.interp(edge + PERIOD / 2, time, source)
            previous = sampled
            difference[(time >= edge + 1e-9) & (time < edge + 2 * PERIOD)] = value
            fall = edge + parameters.delay + parameters.tau
            gate = np.minimum(gate, np.where((time > fall - 6 * PERIOD) & (time < fall + 4e-9),
                                             np.clip((time - fall) / -30e-12 + 0.5, 0, 1) * VDD,
                                             VDD))
        if swap_outputs and channel == "b":
            difference = -difference
        table[f"v(hold{channel})"] = hold
        table[f"v(out{channel}p)"] = 0.55 + difference / 2
        table[f"v(out{channel}n)"] = 0.55 - difference / 2
        table[f"v(xdut.g{channel})"] = gate
    if swap_holds:
        table["v(holda)"], table["v(holdb)"] = table["v(holdb)"], table["v(holda)"]
    return table


PAIR = {
    "a": mismatch.Channel(gain=1.0102, offset=2.0e-3, delay=-340e-12, tau=410e-12),
    "b": mismatch.Channel(gain=1.0131, offset=-1.0e-3, delay=-322e-12, tau=392e-12),
}


def true_differences(channels):
    a, b = channels["a"], channels["b"]
    return (200 * (b.gain - a.gain) / (a.gain + b.gain), 1e3 * (b.offset - a.offset),
            1e12 * (b.delay - a.delay))


def assert_channel(result, expected):
    assert result.gain == pytest.approx(expected.gain, rel=1e-9)
    assert result.offset == pytest.approx(expected.offset, abs=1e-9)
    assert result.delay == pytest.approx(expected.delay, abs=0.05e-12)
    assert result.tau == pytest.approx(expected.tau, abs=0.2e-12)


# ==============================================================================
# Gain, offset and instant from the transient
# ==============================================================================

@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_each_channel_gets_its_own_figures(first, second):
    channels = {first: PAIR["a"], second: PAIR["b"]}
    table = synthetic_table(channels)
    orders = mismatch.measure_orders(table, VDD, LEVEL)
    assert sorted(orders) == ["ab", "ba"]
    for order in orders.values():
        for channel in "ab":
            assert_channel(order[channel], channels[channel])
    result = mismatch.measure(table, VDD, LEVEL)
    for channel in "ab":
        assert_channel(result[channel], channels[channel])


def test_each_order_reads_its_own_edges():
    edges = mismatch.order_edges(synthetic_table(PAIR), VDD)
    assert edges["ab"]["a"] == pytest.approx(MEASURED + np.array([0, 25e-9, 50e-9]), abs=1e-12)
    assert edges["ab"]["b"] == pytest.approx(MEASURED + np.array([12.5e-9, 37.5e-9, 62.5e-9]),
                                             abs=1e-12)
    assert edges["ba"]["b"] == pytest.approx(LATE + np.array([0, 25e-9, 50e-9]), abs=1e-12)
    assert edges["ba"]["a"] == pytest.approx(LATE + np.array([12.5e-9, 37.5e-9, 62.5e-9]),
                                             abs=1e-12)


@pytest.mark.parametrize("kick", [2e-3, -2e-3])
def test_order_artefact_is_averaged_out(kick):
    # The first channel of a sequence holds +level and -level on a flat input,
    # and its ramp while the other channel's ramp starts; the second channel
    # holds each sample while the input steps. With 2e-3 of the input 6.25 ns
    # after the edge, each order reads about 11.3 ps of skew, 0.31 % of gain
    # and 0.38 mV of offset difference, with the sign of the order.
    table = synthetic_table(PAIR, kick=kick)
    orders = mismatch.measure_orders(table, VDD, LEVEL)
    true = np.array(true_differences(PAIR))
    sign = math.copysign(1, kick)
    for order, flip in (("ab", sign), ("ba", -sign)):
        error = np.array(mismatch.differences(orders[order])) - true
        expected = flip * np.array([-0.31, -0.375, 11.3])
        assert np.all(np.abs(error - expected) < [0.01, 0.01, 0.2])

    averaged = mismatch.differences(mismatch.measure(table, VDD, LEVEL))
    assert np.all(np.abs(np.array(averaged) - true) < [1e-3, 1e-6, 0.05])


@pytest.mark.parametrize("scale", [1, 2])
def test_skew_and_gain_difference_scale(scale):
    pair = {"a": PAIR["a"],
            "b": mismatch.Channel(gain=PAIR["a"].gain * (1 + scale * 2e-3), offset=PAIR["b"].offset,
                                  delay=PAIR["a"].delay + scale * 9e-12, tau=PAIR["b"].tau)}
    gain, offset, skew = mismatch.differences(mismatch.measure(synthetic_table(pair), VDD, LEVEL))
    assert skew == pytest.approx(scale * 9, abs=0.05)
    assert gain == pytest.approx(200 * scale * 2e-3 / (2 + scale * 2e-3), abs=1e-6)
    assert offset == pytest.approx(-3, abs=1e-6)


@pytest.mark.parametrize("late", ["a", "b"])
def test_a_channel_sampling_after_its_gate_fall_keeps_its_instant(late):
    # One channel's effective instant lies 40 ps after its bottom-plate fall,
    # as with a broken hold amplifier: its instant is kept, tau is the floor.
    channels = dict(PAIR)
    channels[late] = mismatch.Channel(gain=0.93, offset=4e-3, delay=100e-12, tau=-40e-12)
    table = synthetic_table(channels)
    orders = mismatch.measure_orders(table, VDD, LEVEL)
    results = [order for order in orders.values()] + [mismatch.measure(table, VDD, LEVEL)]
    for result in results:
        for channel in "ab":
            expected = channels[channel]
            assert result[channel].delay == pytest.approx(expected.delay, abs=0.05e-12)
            assert result[channel].lag == pytest.approx(expected.tau, abs=0.2e-12)
            assert result[channel].tau == pytest.approx(max(expected.tau, mismatch.TAU_FLOOR),
                                                        abs=0.2e-12)
            assert result[channel].gate_fall() == pytest.approx(expected.delay + expected.tau,
                                                                abs=0.2e-12)


@pytest.mark.parametrize("lags, tau", [((10e-12, -2e-12), 4e-12),
                                       ((-2e-12, 10e-12), 4e-12),
                                       ((2e-12, -10e-12), mismatch.TAU_FLOOR),
                                       ((-10e-12, 2e-12), mismatch.TAU_FLOOR)])
def test_mean_tau_follows_the_mean_lag(lags, tau):
    measured = [mismatch.Channel(gain=1.0 + index, offset=1e-3 * index, delay=-1e-12 * index,
                                 tau=max(lag, mismatch.TAU_FLOOR), lag=lag)
                for index, lag in enumerate(lags)]
    result = mismatch.mean_channel(measured)
    assert result.gain == pytest.approx(1.5)
    assert result.offset == pytest.approx(0.5e-3)
    assert result.delay == pytest.approx(-0.5e-12)
    assert result.lag == pytest.approx(sum(lags) / 2)
    assert result.tau == pytest.approx(tau)


@pytest.mark.parametrize("square, memory", [(5e-3, 0.0), (0.0, 3e-3), (-5e-3, -3e-3)])
def test_nonlinearity_and_memory_leave_the_instant(square, memory):
    # Read at zero input against the two-level offset, these terms would move
    # the instant by 15 ps and 43 ps. At +level they only scale the small input
    # step between the two instants, by the local gain over the two-level one.
    table = synthetic_table(PAIR, square=square, memory=memory)
    for order in mismatch.measure_orders(table, VDD, LEVEL).values():
        for channel in "ab":
            expected = PAIR[channel]
            assert order[channel].gain == pytest.approx(expected.gain - memory, rel=1e-6)
            scale = (2 * square * LEVEL + memory) / (expected.gain - memory)
            assert order[channel].delay == pytest.approx(expected.delay * (1 + scale),
                                                         abs=0.05e-12)


@pytest.mark.parametrize("early", ["a", "b"])
def test_a_channel_sampling_before_the_ramp_window_keeps_its_instant(early):
    # One channel's held ramp lies below the part of the ramp that the bench
    # reads (4 ns before the edge): its instant, 5 ns before the edge, is read
    # from the ramp's straight line extended, and the other channel's is not
    # moved.
    channels = dict(PAIR)
    channels[early] = mismatch.Channel(gain=0.98, offset=-3e-3, delay=-5e-9, tau=5.3e-9)
    result = mismatch.measure(synthetic_table(channels), VDD, LEVEL)
    for channel in "ab":
        assert result[channel].delay == pytest.approx(channels[channel].delay, abs=0.05e-12)
    skew = mismatch.differences(result)[2]
    sign = 1 if early == "a" else -1
    assert skew == pytest.approx(sign * (5e3 + PAIR["b" if early == "a" else "a"].delay * 1e12),
                                 abs=0.1)


@pytest.mark.parametrize("value, expected", [(0.4, -1e-9), (0.7, 2e-9), (-0.2, -7e-9),
                                             (0.05, -4.5e-9)])
def test_held_value_beyond_the_ramp_lies_on_its_line(value, expected):
    # A ramp of 0.1 V/ns through 0.5 V at the edge, read from 4 ns before it
    # to 0.9 ns after it: inside it the crossing, beyond it the line extended,
    # on the side of the value.
    edge = 100e-9
    time = np.arange(edge - 6e-9, edge + 2e-9, 10e-12)
    source = 0.5 + 1e8 * (time - edge)
    instant = mismatch.ramp_instant(time, source, edge, value)
    assert instant - edge == pytest.approx(expected, abs=1e-14)


def test_held_value_beyond_a_bent_ramp_fails():
    edge = 100e-9
    time = np.arange(edge - 6e-9, edge + 2e-9, 10e-12)
    source = 0.5 + 1e8 * (time - edge) + 2e15 * (time - edge) ** 2
    assert mismatch.ramp_instant(time, source, edge, 0.45) - edge < 0
    with pytest.raises(RecordError, match="not straight"):
        mismatch.ramp_instant(time, source, edge, 0.7)


def test_exchanged_output_pins_fail():
    with pytest.raises(RecordError, match="not positive"):
        mismatch.measure(synthetic_table(PAIR, swap_outputs=True), VDD, LEVEL)


def test_exchanged_channels_fail():
    with pytest.raises(RecordError, match="period after"):
        mismatch.measure(synthetic_table(PAIR, swap_holds=True), VDD, LEVEL)


def test_sequences_in_the_other_order_fail():
    # The whole stimulus one period later: channel B samples the first sequence.
    table = synthetic_table(PAIR, shift=PERIOD, end=END + PERIOD)
    with pytest.raises(RecordError, match="A-first sequence, channel B's ramp edge"):
        mismatch.measure(table, VDD, LEVEL)


def test_run_without_the_second_sequence_fails():
    table = synthetic_table(PAIR, end=LATE + 40e-9)
    with pytest.raises(RecordError):
        mismatch.measure(table, VDD, LEVEL)
    table = synthetic_table(PAIR, end=FIRST_EDGE + 10 * PERIOD)
    with pytest.raises(RecordError, match="fewer than"):
        mismatch.measure(table, VDD, LEVEL)


def test_falling_ramp_fails():
    with pytest.raises(RecordError, match="rise steadily"):
        mismatch.measure(synthetic_table(PAIR, falling_ramp=True), VDD, LEVEL)


def test_other_level_fails():
    with pytest.raises(RecordError, match="not"):
        mismatch.measure(synthetic_table(PAIR), VDD, 2 * LEVEL)


def test_missing_and_garbled_transient_fail(tmp_path):
    with pytest.raises(RecordError):
        records.read_table(tmp_path / "mismatch.dat", mismatch.COLUMNS)
    table = synthetic_table(PAIR)
    path = tmp_path / "mismatch.dat"
    with open(path, "w") as handle:
        handle.write(" ".join(mismatch.COLUMNS) + "\n")
        for row in range(5):
            handle.write(" ".join(f"{table[name][row]:.6e}" for name in mismatch.COLUMNS) + "\n")
        handle.write(" ".join(["abc"] * len(mismatch.COLUMNS)) + "\n")
    with pytest.raises(RecordError, match="not numeric"):
        records.read_table(path, mismatch.COLUMNS)
    with open(path, "w") as handle:
        handle.write(" ".join(mismatch.COLUMNS[:-1]) + "\n")
    with pytest.raises(RecordError, match="no column"):
        records.read_table(path, mismatch.COLUMNS)


# ==============================================================================
# Channel model
# ==============================================================================

def closed_form(channels, amplitude=0.5):
    """Image and offset spur of two channels against the tone, in dBc."""
    phasors = [c.gain * cmath.exp(1j * TONE * (c.delay + c.tau)) / (1 + 1j * TONE * c.tau)
               for c in (channels["a"], channels["b"])]
    tone = amplitude * abs(phasors[0] + phasors[1]) / 2
    image = amplitude * abs(phasors[0] - phasors[1]) / 2
    offset = abs(channels["a"].offset - channels["b"].offset) / 2
    return 20 * math.log10(image / tone), 20 * math.log10(offset / tone)


def model_figures(tmp_path, channels):
    mismatch.write_parameters(str(tmp_path / mismatch.PARAMETERS), channels)
    return mismatch.spectrum.figures(mismatch.run_model(str(tmp_path)))


KNOWN_PAIRS = [
    {"a": mismatch.Channel(gain=1.0, offset=1e-3, delay=-340e-12, tau=410e-12),
     "b": mismatch.Channel(gain=1.002, offset=-3e-3, delay=-320e-12, tau=390e-12)},
    {"a": mismatch.Channel(gain=1.004, offset=-2e-3, delay=-300e-12, tau=400e-12),
     "b": mismatch.Channel(gain=1.0, offset=-8e-3, delay=-302e-12, tau=400e-12)},
    # channel B with no tracking lag, sampled at its instant with the floor
    {"a": mismatch.Channel(gain=1.0, offset=1e-3, delay=-340e-12, tau=410e-12),
     "b": mismatch.Channel(gain=0.97, offset=5e-3, delay=40e-12, tau=mismatch.TAU_FLOOR)},
]


@pytest.mark.parametrize("pair", KNOWN_PAIRS)
def test_model_spurs_match_the_closed_form(tmp_path, pair):
    result = model_figures(tmp_path, pair)
    image, offset = closed_form(pair)
    assert result.image_dbc == pytest.approx(image, abs=0.1)
    assert result.offset_dbc == pytest.approx(offset, abs=0.1)


def test_model_skew_is_the_ramp_instant_not_the_gate_fall(tmp_path):
    # Equal gains and offsets: 20 ps of effective skew, opposite tau skew.
    pair = {"a": mismatch.Channel(gain=1.0, offset=0.0, delay=-340e-12, tau=410e-12),
            "b": mismatch.Channel(gain=1.0, offset=1e-3, delay=-320e-12, tau=390e-12)}
    expected = 20 * math.log10(math.tan(TONE * 20e-12 / 2))
    assert model_figures(tmp_path, pair).image_dbc == pytest.approx(expected, abs=0.1)


def test_model_runs_in_a_relative_folder(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    mismatch.write_parameters(str(folder / mismatch.PARAMETERS), KNOWN_PAIRS[1])
    monkeypatch.chdir(tmp_path)
    assert len(mismatch.run_model("run")) == 128


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(RecordError, match="does not exist"):
        mismatch.run_model(str(tmp_path))


@pytest.mark.parametrize("damage", ["value", "line"])
def test_garbled_parameter_file_fails(tmp_path, damage):
    path = tmp_path / mismatch.PARAMETERS
    mismatch.write_parameters(str(path), KNOWN_PAIRS[0])
    lines = path.read_text().splitlines(keepends=True)
    if damage == "value":
        lines[3] = lines[3].split()[0] + " " + lines[3].split()[1] + " 1.0e-3x\n"
    else:
        del lines[5]
    path.write_text("".join(lines))
    with pytest.raises(RecordError):
        mismatch.run_model(str(tmp_path))


def test_parameter_that_is_not_finite_fails(tmp_path):
    pair = dict(KNOWN_PAIRS[0])
    pair["b"] = mismatch.Channel(gain=math.nan, offset=0.0, delay=0.0, tau=1e-10)
    with pytest.raises(RecordError, match="not finite"):
        mismatch.write_parameters(str(tmp_path / mismatch.PARAMETERS), pair)


def write_record(path, rows):
    with open(path, "w") as handle:
        handle.write("index,edge_time_s,channel,held_v\n")
        for index, (channel, value) in enumerate(rows):
            handle.write(f"{index},{1e-7 + index * PERIOD:.12e},{channel},{value}\n")


def test_model_record_must_alternate_from_a_and_be_complete(tmp_path):
    path = tmp_path / "record.csv"
    good = [("A" if index % 2 == 0 else "B", 0.1) for index in range(128)]
    write_record(path, good)
    assert len(mismatch.read_model_record(str(path))) == 128
    write_record(path, good[:127])
    with pytest.raises(RecordError, match="not 128"):
        mismatch.read_model_record(str(path))
    write_record(path, [("B" if channel == "A" else "A", value) for channel, value in good])
    with pytest.raises(RecordError, match="alternate"):
        mismatch.read_model_record(str(path))
    write_record(path, good[:10] + [("A", "nan?")] + good[11:])
    with pytest.raises(RecordError):
        mismatch.read_model_record(str(path))
    with pytest.raises(RecordError):
        mismatch.read_model_record(str(tmp_path / "none.csv"))


def test_icarus_is_installed():
    assert shutil.which("iverilog") and shutil.which("vvp")
