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
GATE_MASTER = re.compile(r"sky130_fd_sc_hd__dlclkp_\d+")

# Each gated phase, the clock gate that the RTL instantiates for it, and the sense of clk at its clock pin
GATES = {"comp_clk": ("comp_gate", "inverted"),
         "share_top": ("top_gate", "direct"),
         "share_c3": ("c3_gate", "inverted")}

# Checks on a gate's enable pin by path type and check line
# The worst hold of an inverted gate must be the data check at the edge that opens its latch
# (flow/constraint.sdc), because the library's own check at the closing edge is half a period looser.
CHECK_LINES = {("max", "library setup time"): "setup",
               ("min", "library hold time"): "hold",
               ("min", "data check hold time"): "opening hold"}
REQUIRED_CHECKS = {"direct": ("setup", "hold"), "inverted": ("setup", "opening hold")}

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

    # Round to 0.1 ps, so that a float residue of a zero slack reads as zero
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


def report_sections(text, path):
    """Split the gating report at the markers that flow/gating.tcl prints."""
    done = list(re.finditer(r"^gating report done$", text, re.MULTILINE))
    if not done:
        raise FlowError(f"{path} is incomplete, OpenROAD stopped before the end of flow/gating.tcl")
    if len(done) > 1 or text[done[0].end():].strip():
        raise FlowError(f"{path} holds text after its last section")
    body = text[:done[0].start()]
    marker = re.compile(r"^(?:(gating structure)|gating report corner (\S+) gate (\S+))$", re.MULTILINE)
    matches = list(marker.finditer(body))
    check_preamble(body[:matches[0].start()] if matches else body, path)
    sections = {}
    for match, end in zip(matches, [following.start() for following in matches[1:]] + [len(body)]):
        key = ("structure",) if match.group(1) else ("checks", match.group(2), match.group(3))
        if key in sections:
            raise FlowError(f"{path} holds the section {' '.join(key)} twice")
        sections[key] = body[match.end():end]
    return sections


# Lines that OpenROAD prints before the first section
PREAMBLE_LINES = [re.compile(pattern) for pattern in (
    r"OpenROAD \S+.*",
    r"Features included \(\+\) or not \(-\):.*",
    r"This program is licensed under .*",
    r"Components of this program may be licensed under .*",
    r"\[INFO [A-Z]+-\d+\] .*")]


def check_preamble(text, path):
    for line in text.splitlines():
        if line.strip() and not any(pattern.fullmatch(line) for pattern in PREAMBLE_LINES):
            raise FlowError(f"{path} holds {line.strip()!r} before its first section, which is not parsed")


def read_structure(sections, path):
    """Check that the routed block holds exactly the three clock gates, each on its phase."""
    section = sections.get(("structure",))
    if section is None:
        raise FlowError(f"{path} has no section for the gating structure")
    count = None
    found = {}
    for line in section.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"gate cells (\d+)", line)
        if match and count is None:
            count = int(match.group(1))
            continue
        match = re.fullmatch(r"gate (\S+) cell (\S+) master (\S+) clock (direct|inverted)", line)
        if not match or match.group(1) in found:
            raise FlowError(f"{path} holds {line.strip()!r} in the gating structure, which is not parsed")
        found[match.group(1)] = match.group(2, 3, 4)
    if count != len(GATES):
        raise FlowError(f"{path} counts {count} clock gate cells in the routed block, expected {len(GATES)}")
    for phase, (cell, sense) in GATES.items():
        if phase not in found:
            raise FlowError(f"{path} does not trace {phase} to its clock gate")
        traced_cell, master, traced_sense = found[phase]
        if traced_cell != cell or not GATE_MASTER.fullmatch(master) or traced_sense != sense:
            raise FlowError(f"{path} traces {phase} to {traced_cell} ({master}) on {traced_sense} clk, "
                            f"expected {cell} (sky130_fd_sc_hd__dlclkp) on {sense} clk")
    if set(found) != set(GATES):
        raise FlowError(f"{path} traces the phases {sorted(found)}, expected {sorted(GATES)}")


# Lines of an OpenSTA path report
PATH_LINES = [re.compile(pattern) for pattern in (
    r"Startpoint: \S+( \(.*\))?",
    r"Endpoint: \S+( \(.*\))?",
    r"\s+\(.*\)",
    r"Path Group: .+",
    r"Path Type: (max|min)",
    r"Corner: \S+",
    r"\s+Delay\s+Time\s+Description",
    r"-+",
    r"\s*(-?\d+\.\d+\s+)?-?\d+\.\d+\s+\S.*")]


def path_blocks(section, path, where):
    """Split a section into path reports, and fail on any line that is not part of one."""
    blocks = re.split(r"^(?=Startpoint: )", section, flags=re.MULTILINE)
    if blocks[0].strip():
        raise FlowError(f"{path} holds {blocks[0].strip().splitlines()[0]!r} in {where}, which is not parsed")
    for block in blocks[1:]:
        for line in block.splitlines():
            if line.strip() and not any(pattern.fullmatch(line) for pattern in PATH_LINES):
                raise FlowError(f"{path} holds {line.strip()!r} in {where}, which is not parsed")
    return blocks[1:]


def block_line(block, pattern, path, where, name=None):
    matches = re.findall(pattern, block, re.MULTILINE)
    if len(matches) != 1:
        raise FlowError(f"{path} has a path with {len(matches)} lines of {name or repr(pattern)} in {where}, "
                        f"expected one")
    return matches[0]


def block_value(block, label, path, where, name):
    """Read the time that a path report gives on the line that ends in label."""
    return float(block_line(block, rf"^\s*(?:-?\d+\.\d+\s+)?(-?\d+\.\d+)\s+{label}$", path, where, name))


def read_gate_checks(sections, path):
    """Take the worst slack of each check on each gate's enable pin by corner."""
    worst = {}
    for corner in CORNERS:
        for phase, (cell, sense) in GATES.items():
            where = f"the checks on {cell} at the {corner} corner"
            section = sections.get(("checks", corner, phase))
            if section is None:
                raise FlowError(f"{path} has no section for {where}")
            for block in path_blocks(section, path, where):
                end = block_line(block, r"^Endpoint: (\S+)", path, where)
                if end != cell:
                    raise FlowError(f"{path} holds a path into {end} in {where}")
                if block_line(block, r"^Corner: (\S+)$", path, where) != corner:
                    raise FlowError(f"{path} holds a path of another corner in {where}")
                path_type = block_line(block, r"^Path Type: (\S+)$", path, where)
                lines = [line for (kind, line) in CHECK_LINES if kind == path_type and re.search(
                    rf"^\s*-?\d+\.\d+\s+-?\d+\.\d+\s+{line}$", block, re.MULTILINE)]
                if len(lines) != 1:
                    raise FlowError(f"{path} holds a {path_type} path in {where} that is not one known check")
                check = CHECK_LINES[(path_type, lines[0])]
                block_value(block, lines[0], path, where, lines[0])
                slack = block_value(block, r"slack \((?:MET|VIOLATED)\)", path, where, "slack")
                key = (corner, phase, check)
                worst[key] = min(worst.get(key, slack), slack)
            for check in REQUIRED_CHECKS[sense]:
                if (corner, phase, check) not in worst:
                    raise FlowError(f"{path} shows no {check} check on {cell} at the {corner} corner, "
                                    f"so OpenSTA did not make it")
    return worst


def read_gating(work_dir):
    path = work_dir / "reports" / STEPS / GATING_REPORT
    sections = report_sections(read_text(path), path)
    read_structure(sections, path)
    return read_gate_checks(sections, path)


def gating_figures(checks):
    """Give each gate's setup and its worst hold, which for an inverted gate is at the opening edge."""
    figures = {"gating_setup_slack_ns": min(slack for (_, _, check), slack in checks.items() if check == "setup"),
               "gating_hold_slack_ns": min(slack for (_, _, check), slack in checks.items() if check != "setup")}
    for phase in GATES:
        for corner in CORNERS:
            figures[f"{phase}_gating_setup_{corner}_ns"] = checks[(corner, phase, "setup")]
            figures[f"{phase}_gating_hold_{corner}_ns"] = min(
                slack for (where, gate, check), slack in checks.items()
                if where == corner and gate == phase and check != "setup")
    return figures


def read_figures(work_dir):
    check_report_inputs(work_dir)
    setup, hold = read_slacks(work_dir)
    errors, antenna = read_route_violations(work_dir)
    figures = {"setup_slack_ns": setup, "hold_slack_ns": hold,
               "route_violations": errors + antenna,
               "drc_errors": errors, "antenna_nets": antenna}
    check_derate(work_dir / "results" / STEPS / "6_final.sdc")
    figures.update(gating_figures(read_gating(work_dir)))

    # Check that the flow's own worst slacks cover the gates' checks
    for kind in ("setup", "hold"):
        if figures[f"{kind}_slack_ns"] > figures[f"gating_{kind}_slack_ns"] + 0.0005:
            raise FlowError(f"the flow's worst {kind} slack of {figures[f'{kind}_slack_ns']} ns is above the gates' "
                            f"{figures[f'gating_{kind}_slack_ns']} ns, so its final report missed their checks")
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
                       GATING_GATES=" ".join(GATES))
    print(f"flow: tracing the clock gates and reporting the checks on their enables in {report.name}", flush=True)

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
    print("flow: each phase comes from its own sky130_fd_sc_hd__dlclkp cell, traced from its port", flush=True)
    print("flow: the checks on the gates' enables include rst_n through the flip-flops' set and reset", flush=True)
    print("flow: the hold of comp_clk and share_c3 is taken at the rising edge of clk, which opens their "
          "latches, and that of share_top at the same edge, which closes its latch", flush=True)
    for phase, (cell, sense) in GATES.items():
        for corner in CORNERS:
            print(f"flow: {phase} ({cell}, {sense} clk) at {corner}: setup "
                  f"{figures[f'{phase}_gating_setup_{corner}_ns']:.3f} ns, hold "
                  f"{figures[f'{phase}_gating_hold_{corner}_ns']:.3f} ns", flush=True)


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
        if "gating" in name:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
