# ------------------------------------------------------------------------------
# post_runner.py : run a post script on a synthetic run folder
# ------------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]


def write_table(path, columns, names=None, extra=True):
    names = names or list(columns)
    header = list(names) + (["v(unused)"] if extra else [])
    data = np.column_stack([columns[name] for name in names] +
                           ([np.full(len(columns["time"]), 0.25)] if extra else []))
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        np.savetxt(handle, data, fmt="%.15e")


def run_script(script, folder, vdd, arguments=(), environment=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    env.pop("SIGNOFF_VDD", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        env["SIGNOFF_VDD"] = str(vdd)
    env.update(environment or {})
    result = subprocess.run([sys.executable, f"scripts/{script}", *arguments], cwd=ROOT,
                            env=env, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name.strip()] = float(value)
    return result, figures
