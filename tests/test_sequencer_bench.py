# ------------------------------------------------------------------------------
# test_sequencer_bench.py : sequencer logic benches and their runner
# ------------------------------------------------------------------------------

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import sequencer_bench  # noqa: E402
from sequencer_bench import BenchError  # noqa: E402

CONTROL = "rtl/wake_control.sv"
MODEL = "model/twinhold_model.sv"


def project_copy(tmp_path):
    copy = tmp_path / "project"
    for folder in ("rtl", "model", "benches/sequencer"):
        shutil.copytree(ROOT / folder, copy / folder)
    return copy


def edit(copy, path, old, new):
    text = (copy / path).read_text()
    assert text.count(old) == 1, f"{old!r} not found once in {path}"
    (copy / path).write_text(text.replace(old, new))


def run(bench, tmp_path, root=ROOT, environment=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    env.update(environment or {})
    return subprocess.run([sys.executable, "scripts/sequencer_bench.py", bench,
                           "--folder", str(tmp_path / "run"), "--root", str(root)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def figure(result, name):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"{name} = ")
    return int(lines[0].split(" = ")[1])


def run_log(tmp_path):
    return (tmp_path / "run" / "run.log").read_text()


def assert_void(result):
    assert result.returncode != 0
    assert result.stdout == ""


# ==============================================================================
# Known answers on the product
# ==============================================================================

def test_sequence_passes(tmp_path):
    assert figure(run("sequencer", tmp_path), "failures") == 0
    assert "end of bench: 11 sequences" in run_log(tmp_path)


def test_reset_leaves_no_unknown_output(tmp_path):
    assert figure(run("sequencer_reset", tmp_path), "unknown_outputs") == 0


# ==============================================================================
# Counts off by one and a missing reset
# ==============================================================================

def test_planted_fault_is_counted(tmp_path):
    copy = project_copy(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/ready_early.patch")],
                   cwd=copy, check=True, capture_output=True)
    assert figure(run("sequencer", tmp_path, copy), "failures") > 0
    assert "READY moved at CLK rise 65 after the release, expected 66" in run_log(tmp_path)


@pytest.mark.parametrize("old, new, output", [
    ("BiasCycles   = 32", "BiasCycles   = 33", "SAMPLE_EN"),
    ("CmfbCycles   = 8", "CmfbCycles   = 7", "CMFB_RST"),
    ("SampleCycles = 24", "SampleCycles = 25", "READY"),
])
def test_each_count_off_by_one_is_caught(tmp_path, old, new, output):
    copy = project_copy(tmp_path)
    edit(copy, CONTROL, old, new)
    assert figure(run("sequencer", tmp_path, copy), "failures") > 0
    assert f"{output} moved at CLK rise" in run_log(tmp_path)


# The typical start-up leaves 30 reset cycles with the bias up, and READY
# comes one sample of channel A after its twelfth.
@pytest.mark.parametrize("old, new, caught", [
    ("CmfbResetCycles = 25", "CmfbResetCycles = 30", False),
    ("CmfbResetCycles = 25", "CmfbResetCycles = 31", True),
    ("SettleSamples   = 10", "SettleSamples   = 11", False),
    ("SettleSamples   = 10", "SettleSamples   = 12", True),
])
def test_model_validity_at_ready(tmp_path, old, new, caught):
    copy = project_copy(tmp_path)
    edit(copy, MODEL, old, new)
    failures = figure(run("sequencer", tmp_path, copy), "failures")
    assert (failures > 0) == caught
    assert ("held output is not valid at READY" in run_log(tmp_path)) == caught


def test_unreset_output_is_unknown(tmp_path):
    copy = project_copy(tmp_path)
    edit(copy, CONTROL, "            ready_q  <= 1'b0;\n", "")
    assert figure(run("sequencer_reset", tmp_path, copy), "unknown_outputs") > 0
    assert "READY is x 1 ps after PD rose" in run_log(tmp_path)


# ==============================================================================
# Runs that must give no figure
# ==============================================================================

def test_compile_error_gives_no_figure(tmp_path):
    copy = project_copy(tmp_path)
    edit(copy, CONTROL, "assign ready     = ready_q;", "assign ready     = ready_q")
    assert_void(run("sequencer", tmp_path, copy))


def test_bench_stopped_early_gives_no_figure(tmp_path):
    copy = project_copy(tmp_path)
    edit(copy, CONTROL, "SampleCycles = 24", "SampleCycles = 80")
    result = run("sequencer_reset", tmp_path, copy)
    assert_void(result)
    assert "READY did not rise" in run_log(tmp_path)


def test_missing_source_gives_no_figure(tmp_path):
    copy = project_copy(tmp_path)
    (copy / MODEL).unlink()
    assert_void(run("sequencer", tmp_path, copy))


def test_missing_kit_gives_no_figure(tmp_path):
    result = run("sequencer", tmp_path, environment={"PDK_ROOT": str(tmp_path / "nokit")})
    assert_void(result)
    assert "does not exist" in result.stderr


# ==============================================================================
# Output parsing
# ==============================================================================

BENCH = sequencer_bench.BENCHES["sequencer"]
FINISH = "benches/sequencer/sequencer_tb.sv:284: $finish called at 7007250000 (1fs)"
GOOD = ["sequence 1: released at 40.000 ns, READY 816.250 ns later",
        "FAIL at 907.250 ns: sequence 1: READY moved at CLK rise 65 after the release",
        "sequence 2: released at 922.750 ns, READY 821.000 ns later",
        "FAIL at 1767.250 ns: sequence 2: READY moved at CLK rise 65 after the release",
        "end of bench: 2 sequences",
        "failures = 2",
        FINISH]


def text(lines):
    return "\n".join(lines) + "\n"


def test_output_known_answer():
    assert sequencer_bench.parse_output(BENCH, text(GOOD)) == 2


@pytest.mark.parametrize("lines", [
    [],
    GOOD[:4],                                          # stopped before the marker
    GOOD[:5] + [FINISH],                               # no figure
    GOOD[:6],                                          # no $finish
    GOOD[:5] + ["failures = two", FINISH],
    GOOD[:5] + ["failures = -2", FINISH],
    GOOD[:5] + ["failures = 2.0", FINISH],
    GOOD[:5] + ["failures = 1", FINISH],               # one FAIL line not counted
    GOOD[:5] + ["failures = 3", FINISH],               # one failure more than printed
    GOOD[:5] + ["failures = 2", "failures = 2", FINISH],
    GOOD[:2] + ["VCD warning: no dump file"] + GOOD[2:],
    GOOD + ["FAIL at 9000.000 ns: after the end"],
    GOOD[:5] + ["FAIL at 9000.000 ns: after the marker"] + GOOD[5:],
    ["FATAL: sequencer_tb.sv:1: stopped", "       Time: 1  Scope: sequencer_tb"],
])
def test_garbled_or_missing_output_fails(lines):
    with pytest.raises(BenchError):
        sequencer_bench.parse_output(BENCH, text(lines))


def test_other_bench_figure_is_not_taken():
    reset = sequencer_bench.BENCHES["sequencer_reset"]
    with pytest.raises(BenchError):
        sequencer_bench.parse_output(reset, text(GOOD))
