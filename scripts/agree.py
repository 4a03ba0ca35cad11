# ------------------------------------------------------------------------------
# agree.py : model parameters from block runs, model against transistors
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import signal
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import channel_model  # noqa: E402
import decks  # noqa: E402
import mismatch  # noqa: E402
import records  # noqa: E402
import spectrum  # noqa: E402
from records import RecordError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")


# ==============================================================================
# Block runs
# ==============================================================================

def run_deck(folder, name, header, netlist):
    """Writes benches/NAME.sp into folder/NAME."""
    return decks.run_deck(folder, name, header, netlist, os.path.join(BENCHES, f"{name}.sp"))


PRINTED = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def printed_values(path, names):
    """Values that an ngspice deck printed as name = value."""
    values = {}
    with open(path) as handle:
        for line in handle:
            match = PRINTED.match(line)
            if match and match.group(1) in names:
                values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise RecordError(f"{path} printed no {', '.join(missing)}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise RecordError(f"{path}: {name} is not finite")
    return values


def settle_ratio(values):
    """Held value at 11 ns over the value after a long hold, less 1."""
    if not abs(values["final"]) > 0.1:
        raise RecordError(f"the settle run's final value {values['final']:.4g} V is not "
                          f"a full-scale hold")
    return values["held"] / values["final"] - 1


# ==============================================================================
# Channel tone
# ==============================================================================

TONE_COLUMNS = ["time", "v(clk)", "v(holda)", "v(holdb)", "v(outap)", "v(outan)",
                "v(outbp)", "v(outbn)", "v(inp_src)", "v(inn_src)"]
TONE_FREQUENCY = 19.375e6
TONE_AMPLITUDE = 0.5
TONE_SAMPLES = 64


@dataclass
class ToneFit:
    gain: float          # held tone over the input tone
    delay: float         # phase delay of the held tone, CLK edge to instant (s)
    offset: float        # DC of the held record (V)
    second: complex      # second harmonic against the tone, phase of its instant
    third: complex       # third harmonic against the tone, phase of its instant


def tone_samples(table, channel, vdd, count=TONE_SAMPLES):
    """CLK edges and held outputs of the channel's last count samples."""
    time = table["time"]
    clock = records.crossings(time, table["v(clk)"], vdd / 2)
    holds = records.crossings(time, table[f"v(hold{channel})"], vdd / 2)
    edges = records.sampling_edges(clock, holds)
    edges = edges[edges + records.HOLD_DELAY <= time[-1]]
    if len(edges) < count:
        raise RecordError(f"channel {channel.upper()} has {len(edges)} held samples, "
                          f"not {count}")
    edges = edges[-count:]
    reads = edges + records.HOLD_DELAY
    held = (records.value_at(time, table[f"v(out{channel}p)"], reads) -
            records.value_at(time, table[f"v(out{channel}n)"], reads))
    return edges, held


def tone_fit(edges, held, frequency=TONE_FREQUENCY, amplitude=TONE_AMPLITUDE):
    """Fit of DC, the tone and its second and third harmonic at the edges.

    The input is amplitude * sin(w t). Each harmonic k is written as
    Im(C_k exp(j k w t)), so the tone is C_1 = gain * amplitude * exp(j w d)
    for a channel that samples d after its edge. The harmonics are returned
    against the tone and turned back by k w d, so a memoryless polynomial
    gives a real number.
    """
    edges = np.asarray(edges, dtype=float)
    held = np.asarray(held, dtype=float)
    if len(edges) != len(held) or len(edges) < 16:
        raise RecordError("the tone record is too short to fit")
    if not np.all(np.isfinite(held)):
        raise RecordError("a held sample of the tone record is not finite")
    omega = 2 * math.pi * frequency
    columns = [np.ones_like(edges)]
    for order in (1, 2, 3):
        columns += [np.sin(order * omega * edges), np.cos(order * omega * edges)]
    weights, _, rank, _ = np.linalg.lstsq(np.column_stack(columns), held, rcond=None)
    if rank < len(columns):
        raise RecordError("the tone fit is singular")
    phasor = {order: complex(weights[2 * order - 1], weights[2 * order]) for order in (1, 2, 3)}
    tone = abs(phasor[1])
    if not tone > 0.1 * amplitude:
        raise RecordError(f"the held tone of {tone:.4g} V is far below the input")
    delay = math.atan2(phasor[1].imag, phasor[1].real) / omega
    turn = {order: phasor[order] / tone * complex(math.cos(order * omega * delay),
                                                  -math.sin(order * omega * delay))
            for order in (2, 3)}
    return ToneFit(gain=tone / amplitude, delay=delay, offset=float(weights[0]),
                   second=turn[2], third=turn[3])


def polynomial_terms(fits, amplitude=TONE_AMPLITUDE):
    """Second- and third-order coefficients of x + a2 x^2 + a3 x^3.

    With x = A sin(theta) the polynomial gives -(a2 A / 2) cos(2 theta) and
    -(a3 A^2 / 4) sin(3 theta) against the tone. Each coefficient keeps the
    size of the measured harmonic, averaged over both channels, and the sign
    of its part in the polynomial's phase.
    """
    second = np.mean([abs(fit.second) * math.copysign(1, (1j * fit.second).real)
                      for fit in fits])
    third = np.mean([abs(fit.third) * math.copysign(1, -fit.third.real) for fit in fits])
    return 2 * second / amplitude, 4 * third / amplitude ** 2


def model_channel(fit, tau, settle, second, third,
                  frequency=TONE_FREQUENCY, amplitude=TONE_AMPLITUDE):
    """Model parameters that give the fitted tone through first-order tracking."""
    omega = 2 * math.pi * frequency
    tracking = 1 / math.sqrt(1 + (omega * tau) ** 2)
    swing = tracking * amplitude
    gain = fit.gain / ((1 + settle) * tracking * (1 + 0.75 * third * swing ** 2))
    delay = fit.delay - tau + math.atan(omega * tau) / omega
    offset = fit.offset - gain * (1 + settle) * second * swing ** 2 / 2
    return channel_model.Channel(gain=gain, offset=offset, delay=delay, tau=tau)


def harmonic_dbc(coefficient, order, amplitude=TONE_AMPLITUDE):
    """Harmonic of a tone of the given amplitude made by one power term."""
    level = abs(coefficient) * amplitude ** (order - 1) / 2 ** (order - 1)
    return 20 * math.log10(level) if level > 0 else -math.inf


# ==============================================================================
# Bench
# ==============================================================================

# Longest first, since a small machine queues them
BLOCK_RUNS = ("channel_tone", "settle", "mismatch")


def block_decks(folder, header, netlist):
    """Run decks of the block runs, by name."""
    return {name: run_deck(folder, name, header, netlist)[1] for name in BLOCK_RUNS}


def block_parameters(folder, vdd, header, netlist, noise=True):
    """Model parameters from the block runs at the corner of the run, once the
    decks of block_decks have run."""

    # Tracking time constant of each channel
    table = records.read_table(os.path.join(folder, "mismatch", mismatch.TABLE),
                               mismatch.COLUMNS)
    ramps = mismatch.measure(table, vdd, mismatch.LEVEL)

    # Held value at 11 ns after a full-scale step
    settle = settle_ratio(printed_values(os.path.join(folder, "settle", "run.log"),
                                         ("held", "final")))

    # Gain, instant, offset and harmonics of each channel on the tone
    table = records.read_table(os.path.join(folder, "channel_tone", "channel_tone.dat"),
                               TONE_COLUMNS)
    fits = {channel: tone_fit(*tone_samples(table, channel, vdd)) for channel in "ab"}

    # Output noise, an estimate from .noise. The noise bench finds no
    # operating point at the fast corner, so the parameter run may go on
    # without it and say so.
    output_noise, notes = 0.0, []
    if noise:
        try:
            path, deck = run_deck(folder, "noise", header, netlist)
            decks.run_ngspice(path, deck)
            output_noise = 1e-6 * printed_values(os.path.join(path, "run.log"),
                                                 ("output_uvrms",))["output_uvrms"]
        except RecordError as error:
            if noise != "optional":
                raise
            notes.append(f"output noise not measured, so the noise term is 0: {error}")

    second, third = polynomial_terms([fits["a"], fits["b"]])
    shared = channel_model.Shared(settle=settle, second=second, third=third, noise=output_noise)
    channels = {channel: model_channel(fits[channel], ramps[channel].tau, settle, second, third)
                for channel in "ab"}
    return channels, shared, notes


def parameter_figures(channels, shared):
    a, b = channels["a"], channels["b"]
    return [
        ("gain_a",        a.gain),
        ("gain_b",        b.gain),
        ("offset_a_mv",   1e3 * a.offset),
        ("offset_b_mv",   1e3 * b.offset),
        ("delay_a_ps",    1e12 * a.delay),
        ("delay_b_ps",    1e12 * b.delay),
        ("tau_a_ps",      1e12 * a.tau),
        ("tau_b_ps",      1e12 * b.tau),
        ("skew_ps",       1e12 * (b.delay - a.delay)),
        ("settle_ppm",    1e6 * shared.settle),
        ("second_per_v",  shared.second),
        ("third_per_v2",  shared.third),
        ("noise_uvrms",   1e6 * shared.noise),
    ]


def run_parameters():
    """The block runs alone, for the model's long records at any corner."""
    folder = records.run_folder()
    vdd = records.supply_voltage()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    signal.signal(signal.SIGTERM, decks.stop)
    decks.run_decks(block_decks(folder, header, netlist))
    channels, shared, notes = block_parameters(folder, vdd, header, netlist, noise="optional")
    channel_model.write_parameters(os.path.join(folder, channel_model.PARAMETERS),
                                   channels, shared, notes)
    for note in notes:
        print(f"agree: {note}", file=sys.stderr)
    records.print_figures(parameter_figures(channels, shared) +
                          [("noise_measured", 0.0 if notes else 1.0)])


# The agreement is judged to 1.5 dB on an SNDR near 92 dB, so the transistor
# record runs at the configuration's reltol of 1e-4 in place of the
# whole-circuit decks' 1e-3. At 1e-3 the record carries a residual near
# -96 dBc from the integration, which moved SNDR by 1.1 dB and the third
# harmonic by 4.3 dB at typical (mismatch records, section 12.7).
WHOLE_CIRCUIT_TOLERANCE = ".options reltol=1e-3 klu method=trap"
RECORD_TOLERANCE = ".options reltol=1e-4 klu method=trap"


def tighten_tolerance(deck):
    """Puts the record's tolerance in place of the whole-circuit one, which the
    deck must hold exactly once."""
    with open(deck) as handle:
        lines = handle.read().split("\n")
    found = [index for index, line in enumerate(lines)
             if line.strip() == WHOLE_CIRCUIT_TOLERANCE]
    if len(found) != 1:
        raise RecordError(f"{deck} holds the line '{WHOLE_CIRCUIT_TOLERANCE}' "
                          f"{len(found)} times, not once")
    lines[found[0]] = RECORD_TOLERANCE
    with open(deck, "w") as handle:
        handle.write("\n".join(lines))


def run_agreement():
    folder = records.run_folder()
    vdd = records.supply_voltage()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")

    # Whole circuit and the block runs, side by side. The whole-circuit record
    # is the fft bench's deck without ripple, simulated here.
    whole_folder, whole_deck = decks.whole_circuit_deck(folder, "fft", header, netlist,
                                                        os.path.join(BENCHES, "fft.sp"))
    tighten_tolerance(whole_deck)
    signal.signal(signal.SIGTERM, decks.stop)
    decks.run_decks({"fft": whole_deck, **block_decks(folder, header, netlist)})
    channels, shared, _ = block_parameters(folder, vdd, header, netlist, noise=False)

    # Transistor record
    table = records.read_table(os.path.join(whole_folder, "fft.dat"),
                               records.FFT_COLUMNS + ["isupply"])
    record = records.interleaved_record(table, vdd, channel_model.RECORD_LENGTH)
    records.write_record(os.path.join(whole_folder, "record.csv"), record)
    transistor = spectrum.figures(record.values)

    # Model, noise off, on the same record
    channel_model.write_parameters(os.path.join(folder, channel_model.PARAMETERS),
                                   channels, shared)
    model = spectrum.figures(channel_model.run_model(folder, noise=False))

    records.print_figures([
        ("sndr_delta_db",        abs(model.sndr_db - transistor.sndr_db)),
        ("sndr_transistor_db",   transistor.sndr_db),
        ("sndr_model_db",        model.sndr_db),
        ("sfdr_transistor_dbc",  transistor.sfdr_dbc),
        ("sfdr_model_dbc",       model.sfdr_dbc),
        ("image_transistor_dbc", transistor.image_dbc),
        ("image_model_dbc",      model.image_dbc),
        ("hd3_transistor_dbc",   transistor.hd3_dbc),
        ("hd3_model_dbc",        model.hd3_dbc),
        ("hd2_transistor_dbc",   transistor.hd2_dbc),
        ("hd2_model_dbc",        model.hd2_dbc),
    ] + parameter_figures(channels, shared))


def main():
    parser = argparse.ArgumentParser(description="model against transistors")
    parser.add_argument("--parameters", action="store_true",
                        help="run the block runs alone and write the parameter file")
    if parser.parse_args().parameters:
        run_parameters()
    else:
        run_agreement()


if __name__ == "__main__":
    records.main_guard("agree", main)
