"""Comparator bias at mid-integration and its noise estimate."""
import re
from dataclasses import dataclass, replace

from model.extract import ExtractionError, figures, integrated_noise, simulate, spectrum

# common-mode drain drop that marks mid-integration and the end of integration
MID_DROP = 0.25
END_DROP = 0.5

# relative difference allowed between the static noise bias and the transient
BIAS_TOLERANCE = 0.10

# very large so that it shorts at DC and opens above 1 MHz, where the density is read
HOLD_INDUCTANCE = "1k"

TAIL_PATTERNS = [
    # extracted core, nets one level deep
    (re.compile(r"^(X\w+) xcomp_tail xcomp_clk_b vss vss sky130_fd_pr__nfet_01v8\b", re.M | re.I), "{}"),
    # schematic, inside the comparator
    (re.compile(r"^(XMTAIL) tail clk_b vss vss sky130_fd_pr__nfet_01v8\b", re.M | re.I), "xcomp.{}"),
]

BIAS_NAMES = ["xp_v", "xn_v", "lp_v", "ln_v", "c3p_v", "c3n_v", "tail_v", "tail_ua"]


def tail_current(netlist_text):
    """The tail device's drain current vector, in the deck's own hierarchy."""
    for pattern, path in TAIL_PATTERNS:
        found = pattern.findall(netlist_text)
        if len(found) > 1:
            raise ExtractionError(f"the netlist holds {len(found)} tail devices")
        if found:
            # Upper case keeps the extract module's inner-net rewrite off the device path.
            return f"@m.XCORE.{path.format(found[0]).upper()}.msky130_fd_pr__nfet_01v8[id]"
    raise ExtractionError("no tail device (drain on the tail, gate on the buffered clock) in the netlist")


def bias_control(tail):
    return f""".control
save v(comp_clk) v(vdda) v(xcore.xcomp.xp) v(xcore.xcomp.xn) v(xcore.xcomp.lp) v(xcore.xcomp.ln) v(xcore.xcomp.tail) v(xcore.c3_p) v(xcore.c3_n) {tail}
tran 2p 10n
let cm = (v(xcore.xcomp.xp) + v(xcore.xcomp.xn)) / 2
let supply = v(vdda)[0]
let edge = supply / 2
let mid_level = supply - {MID_DROP}
let end_level = supply - {END_DROP}
let t_clock = 1e30
let t_mid = 1e30
let t_fallen = 1e30
meas tran t_clock when v(comp_clk)=$&edge rise=1
meas tran t_mid when cm=$&mid_level fall=1 td=5n
meas tran t_fallen when cm=$&end_level fall=1 td=5n
if t_clock gt 1e29 or t_mid gt 1e29 or t_fallen gt 1e29
  echo comparator bias: the integration measures failed
  quit 1
end
meas tran cm_peak max cm from=$&t_clock to=$&t_mid
let t_before = t_mid - 5e-12
let t_after = t_mid + 5e-12
meas tran cm_before find cm at=$&t_before
meas tran cm_after find cm at=$&t_after
let cm_slope = (cm_after - cm_before) / 10e-12
meas tran xp_v find v(xcore.xcomp.xp) at=$&t_mid
meas tran xn_v find v(xcore.xcomp.xn) at=$&t_mid
meas tran lp_v find v(xcore.xcomp.lp) at=$&t_mid
meas tran ln_v find v(xcore.xcomp.ln) at=$&t_mid
meas tran tail_v find v(xcore.xcomp.tail) at=$&t_mid
meas tran c3p_v find v(xcore.c3_p) at=$&t_mid
meas tran c3n_v find v(xcore.c3_n) at=$&t_mid
meas tran tail_a find {tail} at=$&t_mid
let tail_ua = tail_a * 1e6
let integration_ns = (t_fallen - t_clock) * 1e9
let window_ns = (cm_peak - end_level) / abs(cm_slope) * 1e9
let mid_ns = (t_mid - t_clock) * 1e9
print integration_ns window_ns mid_ns xp_v xn_v lp_v ln_v c3p_v c3n_v tail_v tail_ua
.endc
"""


def density_control(tail, supply):
    return f""".control
alterparam clock_level = {supply}
reset
op
let xp_v = v(xcore.xcomp.xp)
let xn_v = v(xcore.xcomp.xn)
let lp_v = v(xcore.xcomp.lp)
let ln_v = v(xcore.xcomp.ln)
let c3p_v = v(xcore.c3_p)
let c3n_v = v(xcore.c3_n)
let tail_v = v(xcore.xcomp.tail)
let tail_ua = {tail} * 1e6
print xp_v xn_v lp_v ln_v c3p_v c3n_v tail_v tail_ua
noise v(xcore.xcomp.xp,xcore.xcomp.xn) vdiff dec 20 1meg 20g
setplot noise1
print frequency inoise_spectrum
.endc
"""


def holds(bias):
    """Bench inductors that hold the integration, latch and C3 nodes at their mid-integration voltages.

    The pairs' gates and drains move fast at mid-integration, and their displacement currents
    leave the tail node some millivolts lower than any static bias of the free circuit would,
    and the tail in triode 10% lower in current. Every node of the pairs is therefore held, so each
    device's terminals, and with them its gm and its noise, are those of the transient.
    """
    lines = ["* pair, latch and C3 nodes held at mid-integration through inductors"]
    for node, name in [("xcomp.xp", "xp_v"), ("xcomp.xn", "xn_v"), ("xcomp.lp", "lp_v"), ("xcomp.ln", "ln_v"),
                       ("c3_p", "c3p_v"), ("c3_n", "c3n_v"), ("xcomp.tail", "tail_v")]:
        node_name = node.split(".")[-1]
        lines.append(f"lhold_{node_name} xcore.{node} hold_{node_name} {HOLD_INDUCTANCE}")
        lines.append(f"vhold_{node_name} hold_{node_name} 0 {bias[name]:.6f}")
    lines.append(".option sparse")
    return "\n".join(lines) + "\n"


def nominal(where):
    """The same corner with mismatch off, for the noise figures.

    The held bias is the nominal transient's, and a sample's mismatch would tip the drains apart
    from it, so the noise is taken with nominal devices at every sample.
    """
    text = where.header.read_text()
    if text.count(".param MC_MM_SWITCH=") != 1:
        raise ExtractionError(f"{where.header} does not set MC_MM_SWITCH once")
    header = where.folder / "nominal_header.spice"
    header.write_text(re.sub(r"\.param MC_MM_SWITCH=\S+", ".param MC_MM_SWITCH=0", text))
    return replace(where, header=header)


def with_control(deck, control, extra=""):
    if not deck.rstrip().endswith(".end"):
        raise ExtractionError("the noise deck must end with .end")
    return deck.rstrip()[:-len(".end")] + extra + control + ".end\n"


@dataclass(frozen=True)
class Bias:
    values: dict

    def __getitem__(self, name):
        return self.values[name]


def integration_bias(deck, where):
    """Node voltages and tail current of a noiseless decision at mid-integration."""
    tail = tail_current(where.netlist.read_text())
    log = simulate("noise_time", with_control(deck, bias_control(tail)), where)
    names = BIAS_NAMES + ["integration_ns", "window_ns", "mid_ns"]
    return Bias(figures(log, names, "noise_time"))


def bias_mismatch(static, transient, supply):
    """Relative differences of the static bias from the transient one, by figure.

    Voltages are compared as their drop below the supply, which is what sets the devices' bias.
    """
    differences = {}
    for name in ["xp_v", "xn_v"]:
        drop = supply - transient[name]
        differences[name] = abs((supply - static[name]) - drop) / abs(drop)
    differences["tail_ua"] = abs(static["tail_ua"] - transient["tail_ua"]) / abs(transient["tail_ua"])
    return differences


def check_bias(static, transient, supply):
    """Fail when the static bias strays from the transient's by more than the tolerance."""
    differences = bias_mismatch(static, transient, supply)
    worst = max(differences, key=differences.get)
    if differences[worst] > BIAS_TOLERANCE:
        raise ExtractionError(f"the .noise bias misses the transient's mid-integration bias: {worst} differs "
                              f"by {100 * differences[worst]:.1f}%, more than {100 * BIAS_TOLERANCE:.0f}%")
    return differences


def static_noise(deck, where, supply, transient):
    """Input-referred density with the clock high and the nodes held at the transient's bias."""
    tail = tail_current(where.netlist.read_text())
    log = simulate("noise_density", with_control(deck, density_control(tail, supply), holds(transient)), where)
    static = figures(log, BIAS_NAMES, "noise_density")
    return static, spectrum(log, "noise_density")


def comparator_noise(deck, where, supply, report=print):
    """Rms noise per decision at the main input, an estimate from .noise at the integration bias."""
    transient = integration_bias(deck, where)
    static, rows = static_noise(deck, where, supply, transient)
    report(f"{'bias':8} " + " ".join(f"{name[:-2] + ', V':>8}" for name in BIAS_NAMES[:-1]) + f" {'tail, uA':>9}")
    for label, bias in [("tran", transient), (".noise", static)]:
        report(f"{label:8} " + " ".join(f"{bias[name]:8.4f}" for name in BIAS_NAMES[:-1]) +
               f" {bias['tail_ua']:9.2f}")
    check_bias(static, transient, supply)
    window = transient["window_ns"] * 1e-9
    return integrated_noise(rows, window), transient, static, rows
