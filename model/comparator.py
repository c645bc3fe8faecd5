"""Comparator bias at mid-integration and its noise estimate."""
import math
import re
from dataclasses import dataclass, replace

from model.extract import ExtractionError, figures, flattened, integrated_noise, simulate, spectrum

# common-mode drain drop that marks mid-integration and the end of integration
MID_DROP = 0.25
END_DROP = 0.5

# latch split that ends the gm window, as a fraction of the supply
DECIDED_SPLIT = 0.5

# relative difference allowed between the static noise bias and the transient
BIAS_TOLERANCE = 0.10

# very large so that it shorts at DC and opens above 1 MHz, where the density is read
HOLD_INDUCTANCE = "1k"

# file names in the bench folder
GM_TABLE = "noise_gm.txt"
SPLIT_TABLE = "noise_split.raw"

TAIL_PATTERNS = [
    # extracted core, nets one level deep
    (re.compile(r"^(X\w+) xcomp_tail xcomp_clk_b vss vss sky130_fd_pr__nfet_01v8\b", re.M | re.I), "{}"),
    # schematic, inside the comparator
    (re.compile(r"^(XMTAIL) tail clk_b vss vss sky130_fd_pr__nfet_01v8\b", re.M | re.I), "xcomp.{}"),
]

NODE_NAMES = ["xp_v", "xn_v", "lp_v", "ln_v", "c3p_v", "c3n_v", "tail_v"]
CHECK_NAMES = ["tail_ua", "finger_p_ua", "finger_n_ua", "finger_p_us", "finger_n_us"]
BIAS_NAMES = NODE_NAMES + CHECK_NAMES

DEVICE_LINE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np]fet\w*)\b", re.I)

ROLES = {
    ("nfet_01v8", "top_p", "xcomp_tail xcomp_xp"): "main pair, p side",
    ("nfet_01v8", "top_n", "xcomp_tail xcomp_xn"): "main pair, n side",
    ("nfet_01v8", "c3_p", "xcomp_tail xcomp_xp"): "integrator pair, p side",
    ("nfet_01v8", "c3_n", "xcomp_tail xcomp_xn"): "integrator pair, n side",
    ("nfet_01v8", "xcomp_clk_b", "vss xcomp_tail"): "tail",
    ("nfet_01v8", "xcomp_ln", "xcomp_lp xcomp_xp"): "latch nfet, p side",
    ("nfet_01v8", "xcomp_lp", "xcomp_ln xcomp_xn"): "latch nfet, n side",
    ("pfet_01v8", "xcomp_ln", "vdda xcomp_lp"): "latch pfet, p side",
    ("pfet_01v8", "xcomp_lp", "vdda xcomp_ln"): "latch pfet, n side",
    ("pfet_01v8", "xcomp_clk_b", "vdda xcomp_xp"): "drain reset, p side",
    ("pfet_01v8", "xcomp_clk_b", "vdda xcomp_xn"): "drain reset, n side",
    ("pfet_01v8", "xcomp_clk_b", "vdda xcomp_lp"): "latch reset, p side",
    ("pfet_01v8", "xcomp_clk_b", "vdda xcomp_ln"): "latch reset, n side",
}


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


def pair_finger(netlist_text, side):
    """The first integrator-pair finger of one side with its drain on the pair's drain, as a device path.

    Extraction swaps drain and source on some fingers, and a swapped finger reports its current
    with the opposite sign, so only a finger drawn drain first is taken.
    """
    if side not in ("p", "n"):
        raise ExtractionError(f"side {side!r} is neither p nor n")
    for pattern, path in [(rf"^(X\w+) xcomp_x{side} c3_{side} xcomp_tail vss sky130_fd_pr__nfet_01v8\b", "{}"),
                          (rf"^(XMI{side.upper()}\d+) x{side} c3_{side} tail vss sky130_fd_pr__nfet_01v8\b",
                           "xcomp.{}")]:
        found = re.findall(pattern, netlist_text, re.M | re.I)
        if found:
            return f"@m.XCORE.{path.format(found[0]).upper()}.msky130_fd_pr__nfet_01v8"
    raise ExtractionError(f"no {side}-side pair finger (drain on x{side}, gate on c3_{side}) in the netlist")


def probes(netlist_text):
    return {"tail": tail_current(netlist_text), "p": pair_finger(netlist_text, "p"),
            "n": pair_finger(netlist_text, "n")}


def bias_control(probe):
    return f""".control
save v(comp_clk) v(vdda) v(xcore.xcomp.xp) v(xcore.xcomp.xn) v(xcore.xcomp.lp) v(xcore.xcomp.ln) v(xcore.xcomp.tail) v(xcore.c3_p) v(xcore.c3_n) {probe['tail']} {probe['p']}[gm] {probe['n']}[gm] {probe['p']}[id] {probe['n']}[id]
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
let finger_p_gm = {probe['p']}[gm]
let finger_n_gm = {probe['n']}[gm]
let latch_split = v(xcore.xcomp.lp) - v(xcore.xcomp.ln)
meas tran xp_v find v(xcore.xcomp.xp) at=$&t_mid
meas tran xn_v find v(xcore.xcomp.xn) at=$&t_mid
meas tran lp_v find v(xcore.xcomp.lp) at=$&t_mid
meas tran ln_v find v(xcore.xcomp.ln) at=$&t_mid
meas tran tail_v find v(xcore.xcomp.tail) at=$&t_mid
meas tran c3p_v find v(xcore.c3_p) at=$&t_mid
meas tran c3n_v find v(xcore.c3_n) at=$&t_mid
meas tran tail_a find {probe['tail']} at=$&t_mid
meas tran finger_p_a find {probe['p']}[id] at=$&t_mid
meas tran finger_n_a find {probe['n']}[id] at=$&t_mid
meas tran finger_p_s find finger_p_gm at=$&t_mid
meas tran finger_n_s find finger_n_gm at=$&t_mid
let tail_ua = tail_a * 1e6
let finger_p_ua = finger_p_a * 1e6
let finger_n_ua = finger_n_a * 1e6
let finger_p_us = finger_p_s * 1e6
let finger_n_us = finger_n_s * 1e6
let integration_ns = (t_fallen - t_clock) * 1e9
let clock_ns = t_clock * 1e9
let mid_ns = (t_mid - t_clock) * 1e9
set wr_singlescale
set wr_vecnames
wrdata {GM_TABLE} finger_p_gm finger_n_gm latch_split cm
print supply clock_ns integration_ns mid_ns xp_v xn_v lp_v ln_v c3p_v c3n_v tail_v tail_ua finger_p_ua finger_n_ua finger_p_us finger_n_us
.endc
"""


def density_control(probe, supply):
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
let tail_ua = {probe['tail']} * 1e6
let finger_p_ua = {probe['p']}[id] * 1e6
let finger_n_ua = {probe['n']}[id] * 1e6
let finger_p_us = {probe['p']}[gm] * 1e6
let finger_n_us = {probe['n']}[gm] * 1e6
print xp_v xn_v lp_v ln_v c3p_v c3n_v tail_v tail_ua finger_p_ua finger_n_ua finger_p_us finger_n_us
noise v(xcore.xcomp.xp,xcore.xcomp.xn) vdiff dec 20 1meg 20g 1
setplot noise1
print frequency inoise_spectrum
set filetype=ascii
write {SPLIT_TABLE}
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


def read_columns(text, names, source):
    """Columns of a wrdata table with a single scale and a header of vector names."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise ExtractionError(f"{source} is empty")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise ExtractionError(f"{source} has no column {missing[0]}")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise ExtractionError(f"{source} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ExtractionError(f"{source} line {number} is not numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise ExtractionError(f"{source} line {number} holds a value that is not finite")
        for name in names:
            columns[name].append(values[header.index(name)])
    if len(columns[names[0]]) < 10:
        raise ExtractionError(f"{source} holds {len(columns[names[0]])} rows, at least 10 expected")
    return columns


def interpolate(times, values, at):
    for k in range(1, len(times)):
        if times[k] >= at:
            span = times[k] - times[k - 1]
            share = (at - times[k - 1]) / span if span > 0 else 1.0
            return values[k - 1] + share * (values[k] - values[k - 1])
    raise ExtractionError(f"{at:.4g} s lies after the end of the transient")


def crossing(times, values, level, after):
    """First time after a given time at which the magnitude of a waveform reaches a level."""
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        if abs(values[k]) >= level:
            earlier = abs(values[k - 1])
            if times[k - 1] < after or earlier >= level:
                return times[k]
            return times[k - 1] + (level - earlier) / (abs(values[k]) - earlier) * (times[k] - times[k - 1])
    return None


def area(times, values, start, stop):
    """Trapezoid integral of a sampled waveform between two times."""
    if not stop > start:
        raise ExtractionError(f"the gm window ends at {stop:.4g} s, not after its start at {start:.4g} s")
    points = [(start, interpolate(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, interpolate(times, values, stop)))
    return sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))


def gm_window(times, gm, split, start, mid, supply):
    """The integral of the pairs' gm over the decision, divided by their gm at mid-integration.

    A white current noise integrated with the signal current gm(t) v gives an input variance of
    4 k T gamma / (integral of gm dt), which is what .noise at mid-integration gives through a
    window of this length. The window starts at the clock edge, before the tail conducts, and ends
    when the latch nodes have split by half the supply, because the pairs' current keeps adding to
    the decision through regeneration until the latch has taken it. The pairs are deep in triode
    well before that, so the end moves the window by a few percent only.
    """
    stop = crossing(times, split, DECIDED_SPLIT * supply, mid)
    if stop is None:
        raise ExtractionError(f"the latch nodes never split by {DECIDED_SPLIT:g} of the supply after "
                              "mid-integration")
    at_mid = interpolate(times, gm, mid)
    if not at_mid > 0:
        raise ExtractionError(f"the pair finger's gm at mid-integration is {at_mid:.4g} S")
    return area(times, gm, start, stop) / at_mid, stop


def integration_bias(deck, where):
    """Node voltages, pair-finger bias and gm window of a noiseless decision at mid-integration."""
    probe = probes(where.netlist.read_text())
    log = simulate("noise_time", with_control(deck, bias_control(probe)), where)
    names = BIAS_NAMES + ["supply", "clock_ns", "integration_ns", "mid_ns"]
    values = figures(log, names, "noise_time")
    table = where.folder / GM_TABLE
    if not table.exists():
        raise ExtractionError(f"noise_time wrote no {table}")
    columns = read_columns(table.read_text(), ["time", "finger_p_gm", "finger_n_gm", "latch_split"], str(table))
    gm = [(p + n) / 2 for p, n in zip(columns["finger_p_gm"], columns["finger_n_gm"])]
    start = values["clock_ns"] * 1e-9
    mid = start + values["mid_ns"] * 1e-9
    window, stop = gm_window(columns["time"], gm, columns["latch_split"], start, mid, values["supply"])
    values.update(window_ns=window * 1e9, decided_ns=(stop - start) * 1e9)
    return Bias(values)


def bias_mismatch(static, transient):
    """Relative differences of the static operating point from the transient at mid-integration.

    The holds fix every pair node, so the node voltages agree by construction and are not compared.
    The tail's gate is not held, and a pair finger's current and gm show whether the holds reach
    the devices.
    """
    differences = {}
    for name in CHECK_NAMES:
        if transient[name] == 0:
            raise ExtractionError(f"the transient's {name} at mid-integration is zero")
        differences[name] = abs(static[name] - transient[name]) / abs(transient[name])
    return differences


def check_bias(static, transient):
    """Fail when the static bias strays from the transient's by more than the tolerance."""
    differences = bias_mismatch(static, transient)
    worst = max(differences, key=differences.get)
    if differences[worst] > BIAS_TOLERANCE:
        raise ExtractionError(f"the .noise bias misses the transient's mid-integration bias: {worst} differs "
                              f"by {100 * differences[worst]:.1f}%, more than {100 * BIAS_TOLERANCE:.0f}%")
    return differences


def subcircuits(netlist_text):
    """Each subcircuit's ports and element lines, with continuation lines joined."""
    joined = []
    for line in re.sub(r"'[^']*'|\{[^}]*\}", "", netlist_text).splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found, name = {}, None
    for line in joined:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            name = fields[1].lower()
            found[name] = ([port.lower() for port in fields[2:] if "=" not in port], [])
        elif fields[0].lower() == ".ends":
            name = None
        elif name and fields[0][0] in "Xx":
            found[name][1].append(fields)
    return found


def devices(netlist_text, top="nscore", path="xcore"):
    """Every MOS device below the core, as its instance path, kind, drain, gate and source.

    Nets are named as extraction names them, the instance and the net joined by an underscore,
    so the schematic and the extracted core give the same names.
    """
    cells = subcircuits(netlist_text)
    if top not in cells:
        raise ExtractionError(f"the netlist holds no subcircuit {top}")
    found = []

    def walk(cell, where, prefix, nets, depth):
        if depth > 4:
            raise ExtractionError("subcircuits nest more than four deep")
        for fields in cells[cell][1]:
            instance = fields[0].lower()
            nodes = [field.lower() for field in fields[1:] if "=" not in field]
            if not nodes:
                continue
            model = nodes[-1]
            local = [nets.get(node, f"{prefix}{node}") for node in nodes[:-1]]
            match = re.match(r"sky130_fd_pr__([np]fet\w*)$", model)
            if match and len(local) == 4:
                found.append((f"{where}.{instance}", match.group(1), local[0], local[1], local[2]))
            elif model in cells:
                inner_ports = cells[model][0]
                if len(inner_ports) != len(local):
                    raise ExtractionError(f"{instance} has {len(local)} nodes for {model}'s {len(inner_ports)} ports")
                walk(model, f"{where}.{instance}", f"{prefix}{instance}_", dict(zip(inner_ports, local)), depth + 1)

    walk(top, path, "", {port: port for port in cells[top][0]}, 0)
    if not found:
        raise ExtractionError(f"no MOS device below {top}")
    return found


def role(kind, drain, gate, source):
    """A device's part in the core, from its kind and its terminals."""
    ends = " ".join(sorted([drain, source]))
    if (kind, gate, ends) in ROLES:
        return ROLES[(kind, gate, ends)]
    nets = {drain, gate, source}
    if any(net.startswith("xint_") for net in nets) or gate in ("share_top", "share_c3", "hold"):
        return "integrator switches and logic"
    if gate in ("comp_clk", "xcomp_clk_n"):
        return "clock buffers"
    if gate in ("xcomp_lp", "xcomp_ln", "xcomp_lp_n", "xcomp_ln_n"):
        return "output buffers"
    if nets == {"vss"} or nets == {"vdda"} or nets == {"vddd"}:
        return "dummies"
    return f"{kind}, gate {gate}, {ends.replace(' ', ' to ')}"


def read_raw(text, source):
    """Vectors of an ASCII raw file, by lower-case name."""
    lines = text.splitlines()
    try:
        count = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Points:")))
        names_at = lines.index("Variables:")
        values_at = lines.index("Values:")
    except (StopIteration, ValueError):
        raise ExtractionError(f"{source} is not an ASCII raw file") from None
    names = [line.split()[1].lower() for line in lines[names_at + 1:names_at + 1 + count]]
    numbers = " ".join(lines[values_at + 1:]).split()
    if len(names) != count or len(numbers) != points * (count + 1):
        raise ExtractionError(f"{source} holds {len(numbers)} numbers for {points} points of {count} vectors")
    try:
        table = [float(number) for number in numbers]
    except ValueError:
        raise ExtractionError(f"{source} holds a value that is not a number") from None
    return {name: table[k + 1::count + 1] for k, name in enumerate(names)}


def noise_split(raw, netlist_text, window):
    """Each device group's share of the windowed input noise, largest first.

    A device's output density is referred to the input by the total's gain at each frequency
    and weighted by the same window as the total.
    """
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in raw:
            raise ExtractionError(f"the noise summary has no {name}")
    frequency = raw["frequency"]
    gain = [inp / out if out > 0 else 0.0 for inp, out in zip(raw["inoise_spectrum"], raw["onoise_spectrum"])]
    groups = {}
    for path, kind, drain, gate, source in devices(netlist_text):
        # ngspice writes the device's total as onoise.DEVICE in a raw file and as onoise_DEVICE in print
        names = [f"onoise{joint}m.{path}.msky130_fd_pr__{kind}" for joint in (".", "_")]
        name = next((name for name in names if name in raw), None)
        if name is None:
            raise ExtractionError(f"the noise summary has no {names[0]}")
        rows = [(f, d * g) for f, d, g in zip(frequency, raw[name], gain)]
        variance = integrated_noise(rows, window) ** 2
        label = role(kind, drain, gate, source)
        count, total = groups.get(label, (0, 0.0))
        groups[label] = (count + 1, total + variance)
    total = integrated_noise(list(zip(frequency, raw["inoise_spectrum"])), window) ** 2

    # check the split against the total, which also holds any source outside the MOS devices
    summed = sum(variance for _, variance in groups.values())
    if abs(summed - total) > 0.02 * total:
        raise ExtractionError(f"the devices' noise sums to {math.sqrt(summed) * 1e3:.3f} mV, "
                              f"the total is {math.sqrt(total) * 1e3:.3f} mV")
    return sorted(((name, count, variance / total, math.sqrt(variance)) for name, (count, variance)
                   in groups.items()), key=lambda row: -row[2])


def static_noise(deck, where, supply, transient):
    """Input-referred density with the clock high and the nodes held at the transient's bias."""
    probe = probes(where.netlist.read_text())
    log = simulate("noise_density", with_control(deck, density_control(probe, supply), holds(transient)), where)
    static = figures(log, BIAS_NAMES, "noise_density")
    table = where.folder / SPLIT_TABLE
    if not table.exists():
        raise ExtractionError(f"noise_density wrote no {table}")
    return static, spectrum(log, "noise_density"), read_raw(table.read_text(errors="replace"), str(table))


@dataclass(frozen=True)
class Estimate:
    noise: float
    transient: Bias
    static: dict
    rows: list
    split: list
    differences: dict


def comparator_noise(deck, where, supply, report=print):
    """Rms noise per decision at the main input, an estimate from .noise at the integration bias."""
    transient = integration_bias(deck, where)
    static, rows, raw = static_noise(deck, where, supply, transient)

    # report both biases and the checked figures
    report(f"{'bias':8} " + " ".join(f"{name[:-2] + ', V':>8}" for name in NODE_NAMES))
    for label, bias in [("tran", transient), (".noise", static)]:
        report(f"{label:8} " + " ".join(f"{bias[name]:8.4f}" for name in NODE_NAMES))
    differences = bias_mismatch(static, transient)
    for name in CHECK_NAMES:
        report(f"check {name} tran {transient[name]:.3f} .noise {static[name]:.3f} "
               f"difference {100 * differences[name]:.2f}%")
    check_bias(static, transient)

    # integrate through the gm window and split by device
    window = transient["window_ns"] * 1e-9
    report(f"gm window {transient['window_ns']:.4f} ns, from the clock edge to the latch split at "
           f"{transient['decided_ns']:.4f} ns")
    noise = integrated_noise(rows, window)
    split = noise_split(raw, where.netlist.read_text(), window)
    for name, count, share, rms in split:
        report(f"source {name}: {count} devices, {1e3 * rms:.3f} mV, {100 * share:.1f}%")
    return Estimate(noise, transient, static, rows, split, differences)
