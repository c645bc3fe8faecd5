"""Flow report reading tests."""
import json
from pathlib import Path

import pytest

from flow.run import CORNERS, ENABLE_LATCHES, STEPS, FlowError, read_figures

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

GATING_BLOCK = """\
Startpoint: {latch}$_DLATCH_P_ (positive level-sensitive latch clocked by clk)
Endpoint: _106_ (falling clock gating-check end-point clocked by clk)
Path Group: gated clock
Path Type: {path_type}
Corner: {corner}

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   1.1914    1.1914   clock network delay (propagated)
   0.0001    4.9100 ^ _106_/B_N (sky130_fd_sc_hd__nor2b_1)
             4.9100   data arrival time

   0.0000   27.1694   clock gating {kind} time
            27.1694   data required time
-------------------------------------------------------------
            {slack}   slack ({verdict})

"""

BORROW_BLOCK = """\
Startpoint: state[1]$_DFF_PN1_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: {latch}$_DLATCH_P_ (positive level-sensitive latch clocked by clk)
Path Group: clk
Path Type: max
Corner: {corner}

    Delay      Time   Description
-------------------------------------------------------------
   3.0625    4.0500   time borrowed from endpoint
             4.0500   data required time
-------------------------------------------------------------
             0.0000   slack (MET)

Time Borrowing Information
--------------------------------------------
clk nominal pulse width                25.0000
library setup time                     -0.4900
--------------------------------------------
max time borrow                        {limit}
--------------------------------------------
actual time borrow                      {actual}
--------------------------------------------

"""

# Two gating paths for each check and two borrowing paths for each latch, the worse one second
GATING_SLACKS = {"setup": (22.5, 22.25), "hold": (49.5, -0.75)}
BORROWS = ((1.5, 24.5), (3.0625, 24.75))


def gating_report(slacks=GATING_SLACKS, borrows=BORROWS, corners=CORNERS, latches=ENABLE_LATCHES, done=True):
    """Write the report of flow/gating.tcl with chosen values."""
    text = "OpenROAD 26Q2\n"
    for corner in corners:
        text += f"gating report corner {corner}\n"
        for kind, path_type in (("setup", "max"), ("hold", "min")):
            for latch in latches:
                for slack in slacks[kind]:
                    verdict = "MET" if slack >= 0 else "VIOLATED"
                    text += GATING_BLOCK.format(latch=latch, corner=corner, kind=kind, path_type=path_type,
                                                slack=f"{slack:.4f}", verdict=verdict)
        for latch in ENABLE_LATCHES:
            text += f"borrow report corner {corner} latch {latch}\n"
            for actual, limit in borrows:
                text += BORROW_BLOCK.format(latch=latch, corner=corner, actual=f"{actual:.4f}",
                                            limit=f"{limit:.4f}")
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
    assert figures["gating_hold_slack_ns"] == pytest.approx(-0.75)
    for latch in ENABLE_LATCHES:
        for corner in CORNERS:
            assert figures[f"{latch}_gating_setup_{corner}_ns"] == pytest.approx(22.25)
            assert figures[f"{latch}_gating_hold_{corner}_ns"] == pytest.approx(-0.75)
            assert figures[f"{latch}_borrow_{corner}_ns"] == pytest.approx(3.0625)
            assert figures[f"{latch}_max_borrow_{corner}_ns"] == pytest.approx(24.75)


def test_gating_figures_do_not_depend_on_the_order(tmp_path):
    slacks = {kind: tuple(reversed(values)) for kind, values in GATING_SLACKS.items()}
    report = gating_report(slacks=slacks, borrows=tuple(reversed(BORROWS)))
    figures = read_figures(make_run(tmp_path, gating=report))
    assert figures["gating_setup_slack_ns"] == pytest.approx(22.25)
    assert figures["gating_hold_slack_ns"] == pytest.approx(-0.75)
    assert figures["c3_enable_borrow_fast_ns"] == pytest.approx(3.0625)
    assert figures["c3_enable_max_borrow_fast_ns"] == pytest.approx(24.75)


def test_the_least_borrowing_headroom_is_taken(tmp_path):
    report = gating_report(borrows=((3.0, 25.0), (2.0, 23.0)))
    figures = read_figures(make_run(tmp_path, gating=report))
    assert (figures["comp_enable_borrow_slow_ns"], figures["comp_enable_max_borrow_slow_ns"]) == (2.0, 23.0)


def test_a_known_report_reads_as_printed(tmp_path):
    report = (Path(__file__).parent / "cases" / "gating_report.txt").read_text()
    figures = read_figures(make_run(tmp_path, gating=report))
    assert figures["top_enable_gating_hold_slow_ns"] == pytest.approx(-0.696)
    assert figures["top_enable_gating_hold_fast_ns"] == pytest.approx(-0.34)
    assert figures["c3_enable_gating_setup_slow_ns"] == pytest.approx(22.2626)
    assert figures["comp_enable_gating_hold_slow_ns"] == pytest.approx(49.4474)
    assert figures["comp_enable_borrow_slow_ns"] == pytest.approx(3.0625)
    assert figures["comp_enable_max_borrow_slow_ns"] == pytest.approx(24.7301)
    assert figures["top_enable_borrow_fast_ns"] == 0.0
    assert figures["gating_hold_slack_ns"] == pytest.approx(-0.696)


@pytest.mark.parametrize("report, message", [
    (gating_report(done=False), "incomplete"),
    (gating_report(corners=("slow",)), "fast corner"),
    (gating_report(latches=("comp_enable", "c3_enable")), "no clock gating setup check on top_enable"),
    (gating_report(slacks={"setup": (22.5,), "hold": ()}), "no clock gating hold check"),
    (gating_report(borrows=()), "no path into comp_enable"),
    (gating_report().replace("22.2500   slack", "22.2x00   slack", 1), "not a number"),
    (gating_report().replace("actual time borrow                      3.0625",
                             "actual time borrow                      n/a", 1), "not a number"),
    (gating_report().replace("Startpoint: c3_enable$", "Startpoint: state[0]$", 1), "not from an enable latch"),
    (gating_report().replace("Corner: fast", "Corner: slow", 1), "another corner"),
    (gating_report().replace("clock gating setup time", "library setup time", 1), "not one clock gating check"),
    ("", "incomplete"),
    ("gating report done\n", "no section")])
def test_a_garbled_or_short_gating_report_fails(tmp_path, report, message):
    with pytest.raises(FlowError, match=message):
        read_figures(make_run(tmp_path, gating=report))
