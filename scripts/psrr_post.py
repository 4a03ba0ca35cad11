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


def main():
    parser = argparse.ArgumentParser(description="psrr bench figures")
    parser.add_argument("--ripple-amplitude", type=float, default=5e-3,
                        help="ripple amplitude in V (default 5 mV, 10 mVpp); "
                             "a ripple parameter set by signoff takes its place")
    parser.add_argument("--ripple-bin", type=int, default=2,
                        help="bin of the ripple frequency (default 2, 1.25 MHz)")
    parser.add_argument("--samples", type=int, default=128)
    parser.add_argument("--ripple-data", default="psrr_ripple.dat")
    parser.add_argument("--clean-data", default="psrr_clean.dat")
    arguments = parser.parse_args()

    # signoff sim --at ripple=1.58m sets the deck's parameter and SIGNOFF_RIPPLE
    if "SIGNOFF_RIPPLE" in os.environ:
        arguments.ripple_amplitude = records.spice_number(os.environ["SIGNOFF_RIPPLE"],
                                                          "SIGNOFF_RIPPLE")
    if not arguments.ripple_amplitude > 0:
        raise RecordError("the ripple amplitude must be positive")
    if not 0 < arguments.ripple_bin <= arguments.samples // 2:
        raise RecordError(f"ripple bin {arguments.ripple_bin} is outside the spectrum")

    folder = records.run_folder()
    vdd = records.supply_voltage()
    built = {}
    for name in ("ripple", "clean"):
        path = os.path.join(folder, getattr(arguments, f"{name}_data"))
        table = records.read_table(path, records.FFT_COLUMNS)
        built[name] = records.interleaved_record(table, vdd, arguments.samples)
    ripple, clean = built["ripple"], built["clean"]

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
              - spectrum.single_sided(clean.common))[arguments.ripple_bin]
    if not abs(common) > 0:
        raise RecordError("the common-mode records show no ripple at all")

    records.print_figures([
        ("psrr_db",    20 * math.log10(arguments.ripple_amplitude / worst)),
        ("psrr_bin",   float(np.argmax(np.abs(difference[1:])) + 1)),
        ("cm_psrr_db", 20 * math.log10(arguments.ripple_amplitude / abs(common))),
    ])


if __name__ == "__main__":
    records.main_guard("psrr_post", main)
