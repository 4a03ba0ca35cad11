# ------------------------------------------------------------------------------
# channel_model.py : parameter file and Icarus run of the model
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import records  # noqa: E402
from records import RecordError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "twinhold_model.sv")
MODEL_BENCH = os.path.join(ROOT, "model", "twinhold_model_tb.sv")

PARAMETERS = "twinhold_params.svh"
MODEL_RECORD = "model_record.csv"
RECORD_LENGTH = 128
TONE_BIN = 31
AMPLITUDE = 0.5
SAMPLE_RATE = 80e6


# ==============================================================================
# Parameters
# ==============================================================================

@dataclass
class Channel:
    gain: float
    offset: float
    delay: float
    tau: float           # the model's tracking time constant
    lag: float = None    # measured fall of the bottom-plate gate less the effective instant

    def gate_fall(self):
        """Delay from the CLK edge to the bottom-plate gate's fall."""
        return self.delay + (self.tau if self.lag is None else self.lag)


@dataclass
class Shared:
    """Terms that the block runs give for both channels alike."""
    settle: float = 0.0    # held value at 11 ns over its final value, less 1
    second: float = 0.0    # 1/V
    third: float = 0.0     # 1/V^2
    noise: float = 0.0     # V rms at the output


CHANNEL_NAMES = ("gain", "offset", "delay", "tau")
SHARED_NAMES = ("settle", "second", "third", "noise")


def write_parameters(path, channels, shared=None, notes=()):
    shared = shared or Shared()
    lines = [f"// {PARAMETERS} : model parameters, written by scripts/channel_model.py\n"]
    lines += [f"// {note}\n" for note in notes]
    values = []
    for channel in "ab":
        for name in CHANNEL_NAMES:
            values.append((f"{name}_{channel}", getattr(channels[channel], name)))
    values.extend((name, getattr(shared, name)) for name in SHARED_NAMES)
    for name, value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RecordError(f"model parameter {name} is not finite: {value!r}")
        lines.append(f"`define TWINHOLD_{name.upper()} {value:.15e}\n")
    if shared.noise < 0:
        raise RecordError(f"model noise {shared.noise} is negative")
    with open(path, "w") as handle:
        handle.writelines(lines)


# ==============================================================================
# Model run
# ==============================================================================

def run_model(folder, samples=RECORD_LENGTH, tone_bin=TONE_BIN, amplitude=AMPLITUDE,
              noise=False, seed=1, record_name=MODEL_RECORD):
    """Compiles and runs the model with folder's parameter file, returns the record.

    The parameter file is included by the testbench, so a missing or garbled
    file stops the compile and the run fails.
    """
    folder = os.path.abspath(folder)
    if not os.path.isfile(os.path.join(folder, PARAMETERS)):
        raise RecordError(f"{PARAMETERS} does not exist in {folder}")
    program = os.path.join(folder, "model.vvp")
    record = os.path.join(folder, record_name)
    for stale in (program, record):
        if os.path.exists(stale):
            os.remove(stale)
    defines = [f"-DTWINHOLD_NOISE_ON={1 if noise else 0}", f"-DTWINHOLD_SEED={int(seed)}"]
    steps = (["iverilog", "-g2012", *defines, "-I", folder, "-o", program, MODEL, MODEL_BENCH],
             ["vvp", "-n", program, f"+record={record}", f"+samples={samples}",
              f"+bin={tone_bin}", f"+amplitude={amplitude:.9g}"])
    log_path = os.path.join(folder, "model.log")
    with open(log_path, "w") as log:
        for command in steps:
            result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise RecordError(f"{command[0]} exited with {result.returncode}, see model.log")
    with open(log_path) as log:
        text = log.read()
    if re.search(r"error|fatal|warning", text, re.IGNORECASE):
        raise RecordError("the model run printed an error or a warning, see model.log")
    return read_model_record(record, samples)


def read_model_record(path, samples=RECORD_LENGTH):
    edges, channels, values = records.read_record(path)
    if len(values) != samples:
        raise RecordError(f"{path} holds {len(values)} samples, not {samples}")
    expected = np.array(["a" if index % 2 == 0 else "b" for index in range(samples)])
    if np.any(channels != expected):
        raise RecordError(f"{path}: the channels do not alternate from A")
    return values
