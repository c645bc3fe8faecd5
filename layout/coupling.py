# Wiring capacitance report
"""Report the wiring capacitance of each net of an extracted netlist."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SUPPLIES = {"vss", "vdda", "vddd", "0"}
ANALOG = {
    "top_p", "top_n", "c3_p", "c3_n", "xint_c2_p", "xint_c2_n", "vcm",
    "xcomp_xp", "xcomp_xn", "xcomp_lp", "xcomp_ln", "xcomp_tail",
}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def value(text, line_number):
    """Read a SPICE number in farads."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnuma]?)(f|F)?", text.strip().lower())
    if not match:
        sys.exit(f"coupling: line {line_number}: '{text}' is not a capacitance")
    try:
        number = float(match.group(1))
    except ValueError:
        sys.exit(f"coupling: line {line_number}: '{text}' is not a capacitance")
    return number * UNITS.get(match.group(2), 1.0)


def read_couplings(path):
    """Return the capacitance between each pair of nets, in fF."""
    pair = defaultdict(float)
    subcircuits = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            subcircuits += 1
        if fields[0][0] not in "cC" or len(fields) < 4:
            continue
        a, b = fields[1], fields[2]
        if a == b:
            continue
        pair[tuple(sorted((a, b)))] += value(fields[3], number) * 1e15
    if subcircuits != 1:
        sys.exit(f"coupling: {path} holds {subcircuits} subcircuits; give one flat extracted netlist")
    if not pair:
        sys.exit(f"coupling: {path} holds no capacitor")
    return pair


def mirror(net, nets, sides="pn"):
    """Return the other side of a differential net, or None."""
    for pattern, side in ((r"p(_n)?$", "n"), (r"n(_n)?$", "p"), (r"n()$", "p")):
        if side not in sides:
            continue
        other = re.sub(pattern, lambda match: side + (match.group(1) or ""), net)
        if other != net and other in nets:
            return other
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/nscore.spice")
    parser.add_argument("--top", type=int, default=5, help="couplings listed for each net")
    parser.add_argument("--limit", type=float, default=0.5,
                        help="analog to digital coupling listed above this, in fF")
    args = parser.parse_args()
    if args.top < 1:
        sys.exit("coupling: --top must be at least 1")
    path = Path(args.netlist)
    if not path.is_file():
        sys.exit(f"coupling: {path} does not exist; run signoff extract first")

    print(f"coupling: reading {path}")
    pair = read_couplings(path)
    to = defaultdict(dict)
    for (a, b), farads in pair.items():
        to[a][b] = farads
        to[b][a] = farads
    nets = set(to)
    print(f"coupling: {len(pair)} net pairs on {len(nets)} nets")

    # List each net with its largest couplings
    named = sorted(net for net in nets if net not in SUPPLIES and "#" not in net)
    print()
    print(f"{'net':16} {'total fF':>9}  largest couplings (fF)")
    for net in named:
        total = sum(to[net].values())
        largest = sorted(to[net].items(), key=lambda item: -item[1])[:args.top]
        listing = ", ".join(f"{other} {farads:.2f}" for other, farads in largest)
        print(f"{net:16} {total:9.2f}  {listing}")

    # Compare the two sides of each pair, against each third net and its mirror
    print()
    print(f"{'pair':26} {'total p':>8} {'total n':>8} {'diff':>7}  worst third net (p, n fF)")
    for net in named:
        other = mirror(net, nets, sides="n")
        if other is None:
            continue
        total_p = sum(to[net].values())
        total_n = sum(to[other].values())
        worst = (0.0, "none", 0.0, 0.0)
        for third in sorted(nets - {net, other}):
            third_n = mirror(third, nets) or third
            c_p = to[net].get(third, 0.0)
            c_n = to[other].get(third_n, 0.0)
            if abs(c_p - c_n) > worst[0]:
                label = third if third_n == third else f"{third}/{third_n}"
                worst = (abs(c_p - c_n), label, c_p, c_n)
        print(f"{net + '/' + other:26} {total_p:8.2f} {total_n:8.2f} {total_p - total_n:7.3f}"
              f"  {worst[1]} ({worst[2]:.3f}, {worst[3]:.3f})")

    # List analog nets coupled to digital ones
    print()
    print(f"analog to digital couplings above {args.limit} fF")
    found = 0
    for (a, b), farads in sorted(pair.items(), key=lambda item: -item[1]):
        if farads <= args.limit:
            break
        kinds = {a in ANALOG, b in ANALOG}
        if kinds == {True, False} and not {a, b} & SUPPLIES:
            print(f"  {a:16} {b:16} {farads:6.2f}")
            found += 1
    if not found:
        print("  none")


if __name__ == "__main__":
    main()
