# ------------------------------------------------------------------------------
# decks.py : writing and running the command benches' ngspice decks
# ------------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import time

from records import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STANDARD_CELLS = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                              "sg13g2_stdcell.spice")


# ==============================================================================
# Run deck
# ==============================================================================

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


def subcircuit_names(path):
    with open(path) as handle:
        return {match.group(1).lower() for match in map(SUBCKT.match, handle) if match}


def expand(path, supplied, depth=0):
    """Lines of a file with its includes inlined and the supplied cells dropped.

    A block that signoff supplies (a schematic or, once drawn, an extraction)
    replaces the project's own text of it, as in signoff's plain decks.
    """
    if depth > 8:
        raise RecordError(f"{path}: includes nest too deep")
    if not os.path.isfile(path):
        raise RecordError(f"{path} does not exist")
    folder = os.path.dirname(path)
    lines = []
    skipping = False
    with open(path) as handle:
        for line in handle:
            match = SUBCKT.match(line)
            if match and match.group(1).lower() in supplied:
                skipping = True
            if skipping:
                if ENDS.match(line):
                    skipping = False
                continue
            match = INCLUDE.match(line)
            if match:
                name = match.group(1).strip("\"'")
                lines.extend(expand(os.path.join(folder, name), supplied, depth + 1))
                continue
            lines.append(line if line.endswith("\n") else line + "\n")
    if skipping:
        raise RecordError(f"{path}: a .subckt has no .ends")
    return lines


def write_run_deck(folder, header, netlist, deck, extra=()):
    """Writes folder/run.sp: the deck's title, the includes of the header and
    the netlist, the extra lines, then the deck with its includes inlined, the
    supplied cells left out and $ROOT set to the project's folder."""
    for name, path in (("header", header), ("netlist", netlist)):
        if not path or not os.path.isfile(path):
            raise RecordError(f"the {name} file {path!r} does not exist")
    with open(deck) as handle:
        title = handle.readline()
    body = expand(deck, subcircuit_names(netlist))[1:]
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(title)
        handle.write(f".include {header}\n.include {netlist}\n")
        handle.writelines(f"{line}\n" for line in extra)
        handle.write("".join(body).replace("$ROOT", ROOT))
    return path


def check_log(path):
    """Fails on an ngspice log that reports an error or an aborted run."""
    with open(path) as log:
        text = log.read()
    for pattern in (r"^\s*error\b", r"timestep too small", r"simulation interrupted",
                    r"doAnalyses:", r"run simulation\(s\) aborted"):
        found = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
        if found:
            raise RecordError(f"ngspice reported '{found.group(0).strip()}', see {path}")


# A deck may ask for the KLU solver, which is about a third faster here but
# finds no operating point for some mismatch samples that the default solver
# finds (design note 1.47). A run of such a deck that fails is repeated once
# with the default solver.
KLU_LINE = re.compile(r"^(\s*\.options?\s+klu\s*)$", re.IGNORECASE | re.MULTILINE)
KLU_LOG = "run_klu.log"


def asks_for_klu(deck):
    with open(deck) as handle:
        return bool(KLU_LINE.search(handle.read()))


def leave_out_klu(deck):
    with open(deck) as handle:
        text = handle.read()
    with open(deck, "w") as handle:
        handle.write(KLU_LINE.sub(r"* KLU left out after a failed run: \1", text))


def problem(name, deck, status):
    """What went wrong in a finished run, or None."""
    if status != 0:
        where = os.path.join(os.path.basename(os.path.dirname(deck)), "run.log")
        return f"ngspice exited with {status} on the {name} run, see {where}"
    try:
        check_log(os.path.join(os.path.dirname(deck), "run.log"))
    except RecordError as error:
        return f"{name} run: {error}"
    return None


def stop(number, frame):
    raise SystemExit(128 + number)


POLL_SECONDS = 0.2


def slots():
    """How many ngspice processes may run at once: the cores this process may
    use, so that a bench on a small machine queues its runs instead of slowing
    every one of them."""
    return max(1, len(os.sched_getaffinity(0)))


def simulate(decks):
    """Runs every deck in its own ngspice process, at most slots() at once in
    the map's order, and returns each exit status."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    waiting = list(decks.items())
    running = {}
    statuses = {}
    try:
        while waiting or running:
            while waiting and len(running) < slots():
                name, deck = waiting.pop(0)
                folder = os.path.dirname(deck)
                log = open(os.path.join(folder, "run.log"), "w")
                try:
                    process = subprocess.Popen(["ngspice", "-b", os.path.basename(deck)],
                                               cwd=folder, stdout=log,
                                               stderr=subprocess.STDOUT, env=environment)
                except OSError as error:
                    log.close()
                    raise RecordError(f"ngspice cannot start: {error}") from None
                running[name] = (process, log)
            time.sleep(POLL_SECONDS)
            for name, (process, log) in list(running.items()):
                if process.poll() is not None:
                    statuses[name] = process.returncode
                    log.close()
                    del running[name]
    finally:
        for process, log in running.values():
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()
    return statuses


def run_decks(decks):
    """Runs every deck of a name-to-path map in its own ngspice process, all at
    once, and checks each log. Returns the names of the runs that were repeated
    with the default solver."""
    if not decks:
        return []
    statuses = simulate(decks)

    repeated = {name: deck for name, deck in decks.items()
                if asks_for_klu(deck) and problem(name, deck, statuses[name])}
    for deck in repeated.values():
        folder = os.path.dirname(deck)
        os.replace(os.path.join(folder, "run.log"), os.path.join(folder, KLU_LOG))
        leave_out_klu(deck)
    if repeated:
        statuses.update(simulate(repeated))

    problems = [found for found in (problem(name, deck, statuses[name])
                                    for name, deck in decks.items()) if found]
    if problems:
        raise RecordError("; ".join(problems))
    return sorted(repeated)


def run_ngspice(folder, deck):
    """Runs one deck in folder. Returns its CPU time in seconds, and whether it
    was repeated with the default solver."""
    if os.path.dirname(os.path.abspath(deck)) != os.path.abspath(folder):
        raise RecordError(f"the deck {deck} does not lie in {folder}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    repeated = run_decks({os.path.basename(folder): deck})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime), bool(repeated)


def standard_cells():
    """The kit's standard-cell netlist, which the wake-up sequencer's decks include
    and which signoff does not supply to a command bench."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RecordError("PDK_ROOT is not set, so the kit's standard cells cannot be read")
    path = os.path.join(pdk, STANDARD_CELLS)
    if not os.path.isfile(path):
        raise RecordError(f"the kit's standard-cell netlist {path} does not exist")
    return path


def run_deck(folder, name, header, netlist, deck, extra=()):
    """Writes a bench deck with the supplied cells into folder/NAME."""
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)
    return path, write_run_deck(path, header, netlist, deck, extra)


def whole_circuit_deck(folder, name, header, netlist, deck):
    """Writes a whole-circuit deck into folder/NAME with the kit's standard cells
    for the wake-up sequencer."""
    return run_deck(folder, name, header and os.path.abspath(header),
                    netlist and os.path.abspath(netlist), os.path.abspath(deck),
                    extra=[f".include {standard_cells()}"])
