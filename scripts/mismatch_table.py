# ------------------------------------------------------------------------------
# mismatch_table.py : per-seed table and worst seed of a mismatch run
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from records import RecordError  # noqa: E402

FIGURES = ["gain_diff_pct", "offset_diff_mv", "skew_ps", "gate_skew_ps", "image_dbc",
           "offset_dbc", "spice_cpu_s"]
SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_sample(path):
    """Figures printed by one sample's command, every one of FIGURES present."""
    if not os.path.isfile(path):
        raise RecordError(f"{path} does not exist")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if not match or match.group(1) not in FIGURES:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise RecordError(f"{path}: {match.group(1)} is not a number") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}: {match.group(1)} is not finite")
            if match.group(1) in figures:
                raise RecordError(f"{path}: {match.group(1)} is printed twice")
            figures[match.group(1)] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RecordError(f"{path} lacks {', '.join(missing)}")
    return figures


def read_run(folder, corner="typical"):
    """Seed number and figures of every sample folder of one corner."""
    if not os.path.isdir(folder):
        raise RecordError(f"{folder} does not exist")
    samples = {}
    for name in os.listdir(folder):
        match = SAMPLE_FOLDER.match(name)
        if match and match.group(1) == corner:
            samples[int(match.group(2))] = read_sample(
                os.path.join(folder, name, "command.log"))
    if not samples:
        raise RecordError(f"{folder} holds no {corner} sample")
    seeds = sorted(samples)
    if seeds != list(range(1, len(seeds) + 1)):
        raise RecordError(f"{folder}: the seeds {seeds} are not 1 to {len(seeds)}")
    return samples


def worst_seed(samples, figure):
    """Seed of the highest value of figure (spurs are worst when highest)."""
    return max(samples, key=lambda seed: (samples[seed][figure], -seed))


def table(samples):
    header = ["seed"] + FIGURES
    lines = ["  ".join(f"{name:>14}" for name in header)]
    for seed in sorted(samples):
        values = [f"{samples[seed][name]:14.4f}" for name in FIGURES]
        lines.append("  ".join([f"{seed:>14}"] + values))
    for figure in ("image_dbc", "offset_dbc"):
        seed = worst_seed(samples, figure)
        lines.append(f"worst {figure}: {samples[seed][figure]:.2f} at seed {seed}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the bench's run folder, spec/mismatch")
    parser.add_argument("--corner", default="typical", help="the corner's samples to read")
    parser.add_argument("--worst", choices=["image_dbc", "offset_dbc"],
                        help="print only the seed of the worst sample")
    arguments = parser.parse_args()
    samples = read_run(arguments.folder, arguments.corner)
    if arguments.worst:
        print(worst_seed(samples, arguments.worst))
    else:
        print(table(samples))


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print(f"mismatch_table: error: {error}", file=sys.stderr)
        sys.exit(1)
