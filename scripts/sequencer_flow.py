#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sequencer_flow.py : routing violations and corner slacks, routed sequencer
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess

import records
from records import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow", "sequencer")
WORK = os.path.join(ROOT, "build", "flow", "sequencer")
STAGE = os.path.join("ihp-sg13g2", "sequencer", "base")
LIBERTY = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

ERROR_LINE = re.compile(r"^\s*(\[ERROR|Error\b|ERROR\b)", re.M)


# ==============================================================================
# Report readers
# ==============================================================================

def read_text(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path} does not exist")
    with open(path) as handle:
        return handle.read()


def single(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise RecordError(f"{what}: {len(found)} lines found, one expected")
    return found[0]


def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise RecordError(f"{what} is not finite: {text!r}")
    return value


def drc_violations(report, log):
    """Violations in the detailed router's report, which must agree with the
    count that its log gives for its last pass."""
    count = 0
    for number, line in enumerate(report.splitlines(), start=1):
        if line.startswith("violation type:"):
            count += 1
        elif not re.match(r"\t(srcs:|bbox =) ", line):
            raise RecordError(f"routing DRC report line {number} is not understood: {line[:80]!r}")
    passes = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not passes:
        raise RecordError("the routing log gives no violation count")
    if int(passes[-1]) != count:
        raise RecordError(f"the routing DRC report lists {count} violations, "
                          f"its log {passes[-1]}")
    return count


def route_counts(text):
    """Antenna violations (nets) and unrouted nets of the final layout."""
    if ERROR_LINE.search(text):
        raise RecordError(f"the route check printed: {ERROR_LINE.search(text).group(0).strip()}")
    antenna = int(single(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text,
                         "antenna net violations"))
    unrouted = int(single(r"^unrouted_nets (\d+)$", text, "unrouted nets"))
    listed = len(re.findall(r"^unrouted \S+$", text, re.M))
    if listed != unrouted:
        raise RecordError(f"the route check counts {unrouted} unrouted nets and lists {listed}")
    return antenna, unrouted


def corner_slacks(text):
    """Worst setup and hold slack (ns) of one OpenSTA session."""
    if ERROR_LINE.search(text):
        raise RecordError(f"OpenSTA printed: {ERROR_LINE.search(text).group(0).strip()}")

    # Every driver without parasitics must be one that drives nothing.
    match = re.search(r"^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", text, re.M)
    if not match:
        raise RecordError("no parasitic annotation report")
    unannotated = match[2].split()
    if len(unannotated) != int(match[1]):
        raise RecordError(f"{match[1]} unannotated drivers announced, {len(unannotated)} listed")
    if int(single(r"^Found (\d+) partially unannotated drivers\.", text,
                  "partially unannotated drivers")) != 0:
        raise RecordError("some drivers are partially annotated")
    unloaded = set(re.findall(r"^unloaded (\S+)$", text, re.M))
    loaded = [pin for pin in unannotated if pin not in unloaded]
    if loaded:
        raise RecordError(f"driver {loaded[0]} has loads and no parasitics")

    check = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.M | re.S)
    if not check:
        raise RecordError("no check_setup report")
    if check[1].strip():
        raise RecordError(f"check_setup reports: {check[1].strip().splitlines()[0]}")

    setup = finite(single(r"^setup_slack (\S+)$", text, "setup slack"), "setup slack")
    hold = finite(single(r"^hold_slack (\S+)$", text, "hold slack"), "hold slack")
    return setup, hold


def worst(by_corner):
    """The least value over the slow and fast corners."""
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise RecordError(f"no value at the {' and '.join(missing)} corner")
    return min(by_corner[corner] for corner in CORNERS)


# ==============================================================================
# Tool sessions
# ==============================================================================

def run_tool(command, environment, log):
    env = dict(os.environ)
    env.update(environment)
    try:
        done = subprocess.run(command, cwd=ROOT, env=env, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise RecordError(f"{command[0]} is not installed") from None
    with open(log, "w") as handle:
        handle.write(done.stdout)
    if done.returncode != 0:
        raise RecordError(f"{command[0]} exited with status {done.returncode}, see {log}")
    return done.stdout


def main():
    parser = argparse.ArgumentParser(description="routed sequencer figures")
    parser.add_argument("--work", default=WORK, help="the flow's work folder")
    arguments = parser.parse_args()

    results = os.path.join(arguments.work, "results", STAGE)
    reports = os.path.join(arguments.work, "reports", STAGE)
    logs = os.path.join(arguments.work, "logs", STAGE)
    files = {name: os.path.join(results, name)
             for name in ("6_final.odb", "6_final.v", "6_final.spef")}
    for path in files.values():
        if not os.path.isfile(path):
            raise RecordError(f"{path} does not exist")
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LIBERTY)

    drc = drc_violations(read_text(os.path.join(reports, "5_route_drc.rpt")),
                         read_text(os.path.join(logs, "5_2_route.log")))
    antenna, unrouted = route_counts(run_tool(
        ["openroad", "-no_init", "-exit", os.path.join(FLOW, "route_count.tcl")],
        {"SEQUENCER_ODB": files["6_final.odb"]},
        os.path.join(arguments.work, "route_count.log")))

    # One corner a session
    setup, hold = {}, {}
    for corner, liberty in CORNERS.items():
        setup[corner], hold[corner] = corner_slacks(run_tool(
            ["sta", "-no_init", "-exit", os.path.join(FLOW, "corner_slack.tcl")],
            {"SEQUENCER_LIBERTY": os.path.join(kit, liberty),
             "SEQUENCER_NETLIST": files["6_final.v"],
             "SEQUENCER_SPEF": files["6_final.spef"],
             "SEQUENCER_SDC": os.path.join(FLOW, "constraint.sdc")},
            os.path.join(arguments.work, f"slack_{corner}.log")))

    # Violations are the detailed router's DRC count after its last pass, plus
    # the antenna violations (nets) and unrouted nets of the final database.
    records.print_figures([
        ("violations",          drc + antenna + unrouted),
        ("routing_drc",         drc),
        ("antenna_nets",        antenna),
        ("unrouted_nets",       unrouted),
        ("setup_slack_ns",      worst(setup)),
        ("hold_slack_ns",       worst(hold)),
        ("setup_slack_slow_ns", setup["slow"]),
        ("setup_slack_fast_ns", setup["fast"]),
        ("hold_slack_slow_ns",  hold["slow"]),
        ("hold_slack_fast_ns",  hold["fast"]),
    ])


if __name__ == "__main__":
    records.main_guard("sequencer_flow", main)
