# ------------------------------------------------------------------------------
# sequencer_bench.py : compile and run a sequencer logic bench in Icarus
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_CELLS = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
KIT_FILES = ("sg13g2_stdcell.v", "sg13g2_udp.v")
RTL = ("rtl/wake_sequencer.sv", "rtl/wake_control.sv")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    top: str
    sources: tuple      # ahead of the RTL, so the RTL takes the bench's time scale
    figure: str
    problem: str        # prefix of each line counted in the figure
    progress: str       # prefix of a progress line


BENCHES = {
    "sequencer": Bench(top="sequencer_tb",
                       sources=("benches/sequencer/sequencer_tb.sv", "model/twinhold_model.sv"),
                       figure="failures", problem="FAIL ", progress="sequence "),
    "sequencer_reset": Bench(top="sequencer_reset_tb",
                             sources=("benches/sequencer/sequencer_reset_tb.sv",),
                             figure="unknown_outputs", problem="UNKNOWN ", progress="unit "),
}

MARKER = "end of bench: "
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)$")


# ==============================================================================
# Compile and run
# ==============================================================================

def kit_files():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    paths = [os.path.join(pdk_root, KIT_CELLS, name) for name in KIT_FILES]
    for path in paths:
        if not os.path.isfile(path):
            raise BenchError(f"{path} does not exist")
    return paths


def kit_notice(kit_cells):
    """The one message Icarus prints on the kit's cell file.

    Its timing blocks use ifnone with edge-sensitive paths, which Icarus
    parses and reports, and ignores without -gspecify as every bench here
    runs without delays.
    """
    return re.compile(re.escape(kit_cells) +
                      r":\d+: sorry: ifnone with an edge-sensitive path is not supported\.$")


def compile_bench(bench, root, folder):
    kit = kit_files()
    sources = [os.path.join(root, name) for name in bench.sources + RTL]
    for path in sources:
        if not os.path.isfile(path):
            raise BenchError(f"{path} does not exist")
    program = os.path.join(folder, f"{bench.top}.vvp")
    if os.path.exists(program):
        os.remove(program)
    command = ["iverilog", "-g2012", "-s", bench.top, "-o", program] + sources + kit
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, "compile.log"), "w") as log:
        log.write(" ".join(command) + "\n" + text)
    if result.returncode != 0:
        raise BenchError(f"iverilog exited with {result.returncode}, see compile.log")
    notice = kit_notice(kit[0])
    for line in text.splitlines():
        if line.strip() and not notice.match(line):
            raise BenchError(f"iverilog printed '{line.strip()}', see compile.log")
    if not os.path.isfile(program):
        raise BenchError(f"iverilog wrote no {program}")
    return program


def run_bench(program, folder):
    result = subprocess.run(["vvp", "-n", program], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}, see run.log")
    if result.stderr.strip():
        raise BenchError(f"vvp printed '{result.stderr.strip().splitlines()[0]}' on stderr, "
                         "see run.log")
    return result.stdout


# ==============================================================================
# Output
# ==============================================================================

def parse_output(bench, text):
    """The bench's figure, from problem and progress lines, the end-of-bench
    marker, the figure line and the $finish line, in that order.

    The figure must equal the number of problem lines, and any other line is
    an error.
    """
    figure = re.compile(re.escape(bench.figure) + r" = (\d+)$")
    problems = 0
    stage = "body"
    value = None
    for line in text.splitlines():
        if stage == "body" and line.startswith(bench.problem):
            problems += 1
        elif stage == "body" and line.startswith(bench.progress):
            pass
        elif stage == "body" and line.startswith(MARKER):
            stage = "marker"
        elif stage == "marker" and figure.match(line):
            value = int(figure.match(line).group(1))
            stage = "figure"
        elif stage == "figure" and FINISH.match(line):
            stage = "finished"
        else:
            raise BenchError(f"unexpected line '{line}'")
    if stage != "finished":
        missing = {"body": "end-of-bench marker", "marker": f"{bench.figure} line",
                   "figure": "$finish line"}[stage]
        raise BenchError(f"the bench printed no {missing}")
    if value != problems:
        raise BenchError(f"{bench.figure} = {value}, but {problems} lines start with "
                         f"'{bench.problem.strip()}'")
    return value


# ==============================================================================
# Bench
# ==============================================================================

def main():
    parser = argparse.ArgumentParser(description="sequencer logic bench in Icarus")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--root", default=ROOT, help="project copy to read the sources from")
    arguments = parser.parse_args()

    try:
        folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("no --folder given and SIGNOFF_DIR is not set")
        os.makedirs(folder, exist_ok=True)
        folder = os.path.abspath(folder)
        bench = BENCHES[arguments.bench]
        program = compile_bench(bench, os.path.abspath(arguments.root), folder)
        value = parse_output(bench, run_bench(program, folder))
    except BenchError as error:
        print(f"{arguments.bench}: error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"{bench.figure} = {value}")


if __name__ == "__main__":
    main()
