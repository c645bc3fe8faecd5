"""Flow report reading tests."""
import json
from pathlib import Path

import pytest

from flow.run import CORNERS, GATES, REQUIRED_CHECKS, STEPS, FlowError, read_figures

REPORT_LOG = """\
read_liberty -corner slow /pdk/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast /pdk/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db {work}/results/{steps}/6_1_fill.odb
read_sdc {work}/results/{steps}/6_1_fill.sdc
[INFO RCX-0045] Extract 177 nets, 816 rsegs, 816 caps, 1240 ccs
"""

SDC = """\
create_clock -name clk -period 50.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

GATE_BLOCK = """\
Startpoint: state[3]$_DFF_PN1_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: {cell} (rising clock gating-check end-point clocked by {clock})
Path Group: clk
Path Type: {path_type}
Corner: {corner}

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   1.1914    1.1914   clock network delay (propagated)
   0.0000    1.1914 ^ state[3]$_DFF_PN1_/CLK (sky130_fd_sc_hd__dfstp_2)
   0.5000    1.6914 v state[3]$_DFF_PN1_/Q (sky130_fd_sc_hd__dfstp_2)
   0.0001    1.6915 v {cell}/GATE (sky130_fd_sc_hd__dlclkp_1)
             1.6915   data arrival time

  25.0000   25.0000   clock clk' (rise edge)
   1.2000   26.2000   clock network delay (propagated)
   0.0000   26.2000   clock reconvergence pessimism
            26.2000 ^ {cell}/CLK (sky130_fd_sc_hd__dlclkp_1)
  -0.3500   25.8500   {check_line}
            25.8500   data required time
-------------------------------------------------------------
            25.8500   data required time
            -1.6915   data arrival time
-------------------------------------------------------------
            {slack}   slack ({verdict})

"""

CHECKS = {"setup": ("max", "library setup time"), "hold": ("min", "library hold time"),
          "opening hold": ("min", "data check hold time")}

# Two paths for each check, the worse one second
GATE_SLACKS = {"setup": (24.5, 22.25), "hold": (1.5, 0.75), "opening hold": (0.625, 0.5)}

STRUCTURE = ["gate cells 3"] + [f"gate {phase} cell {cell} master sky130_fd_sc_hd__dlclkp_1 clock {sense}"
                                for phase, (cell, sense) in GATES.items()]


def gating_report(slacks=GATE_SLACKS, corners=CORNERS, phases=tuple(GATES), structure=STRUCTURE, done=True):
    """Write the report of flow/gating.tcl with chosen values."""
    text = "OpenROAD 26Q2\n[INFO ODB-0227] LEF file: sky130hd.tlef\ngating structure\n"
    text += "".join(line + "\n" for line in structure)
    for corner in corners:
        for phase in phases:
            cell, sense = GATES[phase]
            text += f"gating report corner {corner} gate {phase}\n"
            for check, (path_type, check_line) in CHECKS.items():
                if check not in REQUIRED_CHECKS[sense]:
                    continue
                clock = "clk" if sense == "direct" else "clk'"
                for slack in slacks[check]:
                    verdict = "MET" if slack >= 0 else "VIOLATED"
                    text += GATE_BLOCK.format(cell=cell, clock=clock, path_type=path_type, corner=corner,
                                              check_line=check_line, slack=f"{slack:.4f}", verdict=verdict)
    return text + ("gating report done\n" if done else "")


ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 40.
[INFO DRT-0199]   Number of violations = {errors}.
"""


def make_run(work, setup=1.25, hold=0.11, errors=0, antenna=0, printed=None, log=REPORT_LOG, sdc=SDC,
             gating=None):
    """Write the files that the flow leaves behind, with chosen values."""
    for folder in ("logs", "reports", "results"):
        (work / folder / STEPS).mkdir(parents=True, exist_ok=True)
    logs, reports, results = (work / folder / STEPS for folder in ("logs", "reports", "results"))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}))
    (logs / "6_report.log").write_text(log.format(work=work, steps=STEPS))
    (results / "6_1_fill.sdc").write_text(sdc)
    (results / "6_final.sdc").write_text(sdc)
    (reports / "6_gating.rpt").write_text(gating_report() if gating is None else gating)
    printed = f"{setup:.2f}" if printed is None else printed
    (reports / "6_finish.rpt").write_text(f"finish report_worst_slack\n---\nworst slack max {printed}\n")
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": errors,
        "detailedroute__antenna__violating__nets": antenna}))
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(errors=errors))
    (reports / "5_route_drc.rpt").write_text("violation\n" * errors)
    return work


def test_figures_are_read_as_written(tmp_path):
    figures = read_figures(make_run(tmp_path, setup=1.25, hold=0.11))
    assert figures["setup_slack_ns"] == pytest.approx(1.25)
    assert figures["hold_slack_ns"] == pytest.approx(0.11)
    assert figures["route_violations"] == 0


def test_negative_slacks_keep_their_sign(tmp_path):
    figures = read_figures(make_run(tmp_path, setup=-0.42, hold=-0.03))
    assert figures["setup_slack_ns"] == pytest.approx(-0.42)
    assert figures["hold_slack_ns"] == pytest.approx(-0.03)


def test_route_violations_add_drc_errors_and_antenna_nets(tmp_path):
    figures = read_figures(make_run(tmp_path, errors=3, antenna=2))
    assert figures["route_violations"] == 5
    assert (figures["drc_errors"], figures["antenna_nets"]) == (3, 2)


@pytest.mark.parametrize("name", [
    "logs/{steps}/6_report.json", "logs/{steps}/6_report.log", "results/{steps}/6_1_fill.sdc",
    "results/{steps}/6_final.sdc", "reports/{steps}/6_gating.rpt",
    "reports/{steps}/6_finish.rpt", "logs/{steps}/5_2_route.json", "logs/{steps}/5_2_route.log",
    "reports/{steps}/5_route_drc.rpt"])
def test_a_missing_file_fails(tmp_path, name):
    work = make_run(tmp_path)
    (work / name.format(steps=STEPS)).unlink()
    with pytest.raises(FlowError, match="missing"):
        read_figures(work)


@pytest.mark.parametrize("value", ["0.5", None, float("nan"), 1e30, True])
def test_a_garbled_or_unconstrained_slack_fails(tmp_path, value):
    work = make_run(tmp_path)
    path = work / "logs" / STEPS / "6_report.json"
    path.write_text(json.dumps({"finish__timing__setup__ws": 1.25, "finish__timing__hold__ws": value}))
    with pytest.raises(FlowError):
        read_figures(work)


def test_a_report_that_disagrees_with_the_metric_fails(tmp_path):
    with pytest.raises(FlowError, match="prints a worst setup slack"):
        read_figures(make_run(tmp_path, setup=1.25, printed="0.25"))
    with pytest.raises(FlowError, match="worst setup slack as"):
        read_figures(make_run(tmp_path, setup=1.25, printed="1.2x"))


def test_a_single_corner_fails(tmp_path):
    log = "\n".join(line for line in REPORT_LOG.splitlines() if "corner fast" not in line)
    with pytest.raises(FlowError, match="fast corner"):
        read_figures(make_run(tmp_path, log=log))


def test_estimated_parasitics_fail(tmp_path):
    log = REPORT_LOG.replace("[INFO RCX-0045] Extract 177 nets", "Falling back to global route-based estimates.")
    with pytest.raises(FlowError, match="extracted parasitics"):
        read_figures(make_run(tmp_path, log=log))


@pytest.mark.parametrize("sdc", [
    SDC.replace("set_timing_derate -late 1.0500\n", ""),
    SDC.replace("-early 0.9500", "-early 0.9000"),
    SDC + "set_timing_derate -late 1.1000\n"])
def test_a_wrong_derate_fails(tmp_path, sdc):
    with pytest.raises(FlowError, match="derate"):
        read_figures(make_run(tmp_path, sdc=sdc))


def test_a_violation_count_that_disagrees_fails(tmp_path):
    work = make_run(tmp_path, errors=2)
    (work / "logs" / STEPS / "5_2_route.log").write_text(ROUTE_LOG.format(errors=0))
    with pytest.raises(FlowError, match="violations"):
        read_figures(work)
    work = make_run(tmp_path, errors=0)
    (work / "reports" / STEPS / "5_route_drc.rpt").write_text("violation\n")
    with pytest.raises(FlowError, match="does not agree"):
        read_figures(work)


def test_a_rounding_residue_reads_as_zero_and_a_real_miss_does_not(tmp_path):
    assert read_figures(make_run(tmp_path, setup=-3e-14))["setup_slack_ns"] == 0.0
    assert read_figures(make_run(tmp_path, setup=-0.0012))["setup_slack_ns"] == pytest.approx(-0.0012)


def test_gating_figures_take_the_worst_path(tmp_path):
    figures = read_figures(make_run(tmp_path))
    assert figures["gating_setup_slack_ns"] == pytest.approx(22.25)
    assert figures["gating_hold_slack_ns"] == pytest.approx(0.5)
    for phase, (_, sense) in GATES.items():
        for corner in CORNERS:
            assert figures[f"{phase}_gating_setup_{corner}_ns"] == pytest.approx(22.25)
            hold = 0.5 if sense == "inverted" else 0.75
            assert figures[f"{phase}_gating_hold_{corner}_ns"] == pytest.approx(hold)


def test_gating_figures_do_not_depend_on_the_order(tmp_path):
    slacks = {check: tuple(reversed(values)) for check, values in GATE_SLACKS.items()}
    figures = read_figures(make_run(tmp_path, gating=gating_report(slacks=slacks)))
    assert figures["share_c3_gating_setup_fast_ns"] == pytest.approx(22.25)
    assert figures["share_c3_gating_hold_fast_ns"] == pytest.approx(0.5)
    assert figures["share_top_gating_hold_fast_ns"] == pytest.approx(0.75)


def test_a_missed_gating_check_keeps_its_sign(tmp_path):
    slacks = dict(GATE_SLACKS, **{"opening hold": (1.5, -0.25)})
    figures = read_figures(make_run(tmp_path, hold=-0.25, gating=gating_report(slacks=slacks)))
    assert figures["share_top_gating_hold_slow_ns"] == pytest.approx(0.75)
    assert figures["comp_clk_gating_hold_slow_ns"] == pytest.approx(-0.25)
    assert figures["gating_hold_slack_ns"] == pytest.approx(-0.25)


# Figures of the report of a flow run, as printed there
KNOWN_FIGURES = {"comp_clk_gating_setup_slow_ns": 12.6501, "comp_clk_gating_hold_slow_ns": 1.0164,
                 "comp_clk_gating_setup_fast_ns": 14.2476, "comp_clk_gating_hold_fast_ns": 0.2030,
                 "share_top_gating_setup_slow_ns": 36.3485, "share_top_gating_hold_slow_ns": 2.0982,
                 "share_top_gating_setup_fast_ns": 38.7554, "share_top_gating_hold_fast_ns": 0.5138,
                 "share_c3_gating_setup_slow_ns": 11.8884, "share_c3_gating_hold_slow_ns": 1.1801,
                 "share_c3_gating_setup_fast_ns": 13.9773, "share_c3_gating_hold_fast_ns": 0.2566,
                 "gating_setup_slack_ns": 11.8884, "gating_hold_slack_ns": 0.2030}


@pytest.mark.parametrize("setup, hold", [(22.5, 0.11), (1.25, 0.75)])
def test_flow_slacks_that_miss_the_gates_fail(tmp_path, setup, hold):
    with pytest.raises(FlowError, match="missed their checks"):
        read_figures(make_run(tmp_path, setup=setup, hold=hold))


def test_a_known_report_reads_as_printed(tmp_path):
    report = (Path(__file__).parent / "cases" / "gating_report.txt").read_text()
    figures = read_figures(make_run(tmp_path, gating=report))
    for name, value in KNOWN_FIGURES.items():
        assert figures[name] == pytest.approx(value), name


def structure_with(old, new):
    return [line.replace(old, new) for line in STRUCTURE]


def insert_after(text, anchor, line):
    assert anchor in text
    return text.replace(anchor, anchor + line, 1)


@pytest.mark.parametrize("report, message", [
    (gating_report(done=False), "incomplete"),
    (gating_report(corners=("slow",)), "no section for the checks on comp_gate at the fast corner"),
    (gating_report(phases=("comp_clk", "share_c3")), "no section for the checks on top_gate"),
    (gating_report(slacks=dict(GATE_SLACKS, hold=())), "no hold check on top_gate"),
    (gating_report(slacks=dict(GATE_SLACKS, setup=())), "no setup check on comp_gate"),
    (gating_report(slacks=dict(GATE_SLACKS, **{"opening hold": ()})), "no opening hold check on comp_gate"),
    (gating_report().replace("22.2500   slack", "22.2x00   slack", 1), "not parsed"),
    (gating_report().replace("   slack (MET)", "   slack (met)", 1), "0 lines of slack"),
    (gating_report().replace("Endpoint: c3_gate ", "Endpoint: top_gate ", 1), "path into top_gate"),
    (gating_report().replace("Corner: fast", "Corner: slow", 1), "another corner"),
    (gating_report().replace("library setup time", "library recovery time", 1), "not one known check"),
    (gating_report().replace("library hold time", "library setup time", 1), "not one known check"),
    (gating_report().replace("data check hold time", "data check setup time", 1), "not one known check"),
    (gating_report().replace("data check hold time", "library hold time"), "no opening hold check on comp_gate"),
    (insert_after(gating_report(), "data arrival time\n", "Warning: a line that no pattern reads\n"),
     "not parsed"),
    (insert_after(gating_report(), "gating report corner slow gate share_top\n", "No paths found.\n"),
     "not parsed"),
    (gating_report().replace("OpenROAD 26Q2", "OpenROAD 26Q2\nError: gating.tcl, 12 no port", 1),
     "before its first section"),
    (gating_report() + "gating report corner slow gate comp_clk\n", "after its last section"),
    (gating_report().replace("gating report done", "gating structure\ngating report done"), "twice"),
    (gating_report(structure=structure_with("cells 3", "cells 4")), "counts 4 clock gate cells"),
    (gating_report(structure=STRUCTURE[1:]), "counts None clock gate cells"),
    (gating_report(structure=STRUCTURE[:2]), "does not trace share_top"),
    (gating_report(structure=structure_with("cell top_gate", "cell _105_")), "traces share_top to _105_"),
    (gating_report(structure=structure_with("dlclkp_1 clock direct", "and2_1 clock direct")),
     "traces share_top to top_gate"),
    (gating_report(structure=structure_with("comp_gate master sky130_fd_sc_hd__dlclkp_1 clock inverted",
                                            "comp_gate master sky130_fd_sc_hd__dlclkp_1 clock direct")),
     "on direct clk"),
    (gating_report(structure=STRUCTURE + ["gate dac cell dac_gate master sky130_fd_sc_hd__dlclkp_1 clock direct"]),
     "traces the phases"),
    (gating_report(structure=STRUCTURE + ["gate comp_clk cell comp_gate master x clock inverted"]), "not parsed"),
    (gating_report().replace("gating structure\n", ""), "'gate cells 3' before its first section"),
    (gating_report().split("gating report corner")[0] + "gating report done\n", "no section for the checks"),
    ("", "incomplete"),
    ("gating report done\n", "no section")])
def test_a_garbled_or_short_gating_report_fails(tmp_path, report, message):
    with pytest.raises(FlowError, match=message):
        read_figures(make_run(tmp_path, gating=report))
