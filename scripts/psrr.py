#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# psrr.py : supply rejection, both records simulated at once
# ------------------------------------------------------------------------------

import argparse
import os
import re
import signal
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import decks  # noqa: E402
import psrr_post  # noqa: E402
import records  # noqa: E402
from records import RecordError  # noqa: E402

ROOT = decks.ROOT
DECK = os.path.join(ROOT, "benches", "fft.sp")
TABLE = "fft.dat"
RECORDS = ("ripple", "clean")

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

    Both records are the fft bench's deck, the one with ripple at the amplitude
    of the specification (10 mVpp) or the one that signoff sets, the other as
    written, without ripple, so that it is the fft bench's own record and runs
    once in a signoff run. The run decks include the kit's standard cells for
    the wake-up sequencer, which signoff does not supply to a command bench,
    and name the sequencer's d_cosim library by its full path.
    """
    amplitude = psrr_post.ripple_amplitude()
    written = {}
    for name in RECORDS:
        _, run_deck = decks.whole_circuit_deck(folder, name, header, netlist, deck)
        with open(run_deck) as handle:
            lines = handle.readlines()
        index, value = deck_ripple(lines)
        if value != 0:
            raise RecordError(f"the deck {deck} sets a ripple of {value:g} V; the record "
                              f"without ripple must be the fft bench's, with none")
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
    parser = argparse.ArgumentParser(description="psrr bench, both records at once")
    parser.add_argument("--deck", default=DECK, help="bench deck (default benches/fft.sp)")
    arguments = parser.parse_args()

    # A time-out's SIGTERM must also end both ngspice processes.
    signal.signal(signal.SIGTERM, decks.stop)

    folder = records.run_folder()
    vdd = records.supply_voltage()
    header, netlist = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    runs, amplitude = write_decks(folder, header, netlist, arguments.deck)
    decks.run_decks(runs, share=True)

    built = {name: psrr_post.read_record(os.path.join(os.path.dirname(deck), TABLE), vdd)
             for name, deck in runs.items()}
    records.print_figures(psrr_post.supply_figures(built["ripple"], built["clean"],
                                                   amplitude))


if __name__ == "__main__":
    records.main_guard("psrr", main)
