#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_spectrum.py : spectrum plot of an interleaved record
# ------------------------------------------------------------------------------

import argparse

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

import records
import spectrum
from records import RecordError


def main():
    parser = argparse.ArgumentParser(description="spectrum plot of a record.csv")
    parser.add_argument("record", help="record.csv written by fft_post.py")
    parser.add_argument("output", help="PNG file")
    parser.add_argument("--tone-bin", type=int, default=spectrum.TONE_BIN)
    parser.add_argument("--input-amplitude", type=float, default=spectrum.INPUT_AMPLITUDE)
    arguments = parser.parse_args()

    edges, _, values = records.read_record(arguments.record)
    sample_rate = (len(edges) - 1) / (edges[-1] - edges[0])
    result = spectrum.figures(values, arguments.tone_bin, arguments.input_amplitude)
    rows = spectrum.spectrum_table(values, sample_rate, arguments.tone_bin)
    frequency = np.array([row[1] for row in rows]) / 1e6
    level = np.array([max(row[3], -160.0) for row in rows])[1:]
    frequency = frequency[1:]
    count = len(values)
    half = count // 2

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.vlines(frequency, -160, level, color="tab:blue", linewidth=1.2)
    axes.plot(frequency, level, "o", color="tab:blue", markersize=2.5)
    marks = [(arguments.tone_bin, "tone", "center"),
             (half - arguments.tone_bin, "image", "center"), (half, "fs/2", "right")]
    for index, label, align in marks:
        axes.annotate(label, (frequency[index - 1], level[index - 1]),
                      textcoords="offset points", xytext=(0, 6), ha=align,
                      fontsize=8, color="tab:red")
    floor = max(-160.0, 10 * np.floor(level.min() / 10) - 10)
    axes.set_ylim(floor, 10)
    axes.set_xlim(0, sample_rate / 2e6)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Level (dBc)")
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.set_title(f"{count} points at {sample_rate / 1e6:.2f} MS/s: "
                   f"SFDR {result.sfdr_dbc:.1f} dBc, SNDR {result.sndr_db:.1f} dB, "
                   f"image {result.image_dbc:.1f} dBc, fs/2 {result.offset_dbc:.1f} dBc",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.output)
    plt.close(figure)


if __name__ == "__main__":
    records.main_guard("plot_spectrum", main)
