#!/usr/bin/env python3
"""nartune_cal through the stock OpenROAD flow, with its slack, derate and routing figures."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow" / "nartune_cal"
STAGE = Path("ihp-sg13g2") / "nartune_cal" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# a slack this large is OpenSTA's way of saying that no path was timed
NO_PATH_NS = 1e6

# Synthesis takes 6 to 11 s here, so a stuck Yosys is stopped well before the
# bench's own 20 minutes.
SYNTH_LIMIT_S = 60

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(rf"slack (\w+) (setup|hold) ({NUMBER})")
DERATE_LINE = re.compile(rf"derate (late|early) ({NUMBER})")
PATH_LINE = re.compile(r"path \S+ \S+")


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def finite(text, where):
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text} is not a number")
    return value


# reports

def parse_corner_report(text, corners=CORNERS):
    """Slack by (corner, check) and the late and early derate in percent."""
    slack = {}
    derate = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        where = f"corner report line {number}"
        if match := SLACK_LINE.fullmatch(line):
            corner, check, value = match.groups()
            if corner not in corners:
                raise FlowError(f"{where}: unknown corner {corner!r}")
            if (corner, check) in slack:
                raise FlowError(f"{where}: {corner} {check} slack given twice")
            value = finite(value, where)
            if abs(value) >= NO_PATH_NS:
                raise FlowError(f"{where}: no {check} path was timed at the {corner} corner")
            slack[corner, check] = value
        elif match := DERATE_LINE.fullmatch(line):
            side, value = match.groups()
            if side in derate:
                raise FlowError(f"{where}: {side} derate given twice")
            derate[side] = finite(value, where)
        elif not PATH_LINE.fullmatch(line):
            raise FlowError(f"{where}: cannot parse {line!r}")
    missing = [f"{corner} {check}" for corner in corners for check in CHECKS
               if (corner, check) not in slack]
    missing += [f"{side} derate" for side in ("late", "early") if side not in derate]
    if missing:
        raise FlowError("corner report lacks " + ", ".join(missing))
    return slack, derate


def parse_drc_report(text):
    """Number of violations in the detailed router's DRC report."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif count and re.match(r"\s+(srcs:|bbox = |comment:)", line):
            continue
        else:
            raise FlowError(f"DRC report line {number}: cannot parse {line.strip()!r}")
    return count


def parse_metrics(text, where):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{where}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{where}: not a table of metrics")
    return metrics


def metric(metrics, key, where):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{where}: no number for {key}")
    return value


def figures(work):
    """The bench's four figures and a few more for the log, from a finished run."""
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE

    slack, derate = parse_corner_report(read_text(reports / "6_corner_slack.rpt"))

    gaps = read_text(reports / "6_check_setup.rpt").strip()
    if gaps:
        raise FlowError("check_setup after routing reports:\n" + gaps)

    violations = parse_drc_report(read_text(reports / "5_route_drc.rpt"))
    route_json = logs / "5_2_route.json"
    route = parse_metrics(read_text(route_json), route_json)
    counted = metric(route, "detailedroute__route__drc_errors", route_json)
    if counted != violations:
        raise FlowError(f"the DRC report lists {violations} violations and the router counted {counted}")

    # The flow's own worst slack covers both corners at once, so it must equal
    # the worse of the two corner figures.
    final_json = logs / "6_report.json"
    final = parse_metrics(read_text(final_json), final_json)
    setup = min(slack[corner, "setup"] for corner in CORNERS)
    hold = min(slack[corner, "hold"] for corner in CORNERS)
    for check, worst in (("setup", setup), ("hold", hold)):
        flow_worst = metric(final, f"finish__timing__{check}__ws", final_json)
        if abs(flow_worst - worst) > 1e-3:
            raise FlowError(f"worst {check} slack {flow_worst} ns of the flow differs from "
                            f"{worst} ns of the corner report")

    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "derate_pct": min(derate["late"], derate["early"]),
        "violations": violations,
    }, {
        "slack": slack,
        "derate": derate,
        "cells": metric(final, "finish__design__instance__count__stdcell", final_json),
        "cell_area_um2": metric(final, "finish__design__instance__area__stdcell", final_json),
        "core_area_um2": metric(final, "finish__design__core__area", final_json),
        "die_area_um2": metric(final, "finish__design__die__area", final_json),
    }


# flow

def run_stage(command, work, environment, log, limit_s=None):
    """Run one make of the flow in its own process group, appending to log.
    Returns the exit status, or None when the time limit ran out, in which
    case the whole group has been stopped."""
    with log.open("a") as output:
        process = subprocess.Popen(command, cwd=work, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=output, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            return process.wait(timeout=limit_s)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            try:
                process.wait(timeout=10)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            return None


def flow_environment(work):
    """The flow's environment: ours without make's own variables, with scratch
    folders inside the run folder."""
    # The project's make must not hand its flags or job server to the flow.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}

    # Qt draws the final report's pictures, and Yosys keeps a command history
    # and runs ABC in a scratch folder. All of it stays inside the run folder.
    for key, name in (("XDG_RUNTIME_DIR", "runtime"), ("XDG_STATE_HOME", "state"),
                      ("TMPDIR", "scratch")):
        folder = work / name
        folder.mkdir(mode=0o700, exist_ok=True)
        environment[key] = str(folder)

    # Yosys drives one ABC process over pipes, and ABC echoes each command
    # through readline. Without TERM readline takes an 80-column terminal and
    # scrolls a longer line sideways, and Yosys then misses ABC's end marker
    # and waits for ever. The command names the scratch folder, so a deep
    # checkout hangs synthesis unless the terminal is made wide.
    environment["COLUMNS"] = "4096"
    return environment


def run_flow(work, synth_limit_s=SYNTH_LIMIT_S):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    environment = flow_environment(work)
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"FLOW_HOME={flow_home}"]
    log = work / "flow.log"
    log.write_text("")
    started = time.monotonic()

    # synthesis alone first, under its time limit, then the rest from its results
    for stage, limit_s in ((["synth"], synth_limit_s), ([], None)):
        status = run_stage(command + stage, work, environment, log, limit_s)
        if status is None:
            tail = "\n".join(read_text(log).splitlines()[-15:])
            raise FlowError(f"synthesis did not finish within {limit_s} s and was stopped "
                            f"(a Yosys waiting on its ABC process stops this way); end of {log}:\n{tail}")
        if status != 0:
            tail = "\n".join(read_text(log).splitlines()[-30:])
            raise FlowError(f"the flow stopped with status {status}; end of {log}:\n{tail}")

    elapsed = time.monotonic() - started
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return elapsed, usage.ru_utime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of the last run without running the flow")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.reports_only:
            elapsed, user = run_flow(WORK)
            print(f"flow: {elapsed / 60:.1f} minutes, {user / 60:.1f} user CPU minutes", file=sys.stderr)
        result, details = figures(WORK)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner} corner: setup slack {details['slack'][corner, 'setup']:.4f} ns, "
              f"hold slack {details['slack'][corner, 'hold']:.4f} ns", file=sys.stderr)
    print(f"derate measured: late {details['derate']['late']:.3f}%, "
          f"early {details['derate']['early']:.3f}%", file=sys.stderr)
    print(f"cells {details['cells']}, cell area {details['cell_area_um2']:.0f} um2, "
          f"core {details['core_area_um2']:.0f} um2, die {details['die_area_um2']:.0f} um2",
          file=sys.stderr)
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"derate_pct = {result['derate_pct']:.3f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
