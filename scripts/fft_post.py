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

START_SAMPLES = 8


def spur_bins(tone_bin, count):
    """The tone, its second and third harmonic, and the images of all three."""
    half = count // 2
    bins = []
    for order in (1, 2, 3):
        folded = spectrum.aliased_bin(order * tone_bin, count)
        bins += [folded, half - folded]
    return sorted({bin_ for bin_ in bins if 0 < bin_ < half})


def start_error(values, tone_bin, input_amplitude, start_samples=START_SAMPLES):
    """Largest deviation of the first samples from a fit over the second half.

    The fit holds DC, fs/2, the tone and its known spurs (second and third
    harmonic and the images), so a circuit at the SFDR limit is not judged
    on its own distortion. Both figures are in percent of the input amplitude.
    """
    values = np.asarray(values, dtype=float)
    count = len(values)
    half = count // 2
    if count < 4 * start_samples or count % 2:
        raise RecordError(f"a record of {count} samples is too short for the start check")
    index = np.arange(count)
    columns = [np.ones(count), np.cos(np.pi * index)]
    for bin_ in spur_bins(tone_bin, count):
        phase = 2 * np.pi * bin_ * index / count
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns)
    weights, _, rank, _ = np.linalg.lstsq(basis[half:], values[half:], rcond=None)
    if rank < basis.shape[1]:
        raise RecordError("the fit over the record's second half is singular")
    residual = values - basis @ weights
    scale = 100 / input_amplitude
    return (scale * np.abs(residual[:start_samples]).max(),
            scale * np.abs(residual[half:]).max())


def mean_current(time, current, start, stop):
    if start < time[0] or stop > time[-1]:
        raise RecordError("the power window lies outside the simulated time")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, current)
    return np.trapezoid(levels, points) / (stop - start)


def spectrum_figures(folder, table, vdd, input_amplitude=spectrum.INPUT_AMPLITUDE,
                     tone_bin=spectrum.TONE_BIN, samples=128):
    """Figures of one whole-circuit table and its interleaved record, which is
    written to folder as record.csv and spectrum.csv."""
    record = records.interleaved_record(table, vdd, samples)
    result = spectrum.figures(record.values, tone_bin, input_amplitude)
    start_pct, fit_pct = start_error(record.values, tone_bin, input_amplitude)

    # Supply power over the record
    current = mean_current(table["time"], table["isupply"],
                           record.edges[0], record.edges[-1] + record.period)
    if not current > 0:
        raise RecordError(f"the mean supply current {current:.4e} A is not positive")

    records.write_record(os.path.join(folder, "record.csv"), record)
    spectrum.write_spectrum(os.path.join(folder, "spectrum.csv"), record.values,
                            record.sample_rate, tone_bin)

    return record, [
        ("tone_db",          result.tone_db),
        ("sfdr_dbc",         result.sfdr_dbc),
        ("sndr_db",          result.sndr_db),
        ("image_dbc",        result.image_dbc),
        ("offset_dbc",       result.offset_dbc),
        ("hd2_dbc",          result.hd2_dbc),
        ("hd3_dbc",          result.hd3_dbc),
        ("sample_rate_msps", record.sample_rate / 1e6),
        ("power_mw",         vdd * current * 1e3),
        ("start_error_pct",  start_pct),
        ("fit_residual_pct", fit_pct),
    ]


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
    _, figures = spectrum_figures(folder, table, vdd, arguments.input_amplitude,
                                  arguments.tone_bin, arguments.samples)
    records.print_figures(figures)


if __name__ == "__main__":
    records.main_guard("fft_post", main)
