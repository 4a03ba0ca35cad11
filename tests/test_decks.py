# ------------------------------------------------------------------------------
# test_decks.py : run decks, ngspice runs side by side, and runs shared
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import decks  # noqa: E402
import mismatch  # noqa: E402
from records import RecordError  # noqa: E402


# ==============================================================================
# Run deck
# ==============================================================================

def test_supplied_cells_are_dropped_and_includes_inlined(tmp_path):
    (tmp_path / "core.spice").write_text(
        ".subckt core A B\nxg A B gate\n.ends core\n.subckt gate A B\nr1 A B 1\n.ends\n")
    (tmp_path / "path.spice").write_text(".include core.spice\n.subckt path A\nxc A 0 core\n.ends\n")
    deck = tmp_path / "bench.sp"
    deck.write_text("bench title\n.include path.spice\nxp n path\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt GATE A B\nr1 A B 2\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")

    text = pathlib.Path(decks.write_run_deck(str(tmp_path), str(header), str(netlist),
                                             str(deck))).read_text()
    lines = text.splitlines()
    assert lines[0] == "bench title"
    assert lines[1] == f".include {header}"
    assert lines[2] == f".include {netlist}"
    assert ".subckt core A B" in lines and ".subckt path A" in lines
    assert ".subckt gate A B" not in lines and "r1 A B 1" not in lines
    assert not any(line.lower().startswith(".include") for line in lines[3:])


def test_missing_include_or_open_subcircuit_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    header = tmp_path / "header.spice"
    header.write_text("")
    deck = tmp_path / "bench.sp"
    deck.write_text("bench title\n.include nothere.spice\n.end\n")
    with pytest.raises(RecordError, match="does not exist"):
        decks.write_run_deck(str(tmp_path), str(header), str(netlist), str(deck))
    deck.write_text("bench title\n.subckt open A\nr1 A 0 1\n.end\n")
    netlist.write_text(".subckt open A\n.ends\n")
    with pytest.raises(RecordError, match="no .ends"):
        decks.write_run_deck(str(tmp_path), str(header), str(netlist), str(deck))
    with pytest.raises(RecordError, match="netlist"):
        decks.write_run_deck(str(tmp_path), str(header), str(tmp_path / "none"),
                             str(deck))


def test_product_deck_composes_from_the_signal_path(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota A\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("")
    text = pathlib.Path(decks.write_run_deck(str(tmp_path), str(header), str(netlist),
                                             mismatch.DECK)).read_text().lower()
    assert ".subckt signal_path " in text and ".subckt sampling_core " in text
    assert "xotab " in text and "xcore " in text


# ==============================================================================
# Run decks
# ==============================================================================

def test_whole_circuit_deck_gets_the_standard_cells_and_root(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota A\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("")
    folder, deck = decks.run_deck(str(tmp_path), "fft", str(header), str(netlist),
                                  os.path.join(decks.ROOT, "benches", "fft.sp"),
                                  extra=[".include /kit/cells.spice"])
    text = pathlib.Path(deck).read_text()
    assert text.splitlines()[1:4] == [f".include {header}", f".include {netlist}",
                                      ".include /kit/cells.spice"]
    assert "$ROOT" not in text and f"{decks.ROOT}/build/cosim/wake_cosim.so" in text
    assert ".subckt ota " not in text.lower()


def test_standard_cells_need_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RecordError, match="does not exist"):
        decks.standard_cells()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RecordError, match="PDK_ROOT"):
        decks.standard_cells()


def test_log_check_tells_figures_from_errors(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("error_pct           =  2.234790e-03\nerror_pct = 2.2e-03\n")
    decks.check_log(str(log))
    for text in ("Error: no such vector held\n", "  error on line 12\n",
                 "doAnalyses: TRAN:  Timestep too small\n"):
        log.write_text("held = 1\n" + text)
        with pytest.raises(RecordError):
            decks.check_log(str(log))


# ==============================================================================
# Decks run side by side
# ==============================================================================

# A stand-in for ngspice that prints its deck as its log, and exits with the
# status that the deck's first line names. A deck that asks for KLU and holds
# the words "no operating point under KLU" fails as ngspice does there.
FAKE_NGSPICE = """#!/bin/sh
cat "$2"
if grep -q '^[.]options klu' "$2" && grep -q 'no operating point under KLU' "$2"; then
    echo "Error: Transient op failed, timestep too small"
    exit 1
fi
exit $(head -n 1 "$2")
"""


def fake_decks(tmp_path, monkeypatch, contents):
    tools = tmp_path / "tools"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text(FAKE_NGSPICE)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    runs = {}
    for name, text in contents.items():
        folder = tmp_path / name
        folder.mkdir()
        (folder / "run.sp").write_text(text)
        runs[name] = str(folder / "run.sp")
    return runs


def test_decks_run_side_by_side_and_each_log_is_written(tmp_path, monkeypatch):
    runs = fake_decks(tmp_path, monkeypatch, {"fft": "0\nheld = 1\n", "settle": "0\nfinal = 2\n"})
    decks.run_decks(runs)
    assert (tmp_path / "fft" / "run.log").read_text() == "0\nheld = 1\n"
    assert (tmp_path / "settle" / "run.log").read_text() == "0\nfinal = 2\n"


@pytest.mark.parametrize("contents, named", [
    ({"fft": "0\n", "settle": "1\n"}, "exited with 1 on the settle run"),
    ({"fft": "3\n", "settle": "0\n"}, "exited with 3 on the fft run"),
    ({"fft": "0\nError: no such vector v(clk)\n", "settle": "0\n"}, "fft run: ngspice reported"),
])
def test_a_failed_deck_among_several_fails_and_is_named(tmp_path, monkeypatch, contents, named):
    runs = fake_decks(tmp_path, monkeypatch, contents)
    with pytest.raises(RecordError, match=named):
        decks.run_decks(runs)


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    folder = tmp_path / "fft"
    folder.mkdir()
    (folder / "run.sp").write_text("0\n")
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(RecordError, match="cannot start"):
        decks.run_decks({"fft": str(folder / "run.sp")})


def test_a_failed_operating_point_under_klu_is_run_again_without_it(tmp_path, monkeypatch):
    runs = fake_decks(tmp_path, monkeypatch, {
        "mismatch": "0\n.options klu\n* no operating point under KLU\nheld = 1\n",
        "settle": "0\n.options klu\nfinal = 2\n"})
    assert decks.run_decks(runs) == ["mismatch"]
    assert "Transient op failed" in (tmp_path / "mismatch" / "run_klu.log").read_text()
    assert "held = 1" in (tmp_path / "mismatch" / "run.log").read_text()
    assert not decks.asks_for_klu(runs["mismatch"])
    assert decks.asks_for_klu(runs["settle"])
    assert not (tmp_path / "settle" / "run_klu.log").exists()


def test_any_failure_under_klu_is_run_again_and_a_second_failure_stands(tmp_path, monkeypatch):
    runs = fake_decks(tmp_path, monkeypatch, {
        "mismatch": "0\n.options klu\nError: no such vector v(clk)\n",
        "settle": "2\n.options klu\n",
        "channel_tone": "0\n.options klu\nheld = 1\n"})
    with pytest.raises(RecordError, match="mismatch run: ngspice reported") as failure:
        decks.run_decks(runs)
    assert "exited with 2 on the settle run" in str(failure.value)
    assert "channel_tone" not in str(failure.value)
    for name in ("mismatch", "settle"):
        assert (tmp_path / name / "run_klu.log").exists()
        assert not decks.asks_for_klu(runs[name])
    assert not (tmp_path / "channel_tone" / "run_klu.log").exists()


def test_without_klu_a_failed_run_is_not_repeated(tmp_path, monkeypatch):
    runs = fake_decks(tmp_path, monkeypatch, {
        "mismatch": "0\nError: Transient op failed, timestep too small\n"})
    with pytest.raises(RecordError, match="mismatch run"):
        decks.run_decks(runs)
    assert not (tmp_path / "mismatch" / "run_klu.log").exists()


def test_one_deck_returns_its_cpu_time_and_whether_it_was_run_again(tmp_path, monkeypatch):
    runs = fake_decks(tmp_path, monkeypatch, {
        "mismatch": "0\n.options klu\n* no operating point under KLU\n"})
    cpu, repeated = decks.run_ngspice(str(tmp_path / "mismatch"), runs["mismatch"])
    assert repeated and cpu >= 0
    with pytest.raises(RecordError, match="does not lie in"):
        decks.run_ngspice(str(tmp_path), runs["mismatch"])


# ==============================================================================
# Runs queued on a small machine
# ==============================================================================

# A stand-in for ngspice that writes when it started and ended, after $PAUSE s.
TIMED_NGSPICE = """#!{python}
import os, time
started = time.time()
time.sleep(float(os.environ.get("PAUSE", "0")))
open("times.txt", "w").write(f"{{started}} {{time.time()}}\\n")
"""


def timed_decks(tmp_path, monkeypatch, names):
    tools = tmp_path / "tools"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text(TIMED_NGSPICE.format(python=sys.executable))
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("PAUSE", "0.6")
    runs = {}
    for name in names:
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.sp").write_text("title\n")
        runs[name] = str(tmp_path / name / "run.sp")
    return runs


def spans(tmp_path, names):
    return {name: [float(value) for value in (tmp_path / name / "times.txt").read_text().split()]
            for name in names}


def test_runs_beyond_the_cores_wait_in_order(tmp_path, monkeypatch):
    names = ["fft", "channel_tone", "settle"]
    runs = timed_decks(tmp_path, monkeypatch, names)
    monkeypatch.setattr(decks.os, "sched_getaffinity", lambda pid: {0, 1})
    assert decks.run_decks(runs) == []
    times = spans(tmp_path, names)
    assert times["fft"][0] < times["channel_tone"][1] and times["channel_tone"][0] < times["fft"][1]
    assert times["settle"][0] >= min(times["fft"][1], times["channel_tone"][1])


def test_one_core_runs_one_deck_at_a_time(tmp_path, monkeypatch):
    names = ["clean", "ripple"]
    runs = timed_decks(tmp_path, monkeypatch, names)
    monkeypatch.setattr(decks.os, "sched_getaffinity", lambda pid: {3})
    decks.run_decks(runs)
    times = spans(tmp_path, names)
    assert times["ripple"][0] >= times["clean"][1]


def test_no_store_of_finished_runs_is_left(tmp_path, monkeypatch):
    runs = timed_decks(tmp_path, monkeypatch, ["fft"])
    monkeypatch.setenv("PAUSE", "0")
    decks.run_decks(runs)
    decks.run_decks(runs)
    assert sorted(os.listdir(tmp_path / "fft")) == ["run.log", "run.sp", "times.txt"]
    assert sorted(os.listdir(tmp_path)) == ["fft", "tools"]
