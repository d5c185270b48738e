"""Readers of the OpenROAD flow's reports, on excerpts written for these tests."""

import importlib.util
import json
import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parent.parent / "flow" / "run.py"

specification = importlib.util.spec_from_file_location("flow_run", SCRIPT)
run = importlib.util.module_from_spec(specification)
specification.loader.exec_module(run)


def case(name):
    return (CASES / name).read_text()


# corner report

def test_corner_report():
    slack, derate = run.parse_corner_report(case("flow_corner_slack.rpt"))
    assert slack["slow", "setup"] == pytest.approx(0.7518)
    assert slack["fast", "hold"] == pytest.approx(0.0469)
    assert derate == {"late": pytest.approx(5.0), "early": pytest.approx(5.0)}


def test_negative_slack_is_kept():
    slack, derate = run.parse_corner_report(case("flow_corner_slack_negative.rpt"))
    assert slack["slow", "setup"] == pytest.approx(-0.2130)
    assert slack["fast", "hold"] == pytest.approx(-0.0120)
    assert min(derate.values()) == pytest.approx(4.999)


@pytest.mark.parametrize("name, message", [
    ("flow_corner_slack_no_hold.rpt", "lacks fast hold"),
    ("flow_corner_slack_garbled.rpt", "cannot parse"),
    ("flow_corner_slack_no_path.rpt", "no setup path"),
])
def test_bad_corner_report_raises(name, message):
    with pytest.raises(run.FlowError, match=message):
        run.parse_corner_report(case(name))


def test_unknown_corner_raises():
    text = case("flow_corner_slack.rpt").replace("slack fast setup", "slack nokit setup")
    with pytest.raises(run.FlowError, match="unknown corner 'nokit'"):
        run.parse_corner_report(text)


def test_empty_corner_report_raises():
    with pytest.raises(run.FlowError, match="lacks slow setup"):
        run.parse_corner_report("")


# routing report

def test_drc_report_counts():
    assert run.parse_drc_report(case("flow_route_drc_two.rpt")) == 2
    assert run.parse_drc_report("") == 0


def test_garbled_drc_report_raises():
    with pytest.raises(run.FlowError, match="line 4"):
        run.parse_drc_report(case("flow_route_drc_garbled.rpt"))


# a whole run folder

def write_run(folder, drc="flow_route_drc_two.rpt", router_count=2, setup_ws=0.7518, gaps=""):
    reports = folder / "reports" / run.STAGE
    logs = folder / "logs" / run.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_corner_slack.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    (reports / "6_check_setup.rpt").write_text(gaps)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": router_count}))
    final = {"finish__timing__setup__ws": setup_ws, "finish__timing__hold__ws": 0.0469,
             "finish__design__instance__count__stdcell": 457,
             "finish__design__instance__area__stdcell": 6731.0,
             "finish__design__core__area": 11431.0, "finish__design__die__area": 20555.0}
    (logs / "6_report.json").write_text(json.dumps(final))
    return folder


def test_figures_of_a_run(tmp_path):
    result, details = run.figures(write_run(tmp_path))
    assert result == {"setup_slack_ns": pytest.approx(0.7518), "hold_slack_ns": pytest.approx(0.0469),
                      "derate_pct": pytest.approx(5.0), "violations": 2}
    assert details["cells"] == 457


def test_missing_report_raises(tmp_path):
    folder = write_run(tmp_path)
    (folder / "reports" / run.STAGE / "5_route_drc.rpt").unlink()
    with pytest.raises(run.FlowError, match="cannot read .*5_route_drc.rpt"):
        run.figures(folder)


def test_router_count_must_agree(tmp_path):
    with pytest.raises(run.FlowError, match="lists 2 violations and the router counted 0"):
        run.figures(write_run(tmp_path, router_count=0))


def test_flow_worst_slack_must_agree(tmp_path):
    with pytest.raises(run.FlowError, match="worst setup slack"):
        run.figures(write_run(tmp_path, setup_ws=0.5))


def test_unconstrained_endpoints_raise(tmp_path):
    gaps = "Warning: There is 1 unconstrained endpoint.\n  count[0]\n"
    with pytest.raises(run.FlowError, match="unconstrained endpoint"):
        run.figures(write_run(tmp_path, gaps=gaps))


def test_missing_metric_raises(tmp_path):
    folder = write_run(tmp_path)
    (folder / "logs" / run.STAGE / "5_2_route.json").write_text("{}")
    with pytest.raises(run.FlowError, match="no number for detailedroute__route__drc_errors"):
        run.figures(folder)


# the run itself

def fake_flow(tmp_path, monkeypatch, makefile):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(makefile)
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    return tmp_path / "work"


def test_failing_flow_raises(tmp_path, monkeypatch):
    work = fake_flow(tmp_path, monkeypatch, "synth:\n\t@echo stopped on purpose\n\t@false\n")
    with pytest.raises(run.FlowError, match="(?s)stopped with status 2.*stopped on purpose"):
        run.run_flow(work)


def test_failing_stage_after_synthesis_raises(tmp_path, monkeypatch):
    work = fake_flow(tmp_path, monkeypatch,
                     "all:\n\t@echo routing failed on purpose\n\t@false\nsynth:\n\t@echo synthesised\n")
    with pytest.raises(run.FlowError, match="(?s)stopped with status 2.*synthesised.*routing failed"):
        run.run_flow(work)


def test_synthesis_then_the_rest(tmp_path, monkeypatch):
    work = fake_flow(tmp_path, monkeypatch,
                     "all:\n\t@echo rest >> order.txt\nsynth:\n\t@echo synth >> order.txt\n")
    run.run_flow(work)
    assert (work / "order.txt").read_text().split() == ["synth", "rest"]


def test_stuck_synthesis_is_stopped(tmp_path, monkeypatch):
    # the recipe's sleep stands for a Yosys waiting on ABC, and must be gone afterwards
    work = fake_flow(tmp_path, monkeypatch, "synth:\n\t@echo $$$$ > sleeper.pid; exec sleep 60\n")
    started = run.time.monotonic()
    with pytest.raises(run.FlowError, match="synthesis did not finish within 1 s"):
        run.run_flow(work, synth_limit_s=1)
    assert run.time.monotonic() - started < 20
    pid = int((work / "sleeper.pid").read_text())
    with pytest.raises(ProcessLookupError):
        run.os.kill(pid, 0)


def test_flow_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("MAKEFLAGS", "-j8")
    monkeypatch.delenv("COLUMNS", raising=False)
    environment = run.flow_environment(tmp_path)
    assert "MAKEFLAGS" not in environment
    assert environment["TMPDIR"] == str(tmp_path / "scratch")
    assert (tmp_path / "scratch").is_dir()
    # wide enough for ABC's echo of a source command in a deep checkout
    assert int(environment["COLUMNS"]) > len("abc 01> source " + environment["TMPDIR"]) + 200


def test_flow_reads_no_terminal(tmp_path, monkeypatch):
    work = fake_flow(tmp_path, monkeypatch, "synth:\n\t@cat > stdin.txt\nall:\n")
    run.run_flow(work, synth_limit_s=10)
    assert (work / "stdin.txt").read_text() == ""


def test_missing_flow_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nothing"))
    with pytest.raises(run.FlowError, match="FLOW_HOME"):
        run.run_flow(tmp_path / "work")
    assert not (tmp_path / "work").exists()
