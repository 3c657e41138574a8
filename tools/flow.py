#!/usr/bin/env python3
"""Stock OpenROAD flow of tdc_ctrl, with its routed violations and worst slack."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
CORES = "2"


class FlowError(Exception):
    pass


def count_drc(text):
    """Violations in a TritonRoute DRC report, one 'violation type' line each."""
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def route_violations(text):
    """The router's own count after its last iteration."""
    found = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", text)
    if not found:
        raise FlowError("no violation count (DRT-0199) in the route log")
    return int(found[-1])


def count_antennas(text):
    """Nets that check_antennas found in violation, from its summary line."""
    found = re.findall(r"ANT-0002\]\s+Found\s+(\d+)\s+net violations", text)
    if not found:
        raise FlowError("no antenna summary (ANT-0002) in the route log")
    return int(found[-1])


def corner_slack(text, kind):
    """The slack line that flow/slack.tcl prints for one corner."""
    found = re.findall(rf"^corner_{kind}_slack_ns = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one {kind} slack line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise FlowError(f"unreadable {kind} slack: {found[0]!r}") from None


def worst(slacks):
    if not slacks:
        raise FlowError("no corner was timed")
    return min(slacks)


def run_logged(command, log, env):
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env,
                                cwd=ROOT).returncode
    if status:
        raise FlowError(f"{command[0]} exited with {status}, see {log}")


def flow_variable(make, name):
    text = subprocess.run(make + [f"print-{name}"], capture_output=True, text=True,
                          cwd=ROOT).stdout
    found = re.findall(rf"^{name}: (.+)$", text, re.MULTILINE)
    if not found or not found[0].strip():
        raise FlowError(f"the flow does not define {name}")
    return found[0].split()


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    folder.mkdir(parents=True, exist_ok=True)

    env = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/flow/config.mk",
            f"WORK_HOME={work}", f"PROJECT_ROOT={ROOT}", f"NUM_CORES={CORES}"]

    # stock flow, synthesis to the final block
    start = time.monotonic()
    run_logged(make + ["finish"], folder / "flow.log", env)
    wall = time.monotonic() - start

    results = work / "results" / "sky130hd" / "tdc_ctrl" / "base"
    reports = work / "reports" / "sky130hd" / "tdc_ctrl" / "base"
    logs = work / "logs" / "sky130hd" / "tdc_ctrl" / "base"
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")

    # routed DRC and antennas
    # TritonRoute writes its DRC report even when it is clean, so a missing file fails, and
    # the report must agree with the count in the route log.
    drc_report = reports / "5_route_drc.rpt"
    route_log = logs / "5_2_route.log"
    if not drc_report.is_file() or not route_log.is_file():
        raise FlowError("the routed DRC report or the route log is missing")
    route_text = route_log.read_text()
    drc = count_drc(drc_report.read_text())
    if drc != route_violations(route_text):
        raise FlowError(f"{drc} violations in the DRC report against "
                        f"{route_violations(route_text)} in the route log")
    antennas = count_antennas(route_text)
    print(f"routed DRC {drc}, antenna nets {antennas}")
    violations = drc + antennas

    # slack, one Liberty corner a session
    setup, hold = [], []
    for corner in CORNERS:
        libs = flow_variable(make, f"{corner.upper()}_LIB_FILES")
        corner_env = dict(env, TDC_CORNER_LIBS=" ".join(libs), TDC_RESULTS=str(results),
                          TDC_SCRATCH=str(folder / f"latch_{corner}.rpt"))
        log = folder / f"slack_{corner}.log"
        run_logged(["openroad", "-no_init", "-no_splash", "-threads", CORES, "-exit",
                    str(ROOT / "flow" / "slack.tcl")], log, corner_env)
        text = log.read_text()
        setup.append(corner_slack(text, "setup"))
        hold.append(corner_slack(text, "hold"))
        print(f"{corner}: setup {setup[-1]:.3f} ns, hold {hold[-1]:.3f} ns")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow wall {wall:.0f} s, CPU of all steps {usage.ru_utime + usage.ru_stime:.0f} s")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {worst(setup):.4f}")
    print(f"hold_slack_ns = {worst(hold):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
