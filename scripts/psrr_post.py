#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# psrr_post.py : supply rejection from records with and without ripple
# ------------------------------------------------------------------------------

import argparse
import math
import os

import numpy as np

import records
import spectrum
from records import RecordError

RIPPLE_AMPLITUDE = 5e-3
RIPPLE_BIN = 2
SAMPLES = 128


def ripple_amplitude(default=RIPPLE_AMPLITUDE):
    """The deck's ripple amplitude, or the ripple parameter that signoff sets."""
    # signoff sim --at ripple=1.58m sets the deck's parameter and SIGNOFF_RIPPLE
    amplitude = default
    if "SIGNOFF_RIPPLE" in os.environ:
        amplitude = records.spice_number(os.environ["SIGNOFF_RIPPLE"], "SIGNOFF_RIPPLE")
    if not amplitude > 0:
        raise RecordError("the ripple amplitude must be positive")
    return amplitude


def read_record(path, vdd, samples=SAMPLES):
    return records.interleaved_record(records.read_table(path, records.FFT_COLUMNS),
                                      vdd, samples)


def supply_figures(ripple, clean, amplitude, ripple_bin=RIPPLE_BIN):
    """psrr_db, psrr_bin and cm_psrr_db from the records with and without ripple."""
    if not 0 < ripple_bin <= len(clean.values) // 2:
        raise RecordError(f"ripple bin {ripple_bin} is outside the spectrum")

    # Both records must sample the same instants.
    offset = np.abs(ripple.edges - clean.edges).max()
    if offset > records.PERIOD_TOLERANCE * clean.period:
        raise RecordError(f"the two records are {offset:.4e} s apart in time")

    # The ripple sidebands fall on the image bins, so only the complex
    # difference of the two spectra separates them from mismatch spurs.
    difference = spectrum.single_sided(ripple.values) - spectrum.single_sided(clean.values)
    worst = np.abs(difference[1:]).max()
    if not worst > 0:
        raise RecordError("the records with and without ripple are identical")

    common = (spectrum.single_sided(ripple.common)
              - spectrum.single_sided(clean.common))[ripple_bin]
    if not abs(common) > 0:
        raise RecordError("the common-mode records show no ripple at all")

    return [
        ("psrr_db",    20 * math.log10(amplitude / worst)),
        ("psrr_bin",   float(np.argmax(np.abs(difference[1:])) + 1)),
        ("cm_psrr_db", 20 * math.log10(amplitude / abs(common))),
    ]


def main():
    parser = argparse.ArgumentParser(description="psrr bench figures")
    parser.add_argument("--ripple-amplitude", type=float, default=RIPPLE_AMPLITUDE,
                        help="ripple amplitude in V (default 5 mV, 10 mVpp); "
                             "a ripple parameter set by signoff takes its place")
    parser.add_argument("--ripple-bin", type=int, default=RIPPLE_BIN,
                        help="bin of the ripple frequency (default 2, 1.25 MHz)")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--ripple-data", default="psrr_ripple.dat")
    parser.add_argument("--clean-data", default="psrr_clean.dat")
    arguments = parser.parse_args()

    amplitude = ripple_amplitude(arguments.ripple_amplitude)
    if not 0 < arguments.ripple_bin <= arguments.samples // 2:
        raise RecordError(f"ripple bin {arguments.ripple_bin} is outside the spectrum")

    folder = records.run_folder()
    vdd = records.supply_voltage()
    ripple = read_record(os.path.join(folder, arguments.ripple_data), vdd, arguments.samples)
    clean = read_record(os.path.join(folder, arguments.clean_data), vdd, arguments.samples)
    records.print_figures(supply_figures(ripple, clean, amplitude, arguments.ripple_bin))


if __name__ == "__main__":
    records.main_guard("psrr_post", main)
