"""Comparator noise S-curve bench."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.comparator import CHECK_NAMES, comparator_noise, nominal  # noqa: E402
from model.extract import ExtractionError, figures, setting, simulate  # noqa: E402
from model.scurve import ScurveError, fit_scurve, ones_by_level  # noqa: E402

NOISE_DECK = ROOT / "benches" / "comparator_noise.sp"
BOLTZMANN = 1.380649e-23

# strobes, noise samples and their fixed seeds
STROBES = int(os.environ.get("SCURVE_STROBES", "1500"))
PERIOD = 5e-9
FIRST_EDGE = 2e-9
SAMPLE_TIME = 10e-12
# Noise samples start off the clock's and the levels' corners, because breakpoints that coincide
# to rounding stall ngspice's time step.
SAMPLE_OFFSET = 3.3e-12
NOISE_SEED = 1103
ORDER_SEED = 2207

# simulator settings, overridden only by the tolerance check
RELTOL = float(os.environ.get("SCURVE_RELTOL", "1e-5"))
STEP = float(os.environ.get("SCURVE_STEP", "5e-12"))

# Input levels in units of the .noise estimate, wide enough to fit a sigma from 0.4 to 1.6 times it
LEVEL_STEPS = [-2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0]

# fingers per side, main and integrator pair together
FINGERS = 16
FINGER = "w=1 l=0.3 ad=0.145 as=0.145 pd=1.29 ps=1.29"
GM_STEP = 5e-3

FINGER_DECK = """Colshape pair finger channel noise
vdrain drain 0 {drain}
vsense drain finger_drain 0
xfinger finger_drain gate source 0 sky130_fd_pr__nfet_01v8 {finger}
vgate gate 0 dc {gate} ac 1
vsource source 0 {source}
hcurrent current 0 vsense 1
.option sparse
.control
op
noise v(current) vgate lin 3 1g 2g
setplot noise1
let onoise_1g = onoise_spectrum[0]
let inoise_1g = inoise_spectrum[0]
print onoise_1g inoise_1g
.endc
.end
"""


def report(text):
    print(f"scurve bench: {text}", flush=True)


def finger_noise_factor(where, bias):
    """Drain noise density over gm of one finger at the mid-integration bias, in A2/Hz/S.

    With the drain held, the output is the drain current, so its density times the input-referred
    density is i_n^2 / gm, the 4 k T gamma of the kit's model at that bias.
    """
    deck = FINGER_DECK.format(drain=f"{bias['xp_v']:.6f}", gate=f"{bias['c3p_v']:.6f}",
                              source=f"{bias['tail_v']:.6f}", finger=FINGER)
    found = figures(simulate("scurve_finger", deck, where), ["onoise_1g", "inoise_1g"], "scurve_finger")
    factor = found["onoise_1g"] * found["inoise_1g"]
    if not factor > 0:
        raise ExtractionError(f"scurve_finger: the finger's noise factor is {factor}")
    return factor


def noise_pwl(generator, edges, window):
    """Unit-variance samples every SAMPLE_TIME from each edge through the window, zero between."""
    points = []
    count = int(round(window / SAMPLE_TIME))
    for edge in edges + SAMPLE_OFFSET:
        start = edge - SAMPLE_TIME
        points.append((start, 0.0))
        values = generator.standard_normal(count)
        points += [(edge + k * SAMPLE_TIME, value) for k, value in enumerate(values)]
        points.append((edge + count * SAMPLE_TIME, 0.0))
    return points


def pwl_text(name, nodes, points):
    pairs = [f"{time * 1e9:.5f}n {value:.6g}" for time, value in points]
    lines = [f"{name} {nodes} pwl("]
    for k in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[k:k + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def scurve_deck(levels, edges, window, factor, supply, common_mode):
    """The core strobed at each level, with seeded noise on the pairs that follows their gm."""
    generator = np.random.default_rng(NOISE_SEED)
    step = 50e-12
    level_points = [(0.0, common_mode + levels[0])]
    for k in range(1, len(levels)):
        change = edges[k] - PERIOD * 0.3
        level_points += [(change, common_mode + levels[k - 1]), (change + step, common_mode + levels[k])]
    stop = edges[-1] + PERIOD - step

    lines = [
        "Colshape comparator noise S-curve, extracted core",
        "",
        "* supplies",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "",
        "* main input stepped through the levels while the clock is low",
        "vtn top_n 0 {vcmin}",
        "vcm vcm 0 {vcmin}",
        pwl_text("vtp", "top_p 0", level_points),
        "",
        "* clock and the integrator parked at vcm",
        f"vclk comp_clk 0 pulse(0 {{vdd}} {FIRST_EDGE * 1e9:.4f}n 50p 50p {PERIOD * 0.5e9 - 0.05:.4f}n "
        f"{PERIOD * 1e9:.4f}n)",
        "vhold hold 0 {vdd}",
        "vshare share 0 0",
        "",
        "* device under test, SR latch inputs as load",
        "xcore top_p top_n vcm comp_clk share share hold outp outn vdda vddd 0 nscore",
        "cload_p outp 0 4f",
        "cload_n outn 0 4f",
    ]
    for side, gate in [("p", "c3_p"), ("n", "c3_n")]:
        lines += [
            "",
            f"* replica fingers for the {side} side's gm, driven by copies of its terminal voltages",
            f"esource_{side} source_{side} 0 xcore.xcomp.tail 0 1",
            f"edrain_{side} drain_{side} 0 xcore.xcomp.x{side} 0 1",
            f"egate_{side} gate_{side} 0 xcore.{gate} 0 1",
            f"vup_{side} gate_up_{side} gate_{side} {GM_STEP}",
            f"vdown_{side} gate_down_{side} gate_{side} {-GM_STEP}",
            f"vsense_up_{side} drain_{side} drain_up_{side} 0",
            f"vsense_down_{side} drain_{side} drain_down_{side} 0",
            f"xup_{side} drain_up_{side} gate_up_{side} source_{side} 0 sky130_fd_pr__nfet_01v8 {FINGER}",
            f"xdown_{side} drain_down_{side} gate_down_{side} source_{side} 0 sky130_fd_pr__nfet_01v8 {FINGER}",
            f"bgm_{side} gm_{side} 0 v=(i(vsense_up_{side}) - i(vsense_down_{side})) / {2 * GM_STEP}",
            "",
            f"* channel noise of the side's {FINGERS} fingers, independent and in parallel",
            pwl_text(f"vnoise_{side}", f"noise_{side} 0", noise_pwl(generator, edges, window)),
            f"bnoise_{side} xcore.xcomp.x{side} xcore.xcomp.tail i=v(noise_{side}) * "
            f"sqrt({FINGERS} * {factor:.6e} * max(v(gm_{side}), 1e-7) / {2 * SAMPLE_TIME:.3e})",
        ]
    lines += [
        "",
        f".option reltol={RELTOL:g}",
        ".control",
        "save v(outp) v(outn)",
        f"tran {STEP * 1e12:g}p {stop * 1e9:.4f}n",
        "let difference = v(outn) - v(outp)",
    ]
    for k, edge in enumerate(edges):
        lines.append(f"meas tran decision{k} find difference at={(edge + 0.46 * PERIOD) * 1e9:.4f}n")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def decisions_from(log, count, supply):
    pattern = re.compile(r"^decision(\d+)\s*=\s*(\S+)", re.M)
    found = {int(k): value for k, value in pattern.findall(log)}
    missing = [k for k in range(count) if k not in found]
    if missing:
        raise ExtractionError(f"scurve: {len(missing)} strobes printed no decision, the first is {missing[0]}")
    decisions, slow = [], []
    for k in range(count):
        try:
            value = float(found[k])
        except ValueError:
            raise ExtractionError(f"scurve: decision{k} = {found[k]!r} is not a number") from None
        if value == 0:
            raise ExtractionError(f"scurve: strobe {k} shows no difference at all when it is read")
        # A strobe near balance can still be regenerating when it is read. Its sign is the
        # decision it will reach, because regeneration never reverses, so it is counted and kept.
        if abs(value) < 0.5 * supply:
            slow.append(k)
        decisions.append(1 if value > 0 else 0)
    return np.array(decisions), slow


def main():
    where = nominal(setting())
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    common_mode = float(os.environ.get("SIGNOFF_VCMIN", "nan"))
    if not supply > 0 or not common_mode > 0:
        raise ExtractionError("SIGNOFF_VDD or SIGNOFF_VCMIN is not a positive number")
    if STROBES < 10 * len(LEVEL_STEPS):
        raise ExtractionError(f"{STROBES} strobes are too few for {len(LEVEL_STEPS)} levels")
    deck = NOISE_DECK.read_text()

    # measure the integration bias and the .noise estimate
    report("mid-integration bias and the .noise estimate")
    found = comparator_noise(deck, where, supply, report=report)
    estimate, bias = found.noise, found.transient
    factor = finger_noise_factor(where, bias)
    temperature = where.temperature + 273.15
    report(f"finger noise factor {factor:.4g} A2/Hz/S, gamma {factor / (4 * BOLTZMANN * temperature):.3f}")

    # place the levels on the estimate and shuffle them over the strobes
    levels = np.resize(np.array(LEVEL_STEPS) * estimate, STROBES)
    levels = np.random.default_rng(ORDER_SEED).permutation(levels)
    edges = FIRST_EDGE + PERIOD * np.arange(STROBES)
    # Noise runs at least through the estimate's gm window, to the latch split of the noiseless decision.
    window = max(3 * bias["mid_ns"], bias["decided_ns"]) * 1e-9
    report(f"{STROBES} strobes at {len(LEVEL_STEPS)} levels {1e3 * LEVEL_STEPS[-1] / 4 * estimate:.3f} mV apart, "
           f"noise for {window * 1e9:.2f} ns after each edge")

    log = simulate("scurve", scurve_deck(levels, edges, window, factor, supply, common_mode), where)
    decisions, slow = decisions_from(log, STROBES, supply)
    if slow:
        report(f"{len(slow)} strobes still regenerating when read, the first is {slow[0]}")
    table = where.folder / "decisions.txt"
    table.write_text("# main input, V, and decision, in strobe order; written by noise/scurve.py\n" +
                     "".join(f"{level:.6e} {decision}\n" for level, decision in zip(levels, decisions)))

    # fit the normal CDF with the memory of the last decision
    fit = fit_scurve(levels, decisions)
    for level, count, ones in ones_by_level(levels, decisions):
        report(f"level {1e3 * level:+8.3f} mV: {count} strobes, {ones:.3f} ones")
    print(f"scurve_sigma_mv = {1e3 * fit.sigma:.4f}")
    print(f"scurve_sigma_low_mv = {1e3 * fit.sigma_low:.4f}")
    print(f"scurve_sigma_high_mv = {1e3 * fit.sigma_high:.4f}")
    print(f"scurve_half_width_pct = {100 * fit.half_width:.2f}")
    print(f"scurve_offset_mv = {1e3 * fit.offset:.4f}")
    print(f"scurve_memory_mv = {1e3 * fit.memory:.4f}")
    print(f"scurve_strobes = {fit.strobes}")
    print(f"scurve_slow_strobes = {len(slow)}")
    print(f"estimate_noise_mv = {1e3 * estimate:.4f}")
    print(f"noise_window_ns = {bias['window_ns']:.4f}")
    print(f"noise_decided_ns = {bias['decided_ns']:.4f}")
    print(f"integration_ns = {bias['integration_ns']:.4f}")
    for name in CHECK_NAMES:
        print(f"bias_{name}_pct = {100 * found.differences[name]:.3f}")
    print(f"tail_ua = {bias['tail_ua']:.3f}")
    print(f"finger_gamma = {factor / (4 * BOLTZMANN * temperature):.4f}")
    print(f"sigma_ratio = {fit.sigma / estimate:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ExtractionError, ScurveError, ValueError) as error:
        sys.exit(f"scurve bench: {error}")
