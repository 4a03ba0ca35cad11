#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_settling.py : held-output settling plot from an fft record
# ------------------------------------------------------------------------------

import argparse

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

import records
from records import RecordError

WINDOW_START = 2e-9
WINDOW_STOP = 12.2e-9
HOLDS = 8


def settling_curves(table, vdd, samples=128, holds=HOLDS, channel="a"):
    """Error of the held output against its value at the window's end.

    The curves are those of the channel's largest held samples in the record,
    in percent of the 0.5 V input amplitude, against time after the CLK edge.
    """
    record = records.interleaved_record(table, vdd, samples)
    mask = record.channels == channel
    edges = record.edges[mask]
    largest = edges[np.argsort(-np.abs(record.values[mask]))[:holds]]
    offsets = np.linspace(WINDOW_START, WINDOW_STOP, 400)
    time = table["time"]
    if edges.max() + WINDOW_STOP > time[-1]:
        raise RecordError("the run ends before the last hold window of the record")
    curves = []
    for edge in np.sort(largest):
        held = (records.value_at(time, table[f"v(out{channel}p)"], edge + offsets) -
                records.value_at(time, table[f"v(out{channel}n)"], edge + offsets))
        curves.append(100 * (held - held[-1]) / 0.5)
    return offsets, curves


def main():
    parser = argparse.ArgumentParser(description="held-output settling of an fft run")
    parser.add_argument("table", help="fft.dat written by the fft bench")
    parser.add_argument("output", help="PNG file")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="Held output of channel A, typical corner")
    arguments = parser.parse_args()

    table = records.read_table(arguments.table, records.FFT_COLUMNS + ["isupply"])
    offsets, curves = settling_curves(table, arguments.vdd)

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for curve in curves:
        axes.plot(offsets * 1e9, curve, linewidth=1.0)
    axes.axvline(11.0, color="black", linewidth=0.8, linestyle="--")
    axes.axhspan(-0.05, 0.05, color="tab:green", alpha=0.15)
    axes.set_ylim(-0.3, 0.3)
    axes.set_xlabel("time after the sampling edge (ns)")
    axes.set_ylabel("error against 12.2 ns (% of 0.5 V)")
    axes.set_title(arguments.title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    records.main_guard("plot_settling", main)
