# ------------------------------------------------------------------------------
# records.py : waveform reading and interleaved sample records
# ------------------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass

import numpy as np

HOLD_DELAY = 11e-9
PERIOD_TOLERANCE = 0.01


class RecordError(Exception):
    pass


# ==============================================================================
# Run folder and corner
# ==============================================================================

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise RecordError(f"run folder {folder} does not exist")
    return folder


def supply_voltage():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise RecordError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise RecordError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise RecordError(f"SIGNOFF_VDD is not a positive supply: {text!r}")
    return vdd


SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
                "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text, name):
    """A number as signoff passes a corner parameter, with a SPICE scale suffix."""
    lowered = text.strip().lower()
    for suffix in sorted(SPICE_SCALES, key=len, reverse=True):
        if lowered.endswith(suffix):
            mantissa, scale = lowered[:-len(suffix)], SPICE_SCALES[suffix]
            break
    else:
        mantissa, scale = lowered, 1.0
    try:
        value = float(mantissa) * scale
    except ValueError:
        raise RecordError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise RecordError(f"{name} is not finite: {text!r}")
    return value


def main_guard(name, main):
    try:
        main()
    except RecordError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        sys.exit(1)


def print_figures(figures):
    """Prints name = value lines, none of them unless every value is finite."""
    for name, value in figures:
        if not math.isfinite(value):
            raise RecordError(f"{name} is not finite ({value})")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


# ==============================================================================
# wrdata tables
# ==============================================================================

def read_table(path, names):
    """Columns picked by name from a wrdata file written with wr_vecnames."""
    if not os.path.isfile(path):
        raise RecordError(f"{path} does not exist")
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if not lines:
        raise RecordError(f"{path} is empty")

    header = [name.lower() for name in lines[0].split()]
    if len(set(header)) != len(header):
        raise RecordError(f"{path} repeats a column name")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise RecordError(f"{path} has no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise RecordError(f"{path} line {number} has {len(fields)} fields, "
                              f"the header {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path} line {number} is not numeric") from None
    if len(rows) < 2:
        raise RecordError(f"{path} holds fewer than two time points")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0]) + 2
        raise RecordError(f"{path} line {row} holds NaN or an infinite value")

    # wrdata prints eight digits unless numdgt is raised, so two close time
    # points can print alike. The repeat is dropped, and a step back fails.
    if "time" in header:
        step = np.diff(data[:, header.index("time")])
        if np.any(step < 0):
            row = int(np.argmax(step < 0)) + 3
            raise RecordError(f"{path} line {row} goes back in time")
        data = data[np.concatenate(([True], step > 0))]
    return {name: data[:, header.index(name.lower())] for name in names}


# ==============================================================================
# Edges and interpolation
# ==============================================================================

def crossings(time, values, level, rising=True):
    """Linearly interpolated times at which values cross level."""
    if rising:
        index = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    else:
        index = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    v0 = values[index]
    v1 = values[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, values, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise RecordError("a read instant lies outside the simulated time")
    return np.interp(instants, time, values)


def sampling_edges(clock_edges, hold_edges):
    """The last clock rise before each rise of a channel's hold signal."""
    position = np.searchsorted(clock_edges, hold_edges, side="left") - 1
    return clock_edges[position[position >= 0]]


def clock_period(clock_edges):
    if len(clock_edges) < 3:
        raise RecordError("fewer than three CLK rising edges")
    return float(np.median(np.diff(clock_edges)))


def first_rise(time, values, level, name, after=None):
    edges = crossings(time, values, level, rising=True)
    if after is not None:
        edges = edges[edges >= after]
    if len(edges) == 0:
        raise RecordError(f"{name} never rises through {level:.3f} V")
    return float(edges[0])


# ==============================================================================
# Interleaved record
# ==============================================================================

@dataclass
class Record:
    edges: np.ndarray
    channels: np.ndarray
    values: np.ndarray
    common: np.ndarray
    period: float

    @property
    def sample_rate(self):
        return (len(self.edges) - 1) / (self.edges[-1] - self.edges[0])


FFT_COLUMNS = ["time", "v(clk)", "v(ready)", "v(holda)", "v(holdb)",
               "v(outap)", "v(outan)", "v(outbp)", "v(outbn)"]


def interleaved_record(table, vdd, samples, hold_delay=HOLD_DELAY):
    """Alternating A and B samples from the first A edge after READY rises."""
    time = table["time"]
    level = vdd / 2
    clock_edges = crossings(time, table["v(clk)"], level)
    period = clock_period(clock_edges)
    ready = first_rise(time, table["v(ready)"], level, "READY")

    events = []
    for channel in "ab":
        holds = crossings(time, table[f"v(hold{channel})"], level)
        for edge in sampling_edges(clock_edges, holds):
            events.append((float(edge), channel))
    events.sort()
    events = [event for event in events if event[0] >= ready]
    start = next((i for i, event in enumerate(events) if event[1] == "a"), None)
    if start is None:
        raise RecordError("no channel A sampling edge after READY rises")
    events = events[start:start + samples]
    if len(events) < samples:
        raise RecordError(f"only {len(events)} of {samples} samples after READY")

    edges = np.array([event[0] for event in events])
    channels = np.array([event[1] for event in events])
    expected = np.array(["a" if i % 2 == 0 else "b" for i in range(samples)])
    wrong = np.nonzero(channels != expected)[0]
    if len(wrong):
        raise RecordError(f"sample {wrong[0]} at {edges[wrong[0]]:.4e} s is from "
                          f"channel {channels[wrong[0]].upper()}, the channels "
                          f"do not alternate")
    spacing = np.diff(edges)
    bad = np.nonzero(np.abs(spacing - period) > PERIOD_TOLERANCE * period)[0]
    if len(bad):
        raise RecordError(f"samples {bad[0]} and {bad[0] + 1} are "
                          f"{spacing[bad[0]]:.4e} s apart, the CLK period is "
                          f"{period:.4e} s")

    reads = edges + hold_delay
    values = np.empty(samples)
    common = np.empty(samples)
    for channel in "ab":
        mask = channels == channel
        positive = value_at(time, table[f"v(out{channel}p)"], reads[mask])
        negative = value_at(time, table[f"v(out{channel}n)"], reads[mask])
        values[mask] = positive - negative
        common[mask] = (positive + negative) / 2
    return Record(edges, channels, values, common, period)


def write_record(path, record):
    with open(path, "w") as handle:
        handle.write("index,edge_time_s,channel,held_v\n")
        for index, (edge, channel, value) in enumerate(
                zip(record.edges, record.channels, record.values)):
            handle.write(f"{index},{edge:.12e},{channel.upper()},{value:.12e}\n")


def read_record(path):
    """Edge times, channels and held values from a record.csv."""
    if not os.path.isfile(path):
        raise RecordError(f"{path} does not exist")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if not lines or lines[0] != "index,edge_time_s,channel,held_v":
        raise RecordError(f"{path} has no record header")
    edges, channels, values = [], [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 4 or fields[2] not in ("A", "B"):
            raise RecordError(f"{path} line {number} is not a record row")
        try:
            index, edge, value = int(fields[0]), float(fields[1]), float(fields[3])
        except ValueError:
            raise RecordError(f"{path} line {number} is not numeric") from None
        if index != number - 2 or not (math.isfinite(edge) and math.isfinite(value)):
            raise RecordError(f"{path} line {number} is out of order or not finite")
        edges.append(edge)
        channels.append(fields[2].lower())
        values.append(value)
    if len(values) < 4:
        raise RecordError(f"{path} holds fewer than four samples")
    edges = np.array(edges)
    if np.any(np.diff(edges) <= 0):
        raise RecordError(f"{path} edge times do not increase")
    return edges, np.array(channels), np.array(values)
