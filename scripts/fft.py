#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fft.py : interleaved spectrum and supply rejection, both records at once
# ------------------------------------------------------------------------------

import argparse
import os
import re
import signal
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import decks  # noqa: E402
import fft_post  # noqa: E402
import psrr_post  # noqa: E402
import records  # noqa: E402
import spectrum  # noqa: E402
from records import RecordError  # noqa: E402

ROOT = decks.ROOT
DECK = os.path.join(ROOT, "benches", "fft.sp")
TABLE = "fft.dat"
RECORDS = ("clean", "ripple")

RIPPLE_PARAMETER = re.compile(r"^(\s*\.param\b.*?\bripple\s*=\s*)([^\s{}]+)", re.IGNORECASE)


# ==============================================================================
# Run decks
# ==============================================================================

def deck_ripple(lines):
    """Index and value of the one .param line that sets the ripple."""
    found = [(index, match) for index, match in
             ((index, RIPPLE_PARAMETER.match(line)) for index, line in enumerate(lines))
             if match]
    if len(found) != 1:
        raise RecordError(f"the deck sets the ripple parameter on {len(found)} .param "
                          f"lines, not one")
    index, match = found[0]
    return index, records.spice_number(match.group(2), "the deck's ripple")


def set_ripple(lines, index, value):
    lines[index] = RIPPLE_PARAMETER.sub(lambda match: f"{match.group(1)}{value}",
                                        lines[index], count=1)


def write_decks(folder, header, netlist, deck=DECK):
    """One run deck a record, and the ripple amplitude of the ripple record.

    The clean record is the deck as written, which must set no ripple. The
    other is the same deck with ripple on the supply at the amplitude of the
    specification (10 mVpp) or the one that signoff sets.
    """
    amplitude = psrr_post.ripple_amplitude()
    written = {}
    for name in RECORDS:
        _, run_deck = decks.whole_circuit_deck(folder, name, header, netlist, deck)
        with open(run_deck) as handle:
            lines = handle.readlines()
        index, value = deck_ripple(lines)
        if value != 0:
            raise RecordError(f"the deck {deck} sets a ripple of {value:g} V; its clean "
                              f"record must have none")
        if name == "ripple":
            set_ripple(lines, index, f"{amplitude:.12g}")
            with open(run_deck, "w") as handle:
                handle.writelines(lines)
        written[name] = run_deck
    return written, amplitude


# ==============================================================================
# Bench
# ==============================================================================

def main():
    parser = argparse.ArgumentParser(description="fft bench, records with and without ripple")
    parser.add_argument("--deck", default=DECK, help="bench deck (default benches/fft.sp)")
    parser.add_argument("--input-amplitude", type=float, default=spectrum.INPUT_AMPLITUDE,
                        help="differential input amplitude in V (default 0.5)")
    parser.add_argument("--tone-bin", type=int, default=spectrum.TONE_BIN)
    parser.add_argument("--samples", type=int, default=psrr_post.SAMPLES)
    arguments = parser.parse_args()

    # A time-out's SIGTERM must also end both ngspice processes.
    signal.signal(signal.SIGTERM, decks.stop)

    folder = records.run_folder()
    vdd = records.supply_voltage()
    header, netlist = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    runs, amplitude = write_decks(folder, header, netlist, arguments.deck)
    if decks.run_decks(runs):
        print("fft: a record failed under KLU and was repeated with the default solver",
              file=sys.stderr)

    tables = {name: os.path.join(os.path.dirname(deck), TABLE) for name, deck in runs.items()}
    clean = records.read_table(tables["clean"], records.FFT_COLUMNS + ["isupply"])
    record, figures = fft_post.spectrum_figures(folder, clean, vdd, arguments.input_amplitude,
                                                arguments.tone_bin, arguments.samples)
    ripple = psrr_post.read_record(tables["ripple"], vdd, arguments.samples)
    supply = psrr_post.supply_figures(ripple, record, amplitude)
    records.print_figures(figures + supply)


if __name__ == "__main__":
    records.main_guard("fft", main)
