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
GATING_SCRIPT = ROOT / "flow" / "gating.tcl"
GATING_REPORT = "6_gating.rpt"
ENABLE_LATCHES = ("comp_enable", "top_enable", "c3_enable")
GATED_PHASES = ("comp_clk", "share_top", "share_c3")
GATING_CHECKS = ("setup", "hold")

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


def read_liberty(work_dir):
    path = work_dir / "logs" / STEPS / "6_report.log"
    text = read_text(path)
    liberty = {}
    for corner in CORNERS:
        liberty[corner] = last_match(rf"^read_liberty -corner {corner} (\S+\.lib)$", text, path,
                                     f"Liberty of the {corner} corner")
    return liberty


def report_field(block, label, path, where):
    """Read the one number that a report line gives under label."""
    lines = [line for line in block.splitlines() if label.search(line)]
    if len(lines) != 1:
        raise FlowError(f"{path} holds {len(lines)} lines of {label.pattern!r} in {where}, expected one")
    match = re.fullmatch(r"\s*(?:-?\d+\.\d+\s+)?(-?\d+\.\d+)\s+" + label.pattern + r".*", lines[0])
    if not match:
        match = re.fullmatch(label.pattern + r"\s+(-?\d+\.\d+)\s*", lines[0])
    if not match:
        raise FlowError(f"{path} gives {lines[0].strip()!r} in {where}, which is not a number")
    return float(match.group(1))


def report_sections(text, path):
    """Split the gating report at the markers that flow/gating.tcl prints."""
    if not re.search(r"^gating report done$", text, re.MULTILINE):
        raise FlowError(f"{path} is incomplete, OpenSTA stopped before the end of flow/gating.tcl")
    marker = re.compile(r"^(gating report corner (\S+)|borrow report corner (\S+) latch (\S+)|gating report done)$",
                        re.MULTILINE)
    matches = list(marker.finditer(text))
    sections = {}
    for match, following in zip(matches, matches[1:]):
        if match.group(2):
            key = ("gating", match.group(2))
        else:
            key = ("borrow", match.group(3), match.group(4))
        if key in sections:
            raise FlowError(f"{path} holds the section {' '.join(key)} twice")
        sections[key] = text[match.end():following.start()]
    return sections


def path_blocks(section):
    return [block for block in re.split(r"^(?=Startpoint: )", section, flags=re.MULTILINE)
            if block.startswith("Startpoint: ")]


def block_line(block, pattern, path, where):
    match = re.search(pattern, block, re.MULTILINE)
    if not match:
        raise FlowError(f"{path} has a path without {pattern!r} in {where}")
    return match.group(1)


def read_gating_checks(sections, path):
    """Take the worst slack of each clock gating check by corner and latch."""
    setup_label = re.compile(r"clock gating setup time")
    hold_label = re.compile(r"clock gating hold time")
    slack_label = re.compile(r"slack \((?:MET|VIOLATED)\)")
    worst = {}
    for corner in CORNERS:
        where = f"the gating checks of the {corner} corner"
        section = sections.get(("gating", corner))
        if section is None:
            raise FlowError(f"{path} has no section for {where}")
        for block in path_blocks(section):
            start = block_line(block, r"^Startpoint: (\S+)", path, where)
            latch = start.split("$")[0]
            if latch not in ENABLE_LATCHES:
                raise FlowError(f"{path} holds a gating check from {start} in {where}, not from an enable latch")
            if block_line(block, r"^Path Group: (.+)$", path, where) != "gated clock":
                raise FlowError(f"{path} holds a path from {start} outside the gated clock group in {where}")
            if block_line(block, r"^Corner: (\S+)$", path, where) != corner:
                raise FlowError(f"{path} holds a path of another corner in {where}")
            kinds = [kind for kind, label in (("setup", setup_label), ("hold", hold_label))
                     if label.search(block)]
            if len(kinds) != 1:
                raise FlowError(f"{path} holds a path from {start} in {where} that is not one clock gating check")
            kind = kinds[0]
            label = setup_label if kind == "setup" else hold_label
            report_field(block, label, path, where)
            slack = report_field(block, slack_label, path, where)
            key = (corner, latch, kind)
            worst[key] = min(worst.get(key, slack), slack)
    for corner in CORNERS:
        for latch in ENABLE_LATCHES:
            for kind in GATING_CHECKS:
                if (corner, latch, kind) not in worst:
                    raise FlowError(f"{path} shows no clock gating {kind} check on {latch} at the {corner} corner, "
                                    f"so OpenSTA did not make it")
    return worst


def read_borrowing(sections, path):
    """Take each enable latch's path with the least borrowing headroom by corner."""
    actual_label = re.compile(r"actual time borrow")
    limit_label = re.compile(r"max time borrow")
    borrowing = {}
    for corner in CORNERS:
        for latch in ENABLE_LATCHES:
            where = f"the paths into {latch} at the {corner} corner"
            section = sections.get(("borrow", corner, latch))
            if section is None:
                raise FlowError(f"{path} has no section for {where}")
            blocks = path_blocks(section)
            if not blocks:
                raise FlowError(f"{path} shows no path into {latch} at the {corner} corner")
            for block in blocks:
                end = block_line(block, r"^Endpoint: (\S+)", path, where)
                if end.split("$")[0] != latch:
                    raise FlowError(f"{path} holds a path into {end} in {where}")
                if block_line(block, r"^Corner: (\S+)$", path, where) != corner:
                    raise FlowError(f"{path} holds a path of another corner in {where}")
                actual = report_field(block, actual_label, path, where)
                limit = report_field(block, limit_label, path, where)
                if actual < 0 or limit <= 0:
                    raise FlowError(f"{path} gives a borrow of {actual} ns against {limit} ns in {where}")
                found = borrowing.get((corner, latch))
                if found is None or limit - actual < found[1] - found[0]:
                    borrowing[(corner, latch)] = (actual, limit)
    return borrowing


def read_gating(work_dir):
    path = work_dir / "reports" / STEPS / GATING_REPORT
    sections = report_sections(read_text(path), path)
    return read_gating_checks(sections, path), read_borrowing(sections, path)


def gating_figures(checks, borrowing):
    figures = {"gating_setup_slack_ns": min(slack for (_, _, kind), slack in checks.items() if kind == "setup"),
               "gating_hold_slack_ns": min(slack for (_, _, kind), slack in checks.items() if kind == "hold")}
    for latch in ENABLE_LATCHES:
        for corner in CORNERS:
            for kind in GATING_CHECKS:
                figures[f"{latch}_gating_{kind}_{corner}_ns"] = checks[(corner, latch, kind)]
        for corner in CORNERS:
            actual, limit = borrowing[(corner, latch)]
            figures[f"{latch}_borrow_{corner}_ns"] = actual
            figures[f"{latch}_max_borrow_{corner}_ns"] = limit
    return figures


def read_figures(work_dir):
    check_report_inputs(work_dir)
    setup, hold = read_slacks(work_dir)
    errors, antenna = read_route_violations(work_dir)
    figures = {"setup_slack_ns": setup, "hold_slack_ns": hold,
               "route_violations": errors + antenna,
               "drc_errors": errors, "antenna_nets": antenna}
    check_derate(work_dir / "results" / STEPS / "6_final.sdc")
    figures.update(gating_figures(*read_gating(work_dir)))
    return figures


def check_setup():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME must point at the OpenROAD flow (its flow folder with the Makefile)")
    pdk_root = os.environ.get("PDK_ROOT")
    liberty = Path(pdk_root or "") / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    if not pdk_root or not liberty.is_dir():
        raise FlowError(f"PDK_ROOT must hold the sky130hd Liberty in {liberty}")
    for tool in ("make", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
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


def run_gating_report(work_dir):
    results = work_dir / "results" / STEPS
    report = work_dir / "reports" / STEPS / GATING_REPORT
    liberty = read_liberty(work_dir)
    environment = dict(os.environ,
                       GATING_RESULTS=str(results),
                       GATING_LIBERTY=" ".join(f"{corner} {liberty[corner]}" for corner in CORNERS),
                       GATING_LATCHES=" ".join(ENABLE_LATCHES),
                       GATING_PHASES=" ".join(GATED_PHASES))
    print(f"flow: reporting the clock gating checks and latch borrowing in {report.name}", flush=True)

    # Remove an old report first, so that a failed run leaves none to read
    report.unlink(missing_ok=True)
    with open(report.with_suffix(".tmp"), "w") as output:
        status = subprocess.run(["openroad", "-no_init", "-exit", str(GATING_SCRIPT)], stdout=output,
                                stderr=subprocess.STDOUT, env=environment, cwd=work_dir).returncode
    text = report.with_suffix(".tmp").read_text(errors="replace")
    report.with_suffix(".tmp").rename(report)
    if status != 0:
        tail = "".join(text.splitlines(keepends=True)[-20:])
        raise FlowError(f"OpenROAD stopped with status {status} in flow/gating.tcl, last lines of {report}:\n{tail}")


def print_gating(figures):
    print("flow: clock gating checks are OpenSTA's own (path group gated clock), with a probe register "
          "on each gated phase's port net", flush=True)
    print("flow: active-low gates (comp_clk, share_c3) get their hold check against the clock rise one "
          "period before the enable's launch, as OpenSTA counts cycles", flush=True)
    for latch in ENABLE_LATCHES:
        for corner in CORNERS:
            print(f"flow: {latch} at {corner}: gating setup {figures[f'{latch}_gating_setup_{corner}_ns']:.3f} ns, "
                  f"hold {figures[f'{latch}_gating_hold_{corner}_ns']:.3f} ns, borrows "
                  f"{figures[f'{latch}_borrow_{corner}_ns']:.3f} of {figures[f'{latch}_max_borrow_{corner}_ns']:.3f} ns",
                  flush=True)


def main():
    parser = argparse.ArgumentParser(description="Run sar_control through the stock OpenROAD flow "
                                     "and print its worst slacks and routing violations.")
    parser.parse_args()
    try:
        work_dir = run_flow(check_setup())
        run_gating_report(work_dir)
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
    print_gating(figures)
    for name, value in figures.items():
        if "gating" in name or "borrow" in name:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
