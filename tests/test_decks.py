# ------------------------------------------------------------------------------
# test_decks.py : run decks, ngspice runs side by side, and runs shared
# ------------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys
import textwrap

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
# Runs shared within a signoff run
# ==============================================================================

# A stand-in for ngspice that counts its runs in $COUNT, waits $PAUSE seconds,
# writes out.dat with the deck's last line, and exits with the status that the
# file $STATUS holds (0 when there is none).
COUNTING_NGSPICE = """#!{python}
import os, sys, time
with open(os.environ["COUNT"], "a") as handle:
    handle.write(os.getcwd() + "\\n")
time.sleep(float(os.environ.get("PAUSE", "0")))
lines = open(sys.argv[2]).read().splitlines()
open("out.dat", "w").write(lines[-1] + "\\n")
print("done")
status = os.environ.get("STATUS")
sys.exit(int(open(status).read()) if status and os.path.exists(status) else 0)
"""


def counting_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text(COUNTING_NGSPICE.format(python=sys.executable))
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("COUNT", str(tmp_path / "count.txt"))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    return tmp_path / "count.txt"


def bench_deck(run, bench, body="tran 1n 10n\nwrdata out.dat v(a)", header=".param vdd=1.2",
               comment="* typical"):
    """A bench's run deck in RUN/spec/BENCH/typical/fft, as decks.run_deck writes it."""
    folder = run / "spec" / bench / "typical"
    (folder / "fft").mkdir(parents=True)
    (folder / "header.spice").write_text(f"{comment}\n{header}\n")
    (folder / "cells.spice").write_text(".subckt ota A\n.ends\n")
    deck = folder / "fft" / "run.sp"
    deck.write_text(f"whole circuit\n.include {folder / 'header.spice'}\n"
                    f".include {folder / 'cells.spice'}\n{body}\n")
    return str(deck)


def signoff_run(tmp_path):
    run = tmp_path / "signoff"
    run.mkdir()
    (run / ".signoff").write_text("")
    return run


def runs_counted(count):
    return count.read_text().splitlines() if count.exists() else []


def test_a_deck_that_two_benches_run_is_simulated_once(tmp_path, monkeypatch):
    count = counting_ngspice(tmp_path, monkeypatch)
    run = signoff_run(tmp_path)
    first = bench_deck(run, "fft", comment="* fft at typical")
    second = bench_deck(run, "agree", comment="* agree at typical")
    assert decks.run_decks({"fft": first}, share=True) == []
    assert decks.run_decks({"fft": second}, share=True) == []
    assert runs_counted(count) == [os.path.dirname(first)]
    taken = pathlib.Path(os.path.dirname(second))
    assert (taken / "out.dat").read_text() == "wrdata out.dat v(a)\n"
    assert "done" in (taken / "run.log").read_text()
    assert os.path.dirname(first) in (taken / decks.SHARED_NOTE).read_text()
    assert not (pathlib.Path(os.path.dirname(first)) / decks.SHARED_NOTE).exists()


@pytest.mark.parametrize("change", [{"header": ".param vdd=1.08"},
                                    {"body": "tran 1n 20n\nwrdata out.dat v(a)"}])
def test_decks_that_differ_in_header_or_text_are_each_simulated(tmp_path, monkeypatch, change):
    count = counting_ngspice(tmp_path, monkeypatch)
    run = signoff_run(tmp_path)
    decks.run_decks({"fft": bench_deck(run, "fft")}, share=True)
    decks.run_decks({"fft": bench_deck(run, "agree", **change)}, share=True)
    assert len(runs_counted(count)) == 2


def test_outside_a_signoff_run_or_without_share_nothing_is_shared(tmp_path, monkeypatch):
    count = counting_ngspice(tmp_path, monkeypatch)
    decks.run_decks({"fft": bench_deck(tmp_path / "alone", "fft")}, share=True)
    decks.run_decks({"fft": bench_deck(tmp_path / "alone", "agree")}, share=True)
    run = signoff_run(tmp_path)
    decks.run_decks({"fft": bench_deck(run, "fft")})
    decks.run_decks({"fft": bench_deck(run, "agree")}, share=True)
    assert len(runs_counted(count)) == 4
    assert decks.store_folder(str(tmp_path / "alone")) is None
    assert decks.store_folder(os.path.dirname(bench_deck(run, "psrr"))) == \
        str(run / decks.STORE)


def test_two_benches_at_once_simulate_a_shared_deck_once(tmp_path, monkeypatch):
    count = counting_ngspice(tmp_path, monkeypatch)
    monkeypatch.setenv("PAUSE", "1.5")
    run = signoff_run(tmp_path)
    paths = [bench_deck(run, bench) for bench in ("fft", "psrr", "agree")]
    script = textwrap.dedent(f"""
        import sys
        sys.path.insert(0, {str(pathlib.Path(decks.__file__).parent)!r})
        import decks
        decks.run_decks({{"fft": sys.argv[1]}}, share=True)
    """)
    processes = [subprocess.Popen([sys.executable, "-c", script, path]) for path in paths]
    assert [process.wait(timeout=60) for process in processes] == [0, 0, 0]
    assert len(runs_counted(count)) == 1
    for path in paths:
        assert (pathlib.Path(path).parent / "out.dat").read_text() == "wrdata out.dat v(a)\n"


def test_a_failed_shared_run_is_not_kept_and_the_next_bench_runs_it(tmp_path, monkeypatch):
    count = counting_ngspice(tmp_path, monkeypatch)
    status = tmp_path / "status.txt"
    status.write_text("1")
    monkeypatch.setenv("STATUS", str(status))
    run = signoff_run(tmp_path)
    with pytest.raises(RecordError, match="exited with 1"):
        decks.run_decks({"fft": bench_deck(run, "fft")}, share=True)
    status.write_text("0")
    second = bench_deck(run, "agree")
    decks.run_decks({"fft": second}, share=True)
    assert len(runs_counted(count)) == 2
    assert not (pathlib.Path(second).parent / decks.SHARED_NOTE).exists()


def test_a_stored_run_without_its_done_mark_is_run_again(tmp_path, monkeypatch):
    count = counting_ngspice(tmp_path, monkeypatch)
    run = signoff_run(tmp_path)
    first = bench_deck(run, "fft")
    decks.run_decks({"fft": first}, share=True)
    os.remove(run / decks.STORE / decks.deck_key(first) / decks.DONE)
    decks.run_decks({"fft": bench_deck(run, "agree")}, share=True)
    assert len(runs_counted(count)) == 2


def test_a_deck_without_its_header_and_netlist_includes_has_no_key(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.include header.spice\ntran 1n 10n\n")
    with pytest.raises(RecordError, match="header and a netlist"):
        decks.deck_key(str(deck))
    deck.write_text("title\n")
    with pytest.raises(RecordError, match="header and a netlist"):
        decks.deck_key(str(deck))


# ==============================================================================
# whole_record.py
# ==============================================================================

def whole_record(tmp_path, monkeypatch, environment=None):
    counting_ngspice(tmp_path, monkeypatch)
    cells = tmp_path / "kit" / decks.STANDARD_CELLS
    cells.parent.mkdir(parents=True)
    cells.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    run = signoff_run(tmp_path)
    folder = run / "spec" / "fft" / "typical"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(".param vdd=1.2\n")
    (folder / "cells.spice").write_text(".subckt ota A\n.ends\n")
    settings = dict(os.environ, PDK_ROOT=str(tmp_path / "kit"), SIGNOFF_DIR=str(folder),
                    SIGNOFF_HEADER=str(folder / "header.spice"),
                    SIGNOFF_NETLIST=str(folder / "cells.spice"))
    settings.update(environment or {})
    result = subprocess.run([sys.executable, "scripts/whole_record.py", "--deck", "benches/fft.sp"],
                            cwd=decks.ROOT, env=settings, capture_output=True, text=True,
                            timeout=60)
    return result, folder, cells


def test_whole_record_runs_the_deck_with_the_standard_cells(tmp_path, monkeypatch):
    result, folder, cells = whole_record(tmp_path, monkeypatch)
    assert result.returncode == 0, result.stderr
    lines = (folder / "fft" / "run.sp").read_text().splitlines()
    assert lines[1:4] == [f".include {folder / 'header.spice'}",
                          f".include {folder / 'cells.spice'}", f".include {cells}"]
    assert (folder / "fft" / "out.dat").read_text().startswith(".end")
    assert runs_counted(tmp_path / "count.txt") == [str(folder / "fft")]


def test_whole_record_fails_on_a_failed_run_or_a_missing_header(tmp_path, monkeypatch):
    status = tmp_path / "status.txt"
    status.write_text("2")
    result, _, _ = whole_record(tmp_path, monkeypatch, {"STATUS": str(status)})
    assert result.returncode != 0 and "exited with 2" in result.stderr


def test_whole_record_needs_its_header(tmp_path, monkeypatch):
    result, _, _ = whole_record(tmp_path, monkeypatch, {"SIGNOFF_HEADER": ""})
    assert result.returncode != 0 and "header" in result.stderr
