"""CDAC weight spread."""
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from multiprocessing import Pool
from pathlib import Path

import numpy as np

from model.converter import sndr_db
from model.loop import COMPARATOR_SEED, SAMPLING_SEED, SHARING_SEED
from model.parameters import read_parameters
from model.spectrum import RECORD, SINE_CYCLES
from model.transfer import BITS, CODES

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "cdac.sch"

# cap_mim_m3_1 at tt in the kit's combined models: area capacitance per um2 and edge growth in um
MIM_AREA = 2.00e-15
MIM_EDGE = 0.15

# relative sigma of one instance times sqrt(W L / um2), W and L with their edge growth
MIM_MISMATCH = 0.0047

# The schematic draws no capacitor for the 16 um LVT reset switch on the LSB node. Its drain
# junction and overlap add about 9 fF at vcm, as the bridge's sizing note estimates.
RESET_SWITCH = 9e-15

# The drawn nominal weights must match the cdac bench's to 0.2%, the shift of every LSB-array
# weight by a tenth of the LSB node's estimated load.
MATCH = 0.002

SETS = 1000
SEED = 4101
THRESHOLDS = (62.0, 68.0)
LOWEST_ROWS = 5
PROGRESS_STEP = 100

COMPONENT = re.compile(r"^C \{(?P<symbol>[^}]*)\} (?P<x>\S+) (?P<y>\S+) (?P<rotation>\S+) (?P<flip>\S+) "
                       r"\{(?P<properties>[^}]*)\}", re.M)
PROPERTY = re.compile(r"(\w+)=(\"[^\"]*\"|\S+)")
UNIT_NAME = re.compile(r"^C(\d)u\d+$")
VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?\d+)?)([fpn]?)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}

# cap_mim_m3_1.sym and capa.sym have their pins 30 above and below the origin
PIN_OFFSET = 30.0


def report(text):
    print(text, file=sys.stderr, flush=True)


@dataclass(frozen=True)
class Array:
    """One CDAC side as drawn: MIM W and L in um per unit of each bit, of the dummy and of the bridge,
    and the LSB node's fixed load in F."""
    units: tuple
    dummy: float
    bridge: float
    lsb_load: float


def mim_capacitance(width, length):
    return MIM_AREA * (width + MIM_EDGE) * (length + MIM_EDGE)


def farads(text, name):
    match = VALUE.match(text.strip().strip("'\""))
    if not match:
        raise ValueError(f"{name}: unparsed capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_array(path=SCHEMATIC):
    """Bits, dummy, bridge and LSB node load of one side from the CDAC schematic."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such schematic")
    text = path.read_text()

    # net of every label position
    components = [(match.group("symbol"), float(match.group("x")), float(match.group("y")),
                   match.group("rotation"), match.group("flip"), dict(PROPERTY.findall(match.group("properties"))))
                  for match in COMPONENT.finditer(text)]
    labels = {(x, y): properties.get("lab") for symbol, x, y, _, _, properties in components
              if symbol.endswith("lab_pin.sym")}

    def nets(name, x, y, rotation, flip):
        if (rotation, flip) != ("0", "0"):
            raise ValueError(f"{path}: {name} is rotated or flipped, so its pins cannot be placed")
        pins = [labels.get((x, y - PIN_OFFSET)), labels.get((x, y + PIN_OFFSET))]
        if None in pins:
            raise ValueError(f"{path}: {name} has a pin with no label")
        return pins

    # sort the capacitors
    units = {bit: [] for bit in range(BITS)}
    dummy = bridge = None
    lsb_load = 0.0
    for symbol, x, y, rotation, flip, properties in components:
        name = properties.get("name", "")
        if symbol.endswith("cap_mim_m3_1.sym"):
            top, _ = nets(name, x, y, rotation, flip)
            try:
                size = (float(properties["W"]), float(properties["L"]))
            except (KeyError, ValueError):
                raise ValueError(f"{path}: {name} has no numeric W and L") from None
            if properties.get("MF", "1") != "1":
                raise ValueError(f"{path}: {name} has MF={properties['MF']}, every unit must be its own instance")
            unit = UNIT_NAME.match(name)
            if unit:
                bit = int(unit.group(1))
                if bit >= BITS:
                    raise ValueError(f"{path}: {name} names bit {bit}, but the array has {BITS}")
                if top != ("top" if bit >= BITS // 2 else "lsb"):
                    raise ValueError(f"{path}: {name} of bit {bit} sits on {top}")
                units[bit].append(size)
            elif name == "CDummy":
                if top != "lsb":
                    raise ValueError(f"{path}: the dummy sits on {top}, not on the LSB node")
                dummy = size
            elif name == "CBridge":
                if sorted(nets(name, x, y, rotation, flip)) != ["lsb", "top"]:
                    raise ValueError(f"{path}: the bridge does not join lsb and top")
                bridge = size
            else:
                raise ValueError(f"{path}: unknown MIM capacitor {name}")
        elif symbol.endswith("capa.sym") and "lsb" in nets(name, x, y, rotation, flip):
            lsb_load += farads(properties.get("value", ""), name)

    missing = [f"bit {bit}" for bit in range(BITS) if not units[bit]]
    missing += ["the dummy"] if dummy is None else []
    missing += ["the bridge"] if bridge is None else []
    if missing:
        raise ValueError(f"{path}: no capacitor drawn for {', '.join(missing)}")
    return Array(units=tuple(tuple(units[bit]) for bit in range(BITS - 1, -1, -1)), dummy=dummy,
                 bridge=bridge, lsb_load=lsb_load + RESET_SWITCH)


def instance_sizes(array):
    """W and L of every MIM instance of a side: bit 7 units first, then the dummy, then the bridge."""
    return np.array([size for bit in array.units for size in bit] + [array.dummy, array.bridge])


def mim_capacitances(sizes):
    return np.array([mim_capacitance(width, length) for width, length in sizes])


def side_weights(array, capacitances):
    """Bit weights, bit 7 first, and the dummy weight of one side, in farads at the top plate.

    capacitances is a row or a stack of rows in the order of instance_sizes. An LSB-array
    capacitor weighs through the bridge by Cb over the whole LSB node.
    """
    capacitances = np.atleast_2d(capacitances)
    counts = [len(bit) for bit in array.units]
    edges = np.cumsum([0] + counts)
    bits = np.stack([capacitances[:, edges[i]:edges[i + 1]].sum(axis=1) for i in range(BITS)], axis=1)
    dummy = capacitances[:, edges[-1]]
    bridge = capacitances[:, edges[-1] + 1]
    lsb_node = bits[:, BITS // 2:].sum(axis=1) + dummy + array.lsb_load
    through = bridge / (lsb_node + bridge)
    bits[:, BITS // 2:] *= through[:, None]
    return bits, dummy * through


def nominal_weights(array):
    """Drawn nominal weights with bit 4 at 16 units, as the cdac bench scales them."""
    capacitances = mim_capacitances(instance_sizes(array))
    bits, dummy = side_weights(array, capacitances)
    unit = bits[0, BITS // 2 - 1] / 16
    return bits[0] / unit, float(dummy[0] / unit)


def draw_weights(array, sets, seed):
    """Differential weights and dummy of mismatched sets, each side drawn on its own.

    Each side is scaled to 256 units over its bits and dummy, because the references set
    full scale, and the differential weight is the mean of the two sides.
    """
    if sets < 1:
        raise ValueError(f"the number of sets must be positive, got {sets}")
    sizes = instance_sizes(array)
    nominal = mim_capacitances(sizes)
    sigma = MIM_MISMATCH / np.sqrt((sizes[:, 0] + MIM_EDGE) * (sizes[:, 1] + MIM_EDGE))
    generator = np.random.default_rng(seed)
    sides = []
    for _ in range(2):
        drawn = nominal * (1 + sigma * generator.standard_normal((sets, len(sizes))))
        bits, dummy = side_weights(array, drawn)
        scale = CODES / (bits.sum(axis=1) + dummy)
        sides.append((bits * scale[:, None], dummy * scale))
    return (sides[0][0] + sides[1][0]) / 2, (sides[0][1] + sides[1][1]) / 2


def share_below(values, threshold):
    """Fraction of the values strictly below threshold."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("share_below needs a non-empty list of values")
    if not np.all(np.isfinite(values)):
        raise ValueError("share_below got a value that is not finite")
    return float(np.count_nonzero(values < threshold) / values.size)


def summary(values):
    """Median, 1st percentile (linear between order statistics), minimum and shares below the thresholds."""
    values = np.asarray(values, dtype=float)
    shares = {threshold: share_below(values, threshold) for threshold in THRESHOLDS}
    return {"count": values.size, "median": float(np.median(values)),
            "percentile_1": float(np.percentile(values, 1)), "minimum": float(values.min()),
            "below": shares}


# the worker's parameters, set once per process
BASE = None


def start_worker(parameters):
    global BASE
    BASE = parameters


def run_set(job):
    index, weights, dummy = job
    point = BASE.replace(weights=tuple(weights), dummy=dummy)
    return index, sndr_db(point), sndr_db(point, noise=False)


def run_sets(parameters, weights, dummies, jobs):
    """SNDR with all noise and with noise off for every set, in set order."""
    count = len(dummies)
    results = [None] * count
    work = [(index, weights[index].tolist(), float(dummies[index])) for index in range(count)]
    lowest = math.inf
    with Pool(jobs, initializer=start_worker, initargs=(parameters,)) as pool:
        for done, (index, sndr, quiet) in enumerate(pool.imap_unordered(run_set, work, chunksize=4), 1):
            results[index] = (sndr, quiet)
            lowest = min(lowest, sndr)
            if done % PROGRESS_STEP == 0 or done == count:
                report(f"weight_spread: {done} of {count} sets, lowest so far {lowest:.2f} dB")
        pool.close()
        pool.join()
    return np.array([row[0] for row in results]), np.array([row[1] for row in results])


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def match_rows(drawn, dummy, reference):
    """Drawn nominal weights against the cdac bench's, and whether all lie within MATCH."""
    names = [f"b{bit}" for bit in range(BITS - 1, -1, -1)] + ["dummy"]
    rows = [(name, float(value), float(bench)) for name, value, bench
            in zip(names, list(drawn) + [dummy], list(reference.weights) + [reference.dummy])]
    return rows, all(abs(value / bench - 1) <= MATCH for _, value, bench in rows)


def text(data):
    stats, quiet_stats = data["stats"], data["quiet_stats"]
    lines = ["| Figure | All noise | Noise off |", "|---|---:|---:|",
             f"| Median SNDR (dB) | {stats['median']:.2f} | {quiet_stats['median']:.2f} |",
             f"| 1st percentile (dB) | {stats['percentile_1']:.2f} | {quiet_stats['percentile_1']:.2f} |",
             f"| Minimum (dB) | {stats['minimum']:.2f} | {quiet_stats['minimum']:.2f} |"]
    for threshold in THRESHOLDS:
        lines.append(f"| Share below {threshold:.0f} dB | {100 * stats['below'][threshold]:.1f}% "
                     f"| {100 * quiet_stats['below'][threshold]:.1f}% |")
    lines.append(f"| Nominal drawn weights (dB) | {data['nominal']:.2f} | {data['nominal_quiet']:.2f} |")
    lines.append(f"| Own weights of the parameters file (dB) | {data['own']:.2f} | {data['own_quiet']:.2f} |")

    lowest = ["| Set | SNDR (dB) | SNDR, noise off (dB) | Largest weight error (LSB) |",
              "|---:|---:|---:|---:|"]
    for index in np.argsort(data["sndr"])[:LOWEST_ROWS]:
        lowest.append(f"| {index} | {data['sndr'][index]:.2f} | {data['quiet'][index]:.2f} "
                      f"| {data['errors'][index]:.4f} |")

    match = ["| Weight | Drawn (units) | cdac bench at tt (units) | Difference |",
             "|---|---:|---:|---:|"]
    for name, value, bench in data["match"]:
        match.append(f"| {name} | {value:.5f} | {bench:.5f} | {100 * (value / bench - 1):+.3f}% |")

    array = data["array"]
    return (f"SNDR over 31.25 kHz at -1 dBFS of {stats['count']} sets of CDAC weights, drawn from the "
            f"cap_mim_m3_1 mismatch of sigma = {100 * MIM_MISMATCH:.2f}% / sqrt(W L in um2) per instance "
            f"({100 * MIM_MISMATCH / (4.85 + MIM_EDGE):.3f}% for a unit), "
            f"with seed {data['seed']}. Each side's units, dummy and bridge are drawn on their own, every "
            "LSB-array capacitor weighs through the bridge over the whole LSB node, and the differential "
            "weight is the mean of the two sides. a, g, the offset and the comparator noise stay those of "
            "the parameters file, and every set uses the same noise seeds, so the spread is that of the "
            "weights alone.\n\n"
            + "\n".join(lines) + "\n\n"
            f"The sets with the lowest SNDR:\n\n" + "\n".join(lowest) + "\n\n"
            f"The drawn array has {array.dummy[0]:.2f} by {array.dummy[1]:.2f} um units, a "
            f"{array.bridge[0]:.2f} by {array.bridge[1]:.2f} um bridge and {1e15 * array.lsb_load:.1f} fF of fixed load on the LSB node "
            f"({1e15 * (array.lsb_load - RESET_SWITCH):.1f} fF drawn, {1e15 * RESET_SWITCH:.0f} fF estimated "
            "for the reset switch). Its nominal weights at tt, scaled to 16 units for bit 4, match the cdac "
            f"bench's to within {100 * MATCH:.1f}%:\n\n" + "\n".join(match) + "\n\n"
            f"The Monte Carlo took {data['cpu']:.0f} s of CPU time in "
            f"{data['jobs']} process{'es' if data['jobs'] > 1 else ''}.\n")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m model.weight_spread",
                                     description="SNDR spread over CDAC weights drawn from the MIM mismatch.")
    parser.add_argument("--parameters", required=True, type=Path,
                        help="parameters file whose a, g, offset and noise are kept")
    parser.add_argument("--reference", required=True, type=Path,
                        help="parameters file of the cdac bench at tt, for the nominal weights")
    parser.add_argument("--output", required=True, type=Path, help="folder for the table and plot")
    parser.add_argument("--sets", type=int, default=SETS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    options = parser.parse_args(arguments)
    if options.sets < 1 or options.jobs < 1:
        raise SystemExit("weight_spread: --sets and --jobs must be positive")

    # read every input before anything is written
    try:
        parameters, label = read_parameters(options.parameters)
        reference, _ = read_parameters(options.reference)
        array = read_array(options.schematic)
    except ValueError as error:
        raise SystemExit(f"weight_spread: {error}")
    drawn, drawn_dummy = nominal_weights(array)
    rows, matched = match_rows(drawn, drawn_dummy, reference)
    for name, value, bench in rows:
        report(f"weight_spread: {name} drawn {value:.5f}, bench {bench:.5f}")
    if not matched:
        raise SystemExit(f"weight_spread: the drawn nominal weights differ from {options.reference} "
                         f"by more than {100 * MATCH:.1f}%")

    # draw the sets and run the loop on each
    start = cpu_seconds()
    weights, dummies = draw_weights(array, options.sets, options.seed)
    report(f"weight_spread: {options.sets} sets drawn with seed {options.seed}, "
           f"running them in {options.jobs} process{'es' if options.jobs > 1 else ''}")
    sndr, quiet = run_sets(parameters, weights, dummies, options.jobs)
    own, own_quiet = sndr_db(parameters), sndr_db(parameters, noise=False)
    flat = parameters.replace(weights=tuple(drawn), dummy=drawn_dummy)
    nominal, nominal_quiet = sndr_db(flat), sndr_db(flat, noise=False)
    cpu = cpu_seconds() - start
    scale_nominal = drawn * CODES / (drawn.sum() + drawn_dummy)
    errors = np.max(np.abs(weights - scale_nominal), axis=1)
    data = {"sndr": sndr, "quiet": quiet, "stats": summary(sndr), "quiet_stats": summary(quiet),
            "own": own, "own_quiet": own_quiet,
            "nominal": nominal, "nominal_quiet": nominal_quiet, "errors": errors, "match": rows, "array": array,
            "seed": options.seed, "cpu": cpu, "jobs": options.jobs}
    report(f"weight_spread: median {data['stats']['median']:.2f} dB, 1st percentile "
           f"{data['stats']['percentile_1']:.2f} dB, minimum {data['stats']['minimum']:.2f} dB, "
           f"{cpu:.0f} s of CPU time")

    # write the table, then the plot
    from model.records import commit

    command = "python3 -m model.weight_spread " + " ".join(arguments)
    source = f"The parameters were read from {options.parameters}" + (f" ({label})." if label else ".")
    options.output.mkdir(parents=True, exist_ok=True)
    table = options.output / "weight_spread.md"
    table.write_text(
        "# SNDR spread over the CDAC weights\n\n"
        f"These figures come from the model, not from the schematic or an extracted layout. They were "
        f"made by `{command}` at {commit()}.\n\n{source}\n\n"
        f"Each set is a {RECORD}-sample record of a sine of {SINE_CYCLES} cycles at 2 MS/s with noise seeds "
        f"{SAMPLING_SEED} (sampling), {SHARING_SEED} (sharing) and {COMPARATOR_SEED} (comparator).\n\n"
        + text(data) + "\n![SNDR spread over the CDAC weights](weight_spread.png)\n")
    report(f"weight_spread: wrote {table}")
    try:
        from model import plots
    except ImportError as error:
        raise SystemExit(f"weight_spread: {table} was written, but the plot needs matplotlib ({error})")
    plots.weight_spread(data, options.output / "weight_spread.png")
    report(f"weight_spread: wrote {options.output / 'weight_spread.png'}")


if __name__ == "__main__":
    main(sys.argv[1:])
