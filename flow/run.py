#!/usr/bin/env python3
# SAR control through the OpenROAD flow
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
RUN_DIR = ROOT / "build" / "flow" / "sar_control"
STEPS = "sky130hd/sar_control/base"
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}

# Slacks this large mean that OpenSTA found no constrained path
UNCONSTRAINED_NS = 1e6


class FlowError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def read_metric(path, key, kind=float):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path} gives {key} as {value!r}, not a number")
    if kind is int:
        if value != int(value) or value < 0:
            raise FlowError(f"{path} gives {key} as {value!r}, not a count")
        return int(value)
    return float(value)


def last_match(pattern, text, path, what):
    matches = re.findall(pattern, text, re.MULTILINE)
    if not matches:
        raise FlowError(f"{path} has no {what}")
    return matches[-1]


def check_report_inputs(work_dir):
    path = work_dir / "logs" / STEPS / "6_report.log"
    text = read_text(path)
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} \S+\.lib$", text, re.MULTILINE):
            raise FlowError(f"the final report in {path} did not load the {corner} corner")
    if not re.search(r"^\[INFO RCX-\d+\] Extract \d+ nets", text, re.MULTILINE):
        raise FlowError(f"the final report in {path} did not time with extracted parasitics")
    sdc = Path(last_match(r"^read_sdc (\S+)$", text, path, "read_sdc line"))
    check_derate(sdc if sdc.is_absolute() else work_dir / sdc)


def check_derate(path):
    text = read_text(path)
    for edge, factor in DERATE.items():
        found = re.findall(rf"^set_timing_derate -{edge} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{path} holds {len(found)} plain -{edge} derates, expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{path} gives the -{edge} derate as {found[0]!r}") from None
        if abs(value - factor) > 1e-6:
            raise FlowError(f"{path} derates -{edge} by {value}, expected {factor}")


def read_slacks(work_dir):
    metrics = work_dir / "logs" / STEPS / "6_report.json"
    setup = read_metric(metrics, "finish__timing__setup__ws")
    hold = read_metric(metrics, "finish__timing__hold__ws")
    for name, value in (("setup", setup), ("hold", hold)):
        if abs(value) >= UNCONSTRAINED_NS:
            raise FlowError(f"{metrics} gives a {name} slack of {value} ns, so no path is constrained")

    # Round to 0.1 ps, because a latch that borrows time reports its slack as a float zero
    setup, hold = (round(value, 4) + 0.0 for value in (setup, hold))

    # Check the metric against the printed report, which rounds to 10 ps
    report = work_dir / "reports" / STEPS / "6_finish.rpt"
    printed = last_match(r"^worst slack max (\S+)$", read_text(report), report, "worst setup slack")
    try:
        printed = float(printed)
    except ValueError:
        raise FlowError(f"{report} gives the worst setup slack as {printed!r}") from None
    if abs(printed - setup) > 0.0051:
        raise FlowError(f"{report} prints a worst setup slack of {printed} ns, but {metrics} holds {setup} ns")
    return setup, hold


def read_route_violations(work_dir):
    metrics = work_dir / "logs" / STEPS / "5_2_route.json"
    errors = read_metric(metrics, "detailedroute__route__drc_errors", int)
    antenna = read_metric(metrics, "detailedroute__antenna__violating__nets", int)

    # Check the count against the router's last line and its report
    log = work_dir / "logs" / STEPS / "5_2_route.log"
    logged = int(last_match(r"DRT-0199\]\s+Number of violations = (\d+)", read_text(log), log,
                            "final violation count"))
    if logged != errors:
        raise FlowError(f"{log} ends with {logged} violations, but {metrics} holds {errors}")
    report = work_dir / "reports" / STEPS / "5_route_drc.rpt"
    if bool(read_text(report).strip()) != (errors > 0):
        raise FlowError(f"{report} does not agree with {errors} violations in {metrics}")
    return errors, antenna


def read_figures(work_dir):
    check_report_inputs(work_dir)
    setup, hold = read_slacks(work_dir)
    errors, antenna = read_route_violations(work_dir)
    return {"setup_slack_ns": setup, "hold_slack_ns": hold,
            "route_violations": errors + antenna,
            "drc_errors": errors, "antenna_nets": antenna}


def check_setup():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME must point at the OpenROAD flow (its flow folder with the Makefile)")
    pdk_root = os.environ.get("PDK_ROOT")
    liberty = Path(pdk_root or "") / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    if not pdk_root or not liberty.is_dir():
        raise FlowError(f"PDK_ROOT must hold the sky130hd Liberty in {liberty}")
    if shutil.which("make") is None:
        raise FlowError("make is not on PATH")
    return Path(flow_home)


def run_flow(flow_home):
    # Start from an empty run folder so that no stale report is read
    if RUN_DIR.exists():
        shutil.rmtree(RUN_DIR)
    RUN_DIR.mkdir(parents=True)
    log_path = RUN_DIR / "flow.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={RUN_DIR}",
               "NUM_CORES=1"]
    print(f"flow: running the stock flow in {RUN_DIR.relative_to(ROOT)}, log in flow.log", flush=True)

    # Report each stage as the flow starts it
    stage = re.compile(r"^Running \S+, stage (\S+)|synth\.sh \S+ \S+/(1_\S+)\.log$")
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, errors="replace")
        for line in process.stdout:
            log.write(line)
            match = stage.search(line.rstrip("\n"))
            if match:
                print(f"flow: stage {match.group(1) or match.group(2)}", flush=True)
        status = process.wait()
    if status != 0:
        tail = "".join(log_path.read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise FlowError(f"the flow stopped with status {status}, last lines of {log_path}:\n{tail}")
    return RUN_DIR


def main():
    parser = argparse.ArgumentParser(description="Run sar_control through the stock OpenROAD flow "
                                     "and print its worst slacks and routing violations.")
    parser.parse_args()
    try:
        work_dir = run_flow(check_setup())
        figures = read_figures(work_dir)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (usage.ru_utime + usage.ru_stime) / 60
    print(f"flow: finished in {minutes:.1f} CPU-minutes, worst of the {' and '.join(CORNERS)} corners "
          f"with the derate, {figures['drc_errors']} DRC errors and {figures['antenna_nets']} "
          f"antenna nets after detailed routing", flush=True)
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.6g}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.6g}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
