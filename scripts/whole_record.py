#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# whole_record.py : one whole-circuit deck, run in a folder of the bench's run
# ------------------------------------------------------------------------------
# Writes the deck with the cells that signoff supplies and the kit's standard
# cells for the wake-up sequencer into $SIGNOFF_DIR/NAME, and runs it. The same
# deck at the same corner runs once in a signoff run: the fft bench, the psrr
# bench's record without ripple and the agree bench's record share it.

import argparse
import os
import signal
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import decks  # noqa: E402
import records  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="run one whole-circuit deck")
    parser.add_argument("--deck", required=True, help="bench deck, for example benches/fft.sp")
    parser.add_argument("--name", default="fft", help="folder of the run in $SIGNOFF_DIR")
    arguments = parser.parse_args()

    signal.signal(signal.SIGTERM, decks.stop)
    folder = records.run_folder()
    header, netlist = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    _, deck = decks.whole_circuit_deck(folder, arguments.name, header, netlist, arguments.deck)
    if decks.run_decks({arguments.name: deck}, share=True):
        print(f"whole_record: the {arguments.name} run failed under KLU and was repeated "
              f"with the default solver", file=sys.stderr)


if __name__ == "__main__":
    records.main_guard("whole_record", main)
