# ------------------------------------------------------------------------------
# mismatch.py : channel gain, offset and skew, then the model's spurs
# ------------------------------------------------------------------------------

import os
import signal
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import decks  # noqa: E402
import records  # noqa: E402
import spectrum  # noqa: E402
from channel_model import (PARAMETERS, Channel, read_model_record,  # noqa: E402, F401
                           run_model, write_parameters)
from records import RecordError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "mismatch.sp")

HOLD_DELAY = records.HOLD_DELAY
RAMP_BEFORE = 4e-9
RAMP_AFTER = 0.9e-9
LEVEL_TOLERANCE = 0.01

TABLE = "mismatch.dat"
COLUMNS = ["time", "v(clk)", "v(holda)", "v(holdb)", "v(outap)", "v(outan)",
           "v(outbp)", "v(outbn)", "v(inp_src)", "v(inn_src)",
           "v(xdut.ga)", "v(xdut.gb)"]


# ==============================================================================
# Channel figures from the transient
# ==============================================================================

# A channel whose effective instant lies at or after its bottom-plate gate's
# fall shows no first-order tracking lag (a channel with a broken hold
# amplifier does). The model then samples it at its measured effective
# instant with this small tau, which leaves the three held values it is
# measured from unchanged.
TAU_FLOOR = 1e-12


# The transient ends with two sequences of six samples, +level of both
# channels, -level of both and the ramps, the first from a channel A edge and
# the second from a channel B edge, with -level samples between them.
ORDERS = ("ab", "ba")
SEQUENCE = 6
GAP = 3


def source_difference(table):
    return table["v(inp_src)"] - table["v(inn_src)"]


def sampling_events(table, vdd):
    """Edge and channel of every sample held by the end of the run, in time order."""
    time = table["time"]
    clock = records.crossings(time, table["v(clk)"], vdd / 2)
    events = []
    for channel in "ab":
        holds = records.crossings(time, table[f"v(hold{channel})"], vdd / 2)
        for edge in records.sampling_edges(clock, holds):
            if edge + HOLD_DELAY <= time[-1]:
                events.append((float(edge), channel))
    return sorted(events), records.clock_period(clock)


def order_edges(table, vdd):
    """+level, -level and ramp edges of each channel in each order."""
    events, period = sampling_events(table, vdd)
    count = 2 * SEQUENCE + GAP
    if len(events) < count:
        raise RecordError(f"the run holds {len(events)} samples, fewer than the {count} "
                          f"of the two sequences")
    events = events[-count:]
    channels = [channel for _, channel in events]
    if any(this == after for this, after in zip(channels, channels[1:])):
        raise RecordError("the channels do not alternate in the two sequences")

    orders = {}
    for order, part in zip(ORDERS, (events[:SEQUENCE], events[-SEQUENCE:])):
        edges = {channel: np.array([edge for edge, name in part if name == channel])
                 for channel in "ab"}
        first, second = order
        spacing = edges[second][2] - edges[first][2]
        if abs(spacing - period) > records.PERIOD_TOLERANCE * period:
            raise RecordError(f"in the {first.upper()}-first sequence, channel "
                              f"{second.upper()}'s ramp edge is {spacing:.4e} s after "
                              f"channel {first.upper()}'s, not one period after it")
        orders[order] = edges
    return orders


def held(table, channel, edge):
    time = table["time"]
    instant = edge + HOLD_DELAY
    return float(records.value_at(time, table[f"v(out{channel}p)"], instant) -
                 records.value_at(time, table[f"v(out{channel}n)"], instant))


# The ramp is a straight line, and a held value beyond its ends is placed on
# that line extended, at most this fraction of the ramp's span away from it.
STRAIGHTNESS = 1e-3


def ramp_instant(time, source, edge, value):
    """Time at which the rising source ramp around edge passes value.

    A channel whose held ramp lies beyond the ramp's ends (a broken channel)
    gets the instant at which the ramp's straight line, extended, passes the
    value, so that its skew and the image it makes are read, not lost.
    """
    inside = (time >= edge - RAMP_BEFORE) & (time <= edge + RAMP_AFTER)
    segment_time = time[inside]
    segment = source[inside]
    if len(segment) < 3 or np.any(np.diff(segment) <= 0):
        raise RecordError(f"the input does not rise steadily around {edge:.4e} s")
    if segment[0] < value < segment[-1]:
        return float(np.interp(value, segment, segment_time))
    centre = float(np.mean(segment_time))
    slope, intercept = np.polyfit(segment_time - centre, segment, 1)
    bend = np.max(np.abs(segment - (intercept + slope * (segment_time - centre))))
    if bend > STRAIGHTNESS * (segment[-1] - segment[0]):
        raise RecordError(f"the ramp around {edge:.4e} s is not straight, so the held "
                          f"ramp value {value:.4f} V beyond it has no instant")
    return centre + float((value - intercept) / slope)


def measure_channel(table, channel, edges, vdd, level):
    """Gain and offset from the two levels, effective instant from the ramp.

    The three edges are those of the +level, -level and ramp samples, and the
    ramp passes +level at its edge. The first and the last follow a -level
    sample, so the ramp's held value less the +level one is the input moved
    between the effective instant and the instant of the +level sample. The
    delay runs from the CLK edge to the effective sampling instant. The held
    ramp lags the input by the tracking time constant tau, so the effective
    instant lies tau before the fall of the bottom-plate gate; a channel with
    no such lag is given TAU_FLOOR.
    """
    time = table["time"]
    source = source_difference(table)
    inputs = records.value_at(time, source, edges)
    for index, expected in enumerate((level, -level, level)):
        if abs(inputs[index] - expected) > LEVEL_TOLERANCE * level:
            raise RecordError(f"channel {channel.upper()} sample at {edges[index]:.4e} s "
                              f"saw {inputs[index]:.4f} V, not {expected:.4f} V")

    outputs = [held(table, channel, edge) for edge in edges]
    gain = (outputs[0] - outputs[1]) / (inputs[0] - inputs[1])
    if not gain > 0:
        raise RecordError(f"channel {channel.upper()} gain {gain:.4g} is not positive")
    offset = outputs[0] - gain * inputs[0]
    instant = ramp_instant(time, source, edges[2],
                           inputs[0] + (outputs[2] - outputs[0]) / gain)

    # The boosted gate is high at VCMI plus most of vdd, and is read at half
    # of its level before the edge.
    boosted = table[f"v(xdut.g{channel})"]
    before = (time > edges[2] - 2e-9) & (time < edges[2])
    if not np.any(before):
        raise RecordError(f"channel {channel.upper()} has no bottom-plate gate samples "
                          f"before its ramp edge at {edges[2]:.4e} s")
    gate = records.crossings(time, boosted, float(np.max(boosted[before])) / 2, rising=False)
    gate = gate[(gate > edges[2]) & (gate < edges[2] + 1e-9)]
    if len(gate) != 1:
        raise RecordError(f"channel {channel.upper()} has no single bottom-plate gate "
                          f"fall within 1 ns of its ramp edge at {edges[2]:.4e} s")
    lag = float(gate[0]) - instant
    return Channel(gain=gain, offset=offset, delay=instant - edges[2],
                   tau=max(lag, TAU_FLOOR), lag=lag)


def measure_orders(table, vdd, level):
    """Both channels in the A-first and in the B-first sequence."""
    return {order: {channel: measure_channel(table, channel, edges[channel], vdd, level)
                    for channel in "ab"}
            for order, edges in order_edges(table, vdd).items()}


def mean_channel(measured):
    """Mean of one channel's figures over the orders.

    tau follows from the mean lag as in a single order, so a channel whose
    mean instant lies at or after its mean gate fall is given TAU_FLOOR.
    """
    mean = {name: float(np.mean([getattr(channel, name) for channel in measured]))
            for name in ("gain", "offset", "delay", "lag")}
    return Channel(tau=max(mean["lag"], TAU_FLOOR), **mean)


def average_orders(orders):
    return {channel: mean_channel([orders[order][channel] for order in ORDERS])
            for channel in "ab"}


def measure(table, vdd, level):
    """Both channels, each the mean of its figures in the two orders."""
    return average_orders(measure_orders(table, vdd, level))


def differences(channels):
    """Gain, offset and instant of channel B less channel A."""
    a, b = channels["a"], channels["b"]
    return (200 * (b.gain - a.gain) / (a.gain + b.gain), 1e3 * (b.offset - a.offset),
            1e12 * (b.delay - a.delay))


# ==============================================================================
# Bench
# ==============================================================================

LEVEL = 0.433


def main():
    folder = records.run_folder()
    vdd = records.supply_voltage()
    signal.signal(signal.SIGTERM, decks.stop)
    deck = decks.write_run_deck(folder, os.environ.get("SIGNOFF_HEADER"),
                          os.environ.get("SIGNOFF_NETLIST"), DECK)
    cpu, repeated = decks.run_ngspice(folder, deck)
    if repeated:
        print("mismatch: the run failed under KLU and was repeated with the default "
              "solver", file=sys.stderr)
    table = records.read_table(os.path.join(folder, TABLE), COLUMNS)

    orders = measure_orders(table, vdd, LEVEL)
    channels = average_orders(orders)
    write_parameters(os.path.join(folder, PARAMETERS), channels)
    result = spectrum.figures(run_model(folder))

    a, b = channels["a"], channels["b"]
    gain_diff, offset_diff, skew = differences(channels)
    gain_a_first, offset_a_first, skew_a_first = differences(orders["ab"])
    gain_b_first, offset_b_first, skew_b_first = differences(orders["ba"])
    records.print_figures([
        ("image_dbc", result.image_dbc),
        ("offset_dbc", result.offset_dbc),
        ("gain_diff_pct", gain_diff),
        ("offset_diff_mv", offset_diff),
        ("skew_ps", skew),
        ("gate_skew_ps", 1e12 * (b.gate_fall() - a.gate_fall())),
        ("gain_a", a.gain),
        ("gain_b", b.gain),
        ("offset_a_mv", 1e3 * a.offset),
        ("offset_b_mv", 1e3 * b.offset),
        ("delay_a_ps", 1e12 * a.delay),
        ("delay_b_ps", 1e12 * b.delay),
        ("tau_a_ps", 1e12 * a.tau),
        ("tau_b_ps", 1e12 * b.tau),
        ("lag_a_ps", 1e12 * a.lag),
        ("lag_b_ps", 1e12 * b.lag),
        ("gain_diff_a_first_pct", gain_a_first),
        ("gain_diff_b_first_pct", gain_b_first),
        ("offset_diff_a_first_mv", offset_a_first),
        ("offset_diff_b_first_mv", offset_b_first),
        ("skew_a_first_ps", skew_a_first),
        ("skew_b_first_ps", skew_b_first),
        ("spice_cpu_s", cpu),
        ("default_solver", 1.0 if repeated else 0.0),
    ])


if __name__ == "__main__":
    records.main_guard("mismatch", main)
