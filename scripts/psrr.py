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

import agree  # noqa: E402
import mismatch  # noqa: E402
import psrr_post  # noqa: E402
import records  # noqa: E402
from records import RecordError  # noqa: E402

ROOT = agree.ROOT
DECK = os.path.join(ROOT, "benches", "psrr.sp")
TABLE = "psrr.dat"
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

    The run decks include the kit's standard cells for the wake-up sequencer,
    which signoff does not supply to a command bench, and name the sequencer's
    d_cosim library by its full path.
    """
    cells = agree.standard_cells()
    decks = {}
    for name in RECORDS:
        _, run_deck = agree.run_deck(folder, name, header, netlist,
                                     extra=[f".include {cells}"], deck=deck)
        with open(run_deck) as handle:
            lines = handle.readlines()

        index, value = deck_ripple(lines)
        amplitude = psrr_post.ripple_amplitude(value)
        set_ripple(lines, index, f"{amplitude:.12g}" if name == "ripple" else "0")
        with open(run_deck, "w") as handle:
            handle.writelines(lines)
        decks[name] = run_deck
    return decks, amplitude


# ==============================================================================
# Bench
# ==============================================================================

def main():
    parser = argparse.ArgumentParser(description="psrr bench, both records at once")
    parser.add_argument("--deck", default=DECK, help="bench deck (default benches/psrr.sp)")
    arguments = parser.parse_args()

    # A time-out's SIGTERM must also end both ngspice processes.
    signal.signal(signal.SIGTERM, mismatch.stop)

    folder = records.run_folder()
    vdd = records.supply_voltage()
    header, netlist = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    decks, amplitude = write_decks(folder, header and os.path.abspath(header),
                                   netlist and os.path.abspath(netlist),
                                   os.path.abspath(arguments.deck))
    mismatch.run_decks(decks)

    built = {name: psrr_post.read_record(os.path.join(os.path.dirname(deck), TABLE), vdd)
             for name, deck in decks.items()}
    records.print_figures(psrr_post.supply_figures(built["ripple"], built["clean"],
                                                   amplitude))


if __name__ == "__main__":
    records.main_guard("psrr", main)
