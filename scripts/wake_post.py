#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wake_post.py : wake-up time and held accuracy at READY
# ------------------------------------------------------------------------------

import argparse
import os

import numpy as np

import records
from records import RecordError

WAKE_COLUMNS = ["time", "v(clk)", "v(pd)", "v(ready)", "v(holda)", "v(outap)", "v(outan)"]
SMALLEST_HELD = 1e-3


def main():
    parser = argparse.ArgumentParser(description="wake bench figures")
    parser.add_argument("--data", default="wake.dat", help="wrdata file in the run folder")
    arguments = parser.parse_args()

    folder = records.run_folder()
    vdd = records.supply_voltage()
    table = records.read_table(os.path.join(folder, arguments.data), WAKE_COLUMNS)
    time = table["time"]
    level = vdd / 2

    # A PD pulse restarts the sequence, so the release is the last PD fall
    # before READY rises.
    releases = records.crossings(time, table["v(pd)"], level, rising=False)
    if len(releases) == 0:
        raise RecordError("PD never falls through half the supply")
    ready = records.first_rise(time, table["v(ready)"], level, "READY", after=releases[0])
    release = float(releases[releases < ready][-1])
    pd_rises = records.crossings(time, table["v(pd)"], level, rising=True)
    if np.any((pd_rises > release) & (pd_rises < ready)):
        raise RecordError("PD rises between its release and READY")

    # Held channel A values
    clock_edges = records.crossings(time, table["v(clk)"], level)
    records.clock_period(clock_edges)
    holds = records.crossings(time, table["v(holda)"], level)
    edges = records.sampling_edges(clock_edges, holds)
    edges = edges[(edges >= ready) & (edges + records.HOLD_DELAY <= time[-1])]
    if len(edges) < 2:
        raise RecordError(f"only {len(edges)} channel A samples after READY")
    if len(np.unique(edges)) != len(edges):
        raise RecordError("two rises of HOLDA follow the same CLK edge")
    reads = edges[[0, -1]] + records.HOLD_DELAY
    held = (records.value_at(time, table["v(outap)"], reads)
            - records.value_at(time, table["v(outan)"], reads))
    if abs(held[1]) < SMALLEST_HELD:
        raise RecordError(f"the last held value {held[1]:.3e} V is too small to judge")

    records.print_figures([
        ("ready_ns",       (ready - release) * 1e9),
        ("held_error_pct", 100 * abs(held[0] - held[1]) / abs(held[1])),
    ])


if __name__ == "__main__":
    records.main_guard("wake_post", main)
