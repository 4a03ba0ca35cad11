#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_records.py : long spectra and sweeps of the channel model
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import sys
import textwrap
import time
from dataclasses import dataclass

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import channel_model  # noqa: E402
import records  # noqa: E402
import spectrum  # noqa: E402
from records import RecordError  # noqa: E402

CORNERS = ("typical", "slow", "fast")
SAMPLE_RATE = channel_model.SAMPLE_RATE
FULL_SCALE = 0.5

SPECTRUM_POINTS = 4096
SPECTRUM_BIN = 991
SWEEP_POINTS = 1024
LEVEL_BIN = 247
LEVELS_DBFS = (-40.0, -30.0, -20.0, -10.0, -6.0, 0.0)
FREQUENCY_BINS = (13, 57, 103, 147, 191, 247, 295, 339, 383, 429, 473, 499)

FIGURES = ("tone_db", "sfdr_dbc", "sndr_db", "image_dbc", "offset_dbc", "hd2_dbc", "hd3_dbc")
PARAMETER_NAMES = tuple(f"{name}_{channel}" for channel in "ab"
                        for name in channel_model.CHANNEL_NAMES) + channel_model.SHARED_NAMES
POSITIVE = ("gain_a", "gain_b", "tau_a", "tau_b")

SUMMARY = "summary.txt"
SPECTRUM_CSV = "spectrum_4096.csv"
LEVEL_CSV = "sfdr_level.csv"
FREQUENCY_CSV = "sfdr_frequency.csv"
SPECTRUM_PNG = "model_spectrum_4096.png"
LEVEL_PNG = "model_sfdr_level.png"
FREQUENCY_PNG = "model_sfdr_frequency.png"
OUTPUTS = (SUMMARY, SPECTRUM_CSV, LEVEL_CSV, FREQUENCY_CSV, SPECTRUM_PNG, LEVEL_PNG,
           FREQUENCY_PNG, "spectrum_4096_typical_noise_off.csv",
           "spectrum_4096_typical_noise_on.csv")


# ==============================================================================
# Parameter files
# ==============================================================================

DEFINE = re.compile(r"^`define\s+TWINHOLD_(\w+)\s+(\S+)$")
VERILOG_REAL = re.compile(r"^[+-]?\d+(\.\d+)?([eE][+-]?\d+)?$")


def read_parameters(path):
    """Values of a twinhold_params.svh, each of the model's parameters exactly once."""
    if not os.path.isfile(path):
        raise RecordError(f"parameter file {path} does not exist")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("//"):
                continue
            match = DEFINE.match(text)
            if not match:
                raise RecordError(f"{path} line {number} is not a parameter define")
            name = match.group(1).lower()
            if name not in PARAMETER_NAMES:
                raise RecordError(f"{path} line {number} defines an unknown parameter "
                                  f"TWINHOLD_{match.group(1)}")
            if name in values:
                raise RecordError(f"{path} line {number} defines {name} a second time")
            if not VERILOG_REAL.match(match.group(2)):
                raise RecordError(f"{path} line {number}: {name} is not a number")
            value = float(match.group(2))
            if not math.isfinite(value):
                raise RecordError(f"{path} line {number}: {name} is not finite")
            values[name] = value
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise RecordError(f"{path} lacks {', '.join(missing)}")
    for name in POSITIVE:
        if not values[name] > 0:
            raise RecordError(f"{path}: {name} is {values[name]}, not positive")
    if values["noise"] < 0:
        raise RecordError(f"{path}: noise is {values['noise']}, negative")
    return values


def corner_paths(arguments):
    """Parameter file of each corner from CORNER=PATH arguments."""
    paths = {}
    for argument in arguments:
        corner, separator, path = argument.partition("=")
        if not separator or not path:
            raise RecordError(f"--params {argument!r} is not CORNER=PATH")
        if corner not in CORNERS:
            raise RecordError(f"--params names corner {corner!r}, not one of "
                              f"{', '.join(CORNERS)}")
        if corner in paths:
            raise RecordError(f"--params gives corner {corner} twice")
        paths[corner] = path
    missing = [corner for corner in CORNERS if corner not in paths]
    if missing:
        raise RecordError(f"no parameter file for {', '.join(missing)}")
    return {corner: paths[corner] for corner in CORNERS}


# ==============================================================================
# Runs
# ==============================================================================

# A bin coprime with an even record length keeps the image and the folded
# second and third harmonics off the tone, DC, fs/2 and each other.
def check_bin(tone_bin, points):
    if points % 2 or not 0 < tone_bin < points // 2 or math.gcd(tone_bin, points) != 1:
        raise RecordError(f"tone bin {tone_bin} is not coprime with {points} "
                          f"inside 1 to {points // 2 - 1}")


@dataclass(frozen=True)
class Run:
    sweep: str
    corner: str
    noise: bool
    points: int
    tone_bin: int
    level_dbfs: float = 0.0

    @property
    def amplitude(self):
        return FULL_SCALE * 10 ** (self.level_dbfs / 20)

    @property
    def frequency(self):
        return self.tone_bin * SAMPLE_RATE / self.points

    @property
    def noise_name(self):
        return "on" if self.noise else "off"

    @property
    def folder(self):
        level = f"{abs(self.level_dbfs):g}".replace(".", "p")
        return (f"{self.sweep}_{self.corner}_noise_{self.noise_name}_{self.points}"
                f"_bin{self.tone_bin}_m{level}dbfs")


@dataclass
class Result:
    run: Run
    figures: spectrum.Figures
    values: np.ndarray
    seconds: float

    def figure(self, name):
        return getattr(self.figures, name)


def spectrum_runs(corners=CORNERS, points=SPECTRUM_POINTS, tone_bin=SPECTRUM_BIN):
    check_bin(tone_bin, points)
    return [Run("spectrum", corner, noise, points, tone_bin)
            for corner in corners for noise in (False, True)]


def level_runs(corner="typical", points=SWEEP_POINTS, tone_bin=LEVEL_BIN, levels=LEVELS_DBFS):
    check_bin(tone_bin, points)
    for level in levels:
        if not -60 <= level <= 0:
            raise RecordError(f"input level {level} dBFS is outside -60 to 0 dBFS")
    return [Run("level", corner, noise, points, tone_bin, float(level))
            for noise in (False, True) for level in levels]


def frequency_runs(corners=CORNERS, points=SWEEP_POINTS, bins=FREQUENCY_BINS):
    for tone_bin in bins:
        check_bin(tone_bin, points)
    return [Run("frequency", corner, noise, points, tone_bin)
            for corner in corners for noise in (False, True) for tone_bin in bins]


def simulate(run, parameter_path, folder, seed):
    folder = os.path.join(folder, run.folder)
    os.makedirs(folder, exist_ok=True)
    shutil.copyfile(parameter_path, os.path.join(folder, channel_model.PARAMETERS))
    start = time.monotonic()
    values = channel_model.run_model(folder, samples=run.points, tone_bin=run.tone_bin,
                                     amplitude=run.amplitude, noise=run.noise, seed=seed)
    seconds = time.monotonic() - start
    values = np.asarray(values, dtype=float)
    if len(values) != run.points or not np.all(np.isfinite(values)):
        raise RecordError(f"{run.folder}: the record is short or holds NaN or an "
                          f"infinite value")
    figures = spectrum.figures(values, run.tone_bin, run.amplitude)
    for name in FIGURES:
        if not math.isfinite(getattr(figures, name)):
            raise RecordError(f"{run.folder}: {name} is not finite")
    return Result(run, figures, values, seconds)


def measure(runs, paths, folder, seed, jobs=1):
    """Results of the runs in their own order, at most two model runs at a time."""
    if jobs not in (1, 2):
        raise RecordError(f"{jobs} parallel model runs asked for, 1 or 2 allowed")
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, run, paths[run.corner], folder, seed): run
                   for run in runs}
        try:
            for future in concurrent.futures.as_completed(futures):
                result = future.result()
                results[futures[future]] = result
                run = result.run
                print(f"{run.sweep:9} {run.corner:7} noise {run.noise_name:3} "
                      f"{run.points:4} points bin {run.tone_bin:4} "
                      f"{run.level_dbfs:6.1f} dBFS  SFDR {result.figures.sfdr_dbc:6.2f} dBc  "
                      f"{result.seconds:5.1f} s", flush=True)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    return [results[run] for run in runs]


# ==============================================================================
# Worst cases
# ==============================================================================

# SFDR and SNDR are worst when lowest, spur levels when highest.
LOWEST_IS_WORST = ("tone_db", "sfdr_dbc", "sndr_db")


def worst(results, name):
    """The result with the worst value of a figure, the first of any tie."""
    if not results:
        raise RecordError(f"no result to pick the worst {name} from")
    sign = -1 if name in LOWEST_IS_WORST else 1
    best_index = 0
    for index, result in enumerate(results):
        if sign * result.figure(name) > sign * results[best_index].figure(name):
            best_index = index
    return results[best_index]


# ==============================================================================
# Tables
# ==============================================================================

COLUMNS = ("corner", "noise", "points", "tone_bin", "frequency_hz", "level_dbfs",
           "amplitude_v") + FIGURES + ("seconds",)


def row(result):
    run = result.run
    return [run.corner, run.noise_name, str(run.points), str(run.tone_bin),
            f"{run.frequency:.6e}", f"{run.level_dbfs:.2f}", f"{run.amplitude:.6e}"] + \
           [f"{result.figure(name):.4f}" for name in FIGURES] + [f"{result.seconds:.2f}"]


def write_csv(path, results):
    with open(path, "w") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        for result in results:
            handle.write(",".join(row(result)) + "\n")


def text_table(results, keys):
    """Aligned columns of the chosen keys and every figure."""
    labels = {"corner": "corner", "noise": "noise", "frequency": "MHz", "level": "dBFS"}
    header = [labels[key] for key in keys] + [name for name in FIGURES]
    lines = []
    for result in results:
        run = result.run
        cells = {"corner": run.corner, "noise": run.noise_name,
                 "frequency": f"{run.frequency / 1e6:.3f}", "level": f"{run.level_dbfs:.1f}"}
        lines.append([cells[key] for key in keys] +
                     [f"{result.figure(name):.2f}" for name in FIGURES])
    widths = [max(len(header[column]), *(len(line[column]) for line in lines))
              for column in range(len(header))]
    text = ["  " + "  ".join(cell.ljust(widths[0]) if column == 0 else cell.rjust(widths[column])
                             for column, cell in enumerate(cells))
            for cells in [header] + lines]
    return "\n".join(text)


# ==============================================================================
# Plots
# ==============================================================================

def plot_spectrum(path, result, seed):
    run = result.run
    rows = spectrum.spectrum_table(result.values, SAMPLE_RATE, run.tone_bin)
    frequency = np.array([entry[1] for entry in rows[1:]]) / 1e6
    level = np.array([max(entry[3], -160.0) for entry in rows[1:]])
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(frequency, level, color="tab:blue", linewidth=0.6)
    floor = max(-160.0, 10 * np.floor(level.min() / 10))
    axes.set_ylim(floor, 10)
    axes.set_xlim(0, SAMPLE_RATE / 2e6)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Level (dBc)")
    axes.grid(True, linewidth=0.4, alpha=0.6)
    noise = f"noise on, seed {seed}" if run.noise else "noise off"
    figures = result.figures
    axes.set_title(f"Model, {run.corner}, {run.points} points at {SAMPLE_RATE / 1e6:.0f} MS/s, "
                   f"{run.frequency / 1e6:.3f} MHz at {run.level_dbfs:.0f} dBFS, {noise}\n"
                   f"SFDR {figures.sfdr_dbc:.1f} dBc, SNDR {figures.sndr_db:.1f} dB, "
                   f"image {figures.image_dbc:.1f} dBc, fs/2 {figures.offset_dbc:.1f} dBc",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_level(path, results, seed):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for noise, style in ((False, "-"), (True, "--")):
        chosen = [result for result in results if result.run.noise == noise]
        level = [result.run.level_dbfs for result in chosen]
        label = f"noise on, seed {seed}" if noise else "noise off"
        face = "none" if noise else None
        axes.plot(level, [result.figures.sfdr_dbc for result in chosen], style, marker="o",
                  markersize=4, markerfacecolor=face, color="tab:blue", label=f"SFDR, {label}")
        axes.plot(level, [result.figures.sndr_db for result in chosen], style, marker="s",
                  markersize=4, markerfacecolor=face, color="tab:orange",
                  label=f"SNDR, {label}")
    run = results[0].run
    axes.set_xlabel("Input level (dBFS, 1.0 Vppd full scale)")
    axes.set_ylabel("SFDR (dBc), SNDR (dB)")
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.legend(fontsize=7, loc="lower right")
    axes.set_title(f"Model, {run.corner}, {run.points} points at {SAMPLE_RATE / 1e6:.0f} MS/s, "
                   f"{run.frequency / 1e6:.3f} MHz", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_frequency(path, results, seed):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    colors = {"typical": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
    for corner in CORNERS:
        for noise, style in ((False, "-"), (True, "--")):
            chosen = [result for result in results
                      if result.run.corner == corner and result.run.noise == noise]
            if not chosen:
                continue
            axes.plot([result.run.frequency / 1e6 for result in chosen],
                      [result.figures.sfdr_dbc for result in chosen], style, marker="o",
                      markersize=4, markerfacecolor="none" if noise else None,
                      color=colors[corner],
                      label=f"{corner}, noise {'on' if noise else 'off'}")
    run = results[0].run
    axes.set_xlim(0, SAMPLE_RATE / 2e6)
    axes.set_xlabel("Input frequency (MHz)")
    axes.set_ylabel("SFDR (dBc)")
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.legend(fontsize=7, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.2))
    axes.set_title(f"Model, {run.points} points at {SAMPLE_RATE / 1e6:.0f} MS/s, "
                   f"{run.level_dbfs:.0f} dBFS (1.0 Vppd), noise seed {seed}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ==============================================================================
# Summary
# ==============================================================================

def rule(title):
    return f"{title}\n{'=' * len(title)}\n"


def worst_lines(results, names, where):
    lines = ["The worst values are the lowest SFDR and SNDR and the highest image.", ""]
    for noise in (False, True):
        chosen = [result for result in results if result.run.noise == noise]
        for name in names:
            pick = worst(chosen, name)
            place = where(pick.run)
            lines.append(f"  noise {pick.run.noise_name:3}  worst {name:9} "
                         f"{pick.figure(name):7.2f}  {place}")
    return "\n".join(lines)


def summary(paths, parameters, source, seed, jobs, spectra, levels, frequencies, seconds):
    spectrum_run = spectra[0].run
    level_run = levels[0].run
    frequency_run = frequencies[0].run
    wrap = textwrap.TextWrapper(width=80)
    text = ["-" * 80,
            "model.txt : records of the channel model at three corners",
            "-" * 80, ""]
    text.append(wrap.fill(
        "Generated by scripts/model_records.py through make model-records, from "
        "the parameter files below. The run that made them is given as:"))
    text.append("")
    text.append(textwrap.indent(wrap.fill(source), "  "))
    text.append("")
    text.append("  corner   parameter file")
    text.extend(f"  {corner:7}  {paths[corner]}" for corner in CORNERS)
    text.append("")
    text.append(wrap.fill(
        "Every record comes from the channel model (model/twinhold_model.sv) in Icarus "
        f"Verilog at {SAMPLE_RATE / 1e6:.0f} MS/s, channels alternating from A, with a "
        f"coherent sine whose 0 dBFS is {2 * FULL_SCALE:.1f} Vppd. The figures are those "
        "of scripts/spectrum.py with the tone level taken against the input amplitude. "
        "Noise on draws the parameter file's output noise with seed "
        f"{seed} in every run, so the noise sequence is the same at each corner. "
        "Noise off leaves it out."))
    text.append("")

    text.append(rule("1 Parameters"))
    text.append("The parameter files hold the following values.\n")
    width = max(len(name) for name in PARAMETER_NAMES)
    text.append("  " + "parameter".ljust(width) + "".join(f"{corner:>16}" for corner in CORNERS))
    for name in PARAMETER_NAMES:
        text.append("  " + name.ljust(width) +
                    "".join(f"{parameters[corner][name]:16.6g}" for corner in CORNERS))
    text.append("")

    text.append(rule(f"2 Spectrum of {spectrum_run.points} points"))
    text.append(wrap.fill(
        f"The tone is bin {spectrum_run.tone_bin} of {spectrum_run.points} "
        f"({spectrum_run.frequency / 1e6:.4f} MHz) at {spectrum_run.level_dbfs:.0f} dBFS, "
        f"so its image lies at bin {spectrum_run.points // 2 - spectrum_run.tone_bin}. "
        "The table gives each corner's figures."))
    text.append("")
    text.append(text_table(spectra, ("corner", "noise")))
    text.append("")
    text.append(worst_lines(spectra, ("sfdr_dbc", "sndr_db", "image_dbc"),
                            lambda run: f"at {run.corner}"))
    text.append("")

    text.append(rule("3 SFDR against input level"))
    text.append(wrap.fill(
        f"The tone is bin {level_run.tone_bin} of {level_run.points} "
        f"({level_run.frequency / 1e6:.4f} MHz) with the {level_run.corner} parameters. "
        "The table gives the figures at each level."))
    text.append("")
    text.append(text_table(levels, ("noise", "level")))
    text.append("")

    text.append(rule("4 SFDR against input frequency"))
    text.append(wrap.fill(
        f"Each tone is a bin of {frequency_run.points} coprime with it, at "
        f"{frequency_run.level_dbfs:.0f} dBFS, away from fs/4 and with no image or "
        "harmonic on the tone or on another spur. The table gives the figures at "
        "each corner and frequency."))
    text.append("")
    text.append(text_table(frequencies, ("corner", "noise", "frequency")))
    text.append("")
    text.append(worst_lines(frequencies, ("sfdr_dbc", "sndr_db", "image_dbc"),
                            lambda run: f"at {run.corner}, {run.frequency / 1e6:.3f} MHz"))
    text.append("")

    text.append(rule("5 Run time"))
    every = spectra + levels + frequencies
    lengths = sorted({result.run.points for result in every})
    text.append(wrap.fill(
        f"The {len(every)} model runs took {seconds:.0f} s of wall time with at most "
        f"{jobs} at a time. The table gives the mean wall time of one run for each "
        "record length."))
    text.append("")
    text.append("  points  runs  seconds per run")
    for length in lengths:
        times = [result.seconds for result in every if result.run.points == length]
        text.append(f"  {length:6}  {len(times):4}  {sum(times) / len(times):15.1f}")
    return "\n".join(text) + "\n"


# ==============================================================================
# Main
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="long spectra and sweeps of the channel model")
    parser.add_argument("--params", action="append", required=True, metavar="CORNER=PATH",
                        help="parameter file of a corner, once for each corner")
    parser.add_argument("--out", required=True, help="output folder")
    parser.add_argument("--seed", type=int, default=1, help="noise seed of every run")
    parser.add_argument("--source", required=True,
                        help="the run that made the parameter files")
    parser.add_argument("--jobs", type=int, default=1, help="model runs at a time, 1 or 2")
    arguments = parser.parse_args(argv)

    paths = corner_paths(arguments.params)
    parameters = {corner: read_parameters(path) for corner, path in paths.items()}
    if arguments.seed < 1:
        raise RecordError(f"--seed {arguments.seed} is not a positive integer")
    if not arguments.source.strip():
        raise RecordError("--source is empty, so the records could not name their run")
    if arguments.jobs not in (1, 2):
        raise RecordError(f"--jobs {arguments.jobs}: 1 or 2 model runs at a time")

    # Old outputs go first, so a failed run leaves none behind to be copied.
    out = arguments.out
    os.makedirs(out, exist_ok=True)
    for name in OUTPUTS:
        if os.path.exists(os.path.join(out, name)):
            os.remove(os.path.join(out, name))
    folder = os.path.join(out, "runs")

    start = time.monotonic()
    spectra = measure(spectrum_runs(), paths, folder, arguments.seed, arguments.jobs)
    levels = measure(level_runs(), paths, folder, arguments.seed, arguments.jobs)
    frequencies = measure(frequency_runs(), paths, folder, arguments.seed, arguments.jobs)
    seconds = time.monotonic() - start

    write_csv(os.path.join(out, SPECTRUM_CSV), spectra)
    write_csv(os.path.join(out, LEVEL_CSV), levels)
    write_csv(os.path.join(out, FREQUENCY_CSV), frequencies)
    for result in spectra:
        if result.run.corner == "typical":
            spectrum.write_spectrum(
                os.path.join(out, f"spectrum_4096_typical_noise_{result.run.noise_name}.csv"),
                result.values, SAMPLE_RATE, result.run.tone_bin)

    typical = next(result for result in spectra
                   if result.run.corner == "typical" and result.run.noise)
    plot_spectrum(os.path.join(out, SPECTRUM_PNG), typical, arguments.seed)
    plot_level(os.path.join(out, LEVEL_PNG), levels, arguments.seed)
    plot_frequency(os.path.join(out, FREQUENCY_PNG), frequencies, arguments.seed)

    text = summary(paths, parameters, arguments.source, arguments.seed, arguments.jobs,
                   spectra, levels, frequencies, seconds)
    with open(os.path.join(out, SUMMARY), "w") as handle:
        handle.write(text)
    print(text)


if __name__ == "__main__":
    records.main_guard("model_records", main)
