#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fft_post.py : interleaved spectrum figures of the fft bench
# ------------------------------------------------------------------------------

import argparse
import os

import numpy as np

import records
import spectrum
from records import RecordError


def mean_current(time, current, start, stop):
    if start < time[0] or stop > time[-1]:
        raise RecordError("the power window lies outside the simulated time")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, current)
    return np.trapezoid(levels, points) / (stop - start)


def main():
    parser = argparse.ArgumentParser(description="fft bench figures")
    parser.add_argument("--input-amplitude", type=float, default=spectrum.INPUT_AMPLITUDE,
                        help="differential input amplitude in V (default 0.5)")
    parser.add_argument("--tone-bin", type=int, default=spectrum.TONE_BIN)
    parser.add_argument("--samples", type=int, default=128)
    parser.add_argument("--data", default="fft.dat", help="wrdata file in the run folder")
    arguments = parser.parse_args()

    folder = records.run_folder()
    vdd = records.supply_voltage()
    table = records.read_table(os.path.join(folder, arguments.data),
                               records.FFT_COLUMNS + ["isupply"])
    record = records.interleaved_record(table, vdd, arguments.samples)
    result = spectrum.figures(record.values, arguments.tone_bin, arguments.input_amplitude)

    # Supply power over the record
    current = mean_current(table["time"], table["isupply"],
                           record.edges[0], record.edges[-1] + record.period)
    if not current > 0:
        raise RecordError(f"the mean supply current {current:.4e} A is not positive")

    records.write_record(os.path.join(folder, "record.csv"), record)
    spectrum.write_spectrum(os.path.join(folder, "spectrum.csv"), record.values,
                            record.sample_rate, arguments.tone_bin)

    records.print_figures([
        ("tone_db",          result.tone_db),
        ("sfdr_dbc",         result.sfdr_dbc),
        ("sndr_db",          result.sndr_db),
        ("image_dbc",        result.image_dbc),
        ("offset_dbc",       result.offset_dbc),
        ("hd2_dbc",          result.hd2_dbc),
        ("hd3_dbc",          result.hd3_dbc),
        ("sample_rate_msps", record.sample_rate / 1e6),
        ("power_mw",         vdd * current * 1e3),
    ])


if __name__ == "__main__":
    records.main_guard("fft_post", main)
