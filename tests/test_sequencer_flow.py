# ------------------------------------------------------------------------------
# test_sequencer_flow.py : routed sequencer figures from recorded reports
# ------------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sequencer_flow"
sys.path.insert(0, str(ROOT / "scripts"))

import sequencer_flow  # noqa: E402
from records import RecordError  # noqa: E402

SLOW = (9.189115506385503, 0.35605228106984205)
FAST = (9.547404026490366, 0.11799447863869778)


def case(name):
    return (CASES / name).read_text()


# ==============================================================================
# Routing counts
# ==============================================================================

def test_drc_count_of_the_last_pass():
    assert sequencer_flow.drc_violations(case("drc_three.rpt"), case("route_three.log")) == 3


def test_clean_routing_has_an_empty_report():
    log = case("route_three.log").replace("violations = 3.", "violations = 0.")
    assert sequencer_flow.drc_violations("", log) == 0


def test_drc_report_and_log_that_disagree_fail():
    log = case("route_three.log").replace("violations = 3.", "violations = 2.")
    with pytest.raises(RecordError, match="lists 3 violations, its log 2"):
        sequencer_flow.drc_violations(case("drc_three.rpt"), log)


def test_garbled_drc_report_fails():
    garbled = case("drc_three.rpt").replace("\tbbox = (50.5950", "bbox (50.5950")
    with pytest.raises(RecordError, match="not understood"):
        sequencer_flow.drc_violations(garbled, case("route_three.log"))


def test_routing_log_without_a_count_fails():
    with pytest.raises(RecordError, match="no violation count"):
        sequencer_flow.drc_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_antenna_and_unrouted_counts():
    assert sequencer_flow.route_counts(case("route_count.log")) == (2, 1)


@pytest.mark.parametrize("old, new, message", [
    ("[INFO ANT-0002] Found 2 net violations.\n", "", "antenna net violations"),
    ("unrouted_nets 1", "unrouted_nets 2", "lists 1"),
    ("unrouted_nets 1", "unrouted_nets one", "unrouted nets"),
    ("unrouted pd_n\n", "[ERROR ORD-0001] no database\n", "printed"),
])
def test_garbled_route_check_fails(old, new, message):
    with pytest.raises(RecordError, match=message):
        sequencer_flow.route_counts(case("route_count.log").replace(old, new))


# ==============================================================================
# Corner slacks
# ==============================================================================

@pytest.mark.parametrize("name, expected", [("slack_slow.log", SLOW), ("slack_fast.log", FAST)])
def test_corner_slacks_known(name, expected):
    setup, hold = sequencer_flow.corner_slacks(case(name))
    assert setup == pytest.approx(expected[0], abs=1e-9)
    assert hold == pytest.approx(expected[1], abs=1e-9)


def test_negative_slack_keeps_its_sign():
    text = case("slack_fast.log").replace("hold_slack 0.11799447863869778", "hold_slack -0.0421")
    assert sequencer_flow.corner_slacks(text) == (pytest.approx(FAST[0]), -0.0421)


@pytest.mark.parametrize("old, new, message", [
    ("hold_slack 0.11799447863869778\n", "", "hold slack"),
    ("setup_slack 9.547404026490366", "setup_slack INF", "not finite"),
    ("setup_slack 9.547404026490366", "setup_slack 9.54.7", "not a number"),
    ("hold_slack 0.11799447863869778", "hold_slack 0.1\nhold_slack 0.2", "2 lines"),
    ("check_setup end", "Warning: There is 1 unconstrained endpoint.\ncheck_setup end",
     "unconstrained"),
    ("check_setup begin\ncheck_setup end\n", "", "no check_setup"),
    ("unloaded sync_stage2/Q_N\n", "", "has loads and no parasitics"),
    ("Found 0 partially", "Found 1 partially", "partially annotated"),
    ("Found 3 unannotated drivers.\n", "", "no parasitic annotation"),
    ("setup_slack 9.5", "Error: 1570 No network has been linked.\nsetup_slack 9.5", "OpenSTA printed"),
])
def test_garbled_corner_report_fails(old, new, message):
    text = case("slack_fast.log")
    assert old in text
    with pytest.raises(RecordError, match=message):
        sequencer_flow.corner_slacks(text.replace(old, new))


@pytest.mark.parametrize("slow, fast", [(0.356, 0.118), (0.118, 0.356), (-0.02, 0.31), (0.31, -0.02)])
def test_worst_of_two_corners_in_either_order(slow, fast):
    assert sequencer_flow.worst({"slow": slow, "fast": fast}) == min(slow, fast)


def test_missing_corner_fails():
    with pytest.raises(RecordError, match="fast corner"):
        sequencer_flow.worst({"slow": 0.356})


# ==============================================================================
# Whole script, with recorded tool output
# ==============================================================================

def work_folder(tmp_path, fail_fast=False):
    stage = os.path.join("ihp-sg13g2", "sequencer", "base")
    for part in ("results", "reports", "logs"):
        (tmp_path / part / stage).mkdir(parents=True)
    for name in ("6_final.odb", "6_final.v", "6_final.spef"):
        (tmp_path / "results" / stage / name).write_text("")
    (tmp_path / "reports" / stage / "5_route_drc.rpt").write_text(case("drc_three.rpt"))
    (tmp_path / "logs" / stage / "5_2_route.log").write_text(case("route_three.log"))

    # Stand-ins for openroad and sta that print the recorded sessions
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "openroad").write_text(f"#!/bin/sh\ncat {CASES}/route_count.log\n")
    fast = "echo 'Error: no such corner'; exit 1" if fail_fast else f"cat {CASES}/slack_fast.log"
    (tools / "sta").write_text(
        "#!/bin/sh\ncase \"$SEQUENCER_LIBERTY\" in\n"
        f"  *slow*) cat {CASES}/slack_slow.log ;;\n"
        f"  *fast*) {fast} ;;\n"
        "esac\n")
    for tool in ("openroad", "sta"):
        (tools / tool).chmod(0o755)
    return tools


def run_script(work, tools=None):
    env = dict(os.environ)
    if tools is not None:
        env["PATH"] = f"{tools}{os.pathsep}{env['PATH']}"
    return subprocess.run([sys.executable, "scripts/sequencer_flow.py", "--work", str(work)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def test_script_prints_the_worst_corner(tmp_path):
    result = run_script(tmp_path, work_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["violations"]) == 6
    assert float(figures["setup_slack_ns"]) == pytest.approx(SLOW[0], abs=1e-5)
    assert float(figures["hold_slack_ns"]) == pytest.approx(FAST[1], abs=1e-5)
    assert float(figures["hold_slack_slow_ns"]) == pytest.approx(SLOW[1], abs=1e-5)


def test_script_with_a_failed_corner_prints_nothing(tmp_path):
    result = run_script(tmp_path, work_folder(tmp_path, fail_fast=True))
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_without_reports_prints_nothing(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "does not exist" in result.stderr
