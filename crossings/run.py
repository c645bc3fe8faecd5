"""Crossing-corner table."""
import argparse
import math
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

# Figures shown beside the rows when a bench prints them
EXTRA_FIGURES = {
    "decision": ["wrong_decisions", "energy_pj"],
    "cdac": ["full_scale_units"],
    "integrator": ["pair_ratio", "share_loss", "kickback_mv"],
    "testmode": ["vcm_min_v"],
}

PRINT_LOCK = threading.Lock()


class InputError(Exception):
    pass


def report(text):
    with PRINT_LOCK:
        sys.stdout.write(f"crossings: {text}\n")
        sys.stdout.flush()


def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise InputError(f"{path} does not exist")
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path} is not valid TOML: {error}")


def check_configs(config, reference, config_path, reference_path):
    """Hold the crossing configuration to the blocks and benches that sign-off runs."""
    if config.get("cell", []) != reference.get("cell", []):
        raise InputError(f"the [[cell]] entries of {config_path} differ from those of {reference_path}, copy them over")
    if config.get("spice") != reference.get("spice"):
        raise InputError(f"the [spice] table of {config_path} differs from that of {reference_path}")
    signed = {bench["name"]: bench for bench in reference.get("bench", [])}
    for bench in config.get("bench", []):
        if bench["name"] in signed and bench != signed[bench["name"]]:
            raise InputError(f"bench {bench['name']} of {config_path} differs from the one in {reference_path}")
    for corner in config.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise InputError(f"a corner of {config_path} has no {', '.join(missing)}")
    if not config.get("corner"):
        raise InputError(f"{config_path} names no corner")
    if not config.get("bench"):
        raise InputError(f"{config_path} names no bench")


def spec_rows(limits):
    """Rows of the specification by bench."""
    rows = {}
    for row in limits.get("spec", []):
        bench, _, figure = row["figure"].partition(".")
        rows.setdefault(bench, []).append({**row, "figure": figure})
    return rows


def run_error(text, bench, corner):
    """The line of signoff's output that says why a run failed."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for line in lines:
        if line.startswith(f"{bench} {corner}:") and "=" not in line:
            return line[len(bench) + len(corner) + 2:].strip()
    for line in reversed(lines):
        if "error" in line.lower() or "fail" in line.lower():
            return line
    return lines[-1] if lines else "nothing"


def deck_message(folder, bench, corner):
    """The last message that a deck printed about its own failure."""
    log = folder / "spec" / bench / corner / "run.log"
    if not log.exists():
        return None
    said = [line.strip() for line in log.read_text(errors="replace").splitlines()
            if line.startswith(f"{bench} bench:")]
    return said[-1][len(bench) + 7:].strip() if said else None


def parse_value(text):
    """A number, or the least and greatest of a figure printed more than once."""
    try:
        values = [float(part) for part in text.strip().split("..")]
    except ValueError:
        return None
    if len(values) > 2 or any(math.isnan(value) or math.isinf(value) for value in values):
        return None
    return values[0] if len(values) == 1 else tuple(values)


def read_figures(stdout, bench, corner):
    """Figures of the summary line that signoff sim prints for one run."""
    prefix = f"{bench} {corner}:"
    figures = {}
    for line in stdout.splitlines():
        if not line.startswith(prefix):
            continue
        for item in re.sub(r" and \d+ more$", "", line[len(prefix):]).split(","):
            name, equals, value = item.strip().partition("=")
            if equals:
                figures[name.strip()] = parse_value(value)
    return figures


def read_logged(folder, bench, corner):
    """Figures that the deck and its post script printed as name = number."""
    values = {}
    for name in ("run.log", "post.log"):
        path = folder / "spec" / bench / corner / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = re.match(r"^([A-Za-z_]\w*)\s*=\s*(\S+)(\s|$)", line)
            if match:
                values.setdefault(match.group(1), []).append(parse_value(match.group(2)))
    figures = {}
    for name, found in values.items():
        if any(value is None or isinstance(value, tuple) for value in found):
            figures[name] = None
        else:
            figures[name] = found[0] if len(set(found)) == 1 else (min(found), max(found))
    return figures


def read_netlists(folder):
    """Name each block that a run simulated and the view it came from."""
    views = []
    for path in sorted((folder / "netlists").glob("*.spice")):
        block = path.name.split(".")[0]
        if path.name.endswith(".schematic.spice"):
            views.append(f"{block} schematic")
            continue
        header = (path.read_text(errors="replace").splitlines() or [""])[0].lstrip("* ")
        views.append(f"{block} {header.split(', ', 1)[1] if ', ' in header else 'netlist of unknown origin'}")
    return ", ".join(views) or None


def number(pattern, text):
    match = re.search(pattern, text, re.MULTILINE)
    try:
        return float(match.group(1)) if match else None
    except ValueError:
        return None


def check_corner(folder, bench, corner):
    """Return what the deck or log shows of the corner that was not applied."""
    deck_path = folder / "spec" / bench / corner["name"] / "run.sp"
    log_path = deck_path.with_name("run.log")
    if not deck_path.exists() or not log_path.exists():
        return f"no deck or log in {deck_path.parent}"
    deck = deck_path.read_text(errors="replace")
    log = log_path.read_text(errors="replace")
    process, res, cap = corner["process"], corner.get("res", "nom"), corner.get("cap", "nom")
    typical = {"nom": "typical"}
    wrong = []

    # compare the model includes
    for include in (f"parameters_fet_{process}.spice", f"corners/{process}.spice",
                    f"parameters_res_{res}.spice", f"parameters_cap_{cap}.spice",
                    f"rescap/res_{typical.get(res, res)}__cap_{typical.get(cap, cap)}.spice"):
        if not re.search(rf"^\.include \S*{re.escape(include)}$", deck, re.MULTILINE):
            wrong.append(f"no include of {include}")

    # compare supply and temperature
    vdd = number(r"^\.param vdd=(\S+)$", deck)
    if vdd is None or abs(vdd - corner["vdd"]) > 1e-9:
        wrong.append(f"vdd {vdd} in the deck")
    temp = number(r"^\.temp (\S+)$", deck)
    if temp is None or abs(temp - corner["temp"]) > 1e-9:
        wrong.append(f"temperature {temp} in the deck")
    logged = number(r"Doing analysis at TEMP = (\S+)", log)
    if logged is None or abs(logged - corner["temp"]) > 1e-6:
        wrong.append(f"temperature {logged} in the log")
    return ", ".join(wrong)


def run_one(args, bench, corner):
    """Run one bench at one corner through signoff sim."""
    folder = args.out / bench["name"] / corner["name"]
    log = args.out / bench["name"] / f"{corner['name']}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(args.config), bench["name"], "--corner", corner["name"],
               "--samples", "0", "-j", "1", "--out", str(folder)]
    report(f"start {bench['name']} at {corner['name']}")
    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    minutes = (time.monotonic() - start) / 60
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    outcome = {"bench": bench["name"], "corner": corner["name"], "minutes": minutes,
               "figures": {}, "failure": None, "source": read_netlists(folder)}

    # record a crash, a missing figure or a corner that was not applied as a failure
    if result.returncode != 0:
        outcome["failure"] = (f"signoff sim exited with {result.returncode} and said "
                              f"\"{run_error(result.stdout + result.stderr, bench['name'], corner['name'])}\"")
        said = deck_message(folder, bench["name"], corner["name"])
        if said:
            outcome["failure"] += f", and the deck said \"{said}\""
        return outcome
    # take full figures from the logs, because signoff shortens its summary line
    figures = read_figures(result.stdout, bench["name"], corner["name"])
    figures.update(read_logged(folder, bench["name"], corner["name"]))
    if not figures:
        outcome["failure"] = "the run printed no figure"
        return outcome
    wrong = check_corner(folder, bench["name"], corner)
    if wrong:
        outcome["failure"] = f"the corner was not applied ({wrong})"
        return outcome
    outcome["figures"] = figures
    return outcome


def show(value):
    if isinstance(value, tuple):
        return f"{value[0]:.5g} to {value[1]:.5g}"
    return f"{value:.5g}"


def judge(value, row):
    """Return the cell text and whether it counts against the table."""
    if value is None:
        return "failed, not a number", True
    low, high = row.get("min"), row.get("max")
    least, greatest = value if isinstance(value, tuple) else (value, value)
    missed = (low is not None and least < low) or (high is not None and greatest > high) or \
        (high is not None and low is None and least < 0)
    if not missed:
        return show(value), False
    if row.get("stretch"):
        return f"{show(value)} missed (stretch)", False
    return f"**{show(value)} missed**", True


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        return f"reported ({row['name']})"
    return f"{text}{' stretch' if row.get('stretch') else ''} ({row['name']})"


def table_rows(config, rows, outcomes):
    """Rows of the table as bench, figure, limit and one cell per corner."""
    corners = [corner["name"] for corner in config["corner"]]
    lines = []
    bad = 0
    for bench in config["bench"]:
        name = bench["name"]
        results = [outcomes[(name, corner)] for corner in corners]
        printed = set().union(*(result["figures"] for result in results))

        # pick the rows' figures, then the extras that were printed
        shown = [(row["figure"], row) for row in rows.get(name, [])]
        if name in rows or name in EXTRA_FIGURES:
            shown += [(figure, None) for figure in EXTRA_FIGURES.get(name, []) if figure in printed]
        else:
            shown += [(figure, None) for figure in sorted(printed)]
        if not shown:
            shown = [("any figure", None)]

        for figure, row in shown:
            cells = []
            for result in results:
                value = result["figures"].get(figure)
                if result["failure"]:
                    cell, counts = "failed, see below", True
                elif figure not in result["figures"]:
                    cell, counts = "failed, not printed", True
                elif row is None:
                    cell, counts = (show(value), False) if value is not None else ("failed, not a number", True)
                else:
                    cell, counts = judge(value, row)
                cells.append(cell)
                bad += counts
            limit = limit_text(row) if row else "no row"
            unit = f", {row['unit']}" if row and row.get("unit") else ""
            lines.append(f"| {name} | {figure}{unit} | {limit} | " + " | ".join(cells) + " |")
    return lines, bad


def describe_commit(commit):
    if commit.endswith("-dirty"):
        return f"commit {commit[:-len('-dirty')]} with uncommitted changes in the work tree"
    return f"commit {commit}"


def write_doc(args, config, rows, outcomes, wall_minutes):
    corners = config["corner"]
    lines, bad = table_rows(config, rows, outcomes)

    # name the netlists that signoff wrote for each bench
    sources = {}
    for result in outcomes.values():
        if result["source"]:
            sources.setdefault(result["bench"], set()).add(result["source"])
    views = [view for named in sources.values() for source in named for view in source.split(", ")]
    extracted = sorted({view.split()[0] for view in views if not view.endswith(" schematic")})
    if extracted:
        named = f"{extracted[0]} was" if len(extracted) == 1 else f"{', '.join(extracted)} were"
        source_text = (f"{named} simulated from the extracted layout and every other block from its "
                       "schematic, as the netlist table below the results shows.")
    elif views:
        source_text = "Every block came from its schematic netlist, because none has a layout key yet."
    else:
        source_text = "No run got as far as its netlists."
    run_minutes = sum(result["minutes"] for result in outcomes.values())

    text = [
        "<!-- Generated by crossings/run.py through `make crossings`. Edit the script, not this file. -->",
        "# Crossing corners",
        "",
        "The specification's rows are judged at tt, ss_cold and ff_hot. Supply, temperature and the "
        "passive corners can also cross each other, so each block's shortest bench runs once more, "
        "outside CI, at the four corners below. They come from crossings/crossings.toml, which holds "
        "the same blocks and benches as signoff/colshape.toml with corners of its own. It is kept out "
        "of signoff/ because CI runs every configuration there whole.",
        "",
        "| Corner | Process | Supply, V | Temperature, C | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        text.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                    f"res {corner.get('res', 'nom')}, cap {corner.get('cap', 'nom')} |")
    text += [
        "",
        "## Running",
        "",
        "You run every bench at every corner with `make crossings`. Each run is one `signoff sim` of "
        "one bench at one corner with nominal devices, no mismatch samples and one ngspice thread. "
        "`CROSSINGS_JOBS` sets how many runs go at once (4 by default). Outside a git work tree you "
        "also give `CROSSINGS_COMMIT`, the commit that the table is to name. Each run's deck, log and "
        "figures stay in build/crossings/BENCH/CORNER, and what `signoff sim` printed in "
        "build/crossings/BENCH/CORNER.log.",
        "",
        "The script reads every deck and log for the corner's transistor models, resistor and "
        "capacitor models, supply and temperature, because signoff checks none of them for a "
        "configuration of kind models. A run that crashes, prints no figure or shows another corner "
        "is recorded as a failure. A figure outside the limit of its row in the specification is "
        "marked as missed, and figures without a row are shown for diagnosis. The command exits with "
        "an error after writing this file when any cell failed or missed.",
        "",
        "To add a bench, give it a `[[bench]]` entry in crossings/crossings.toml. A bench that "
        "signoff/colshape.toml also runs must be entered exactly as it is there, and the `[[cell]]` "
        "entries of both files must be equal, or the script stops with an error.",
        "",
        "## Results",
        "",
        f"The figures below come from the run of `make crossings` on the design at "
        f"{describe_commit(args.commit)}. {source_text} The run took {wall_minutes:.1f} minutes "
        f"with {args.jobs} runs at once, {run_minutes:.1f} minutes of runs in all.",
        "",
        "| Bench | Figure | Limit (row) | " + " | ".join(corner["name"] for corner in corners) + " |",
        "|---|---|---|" + "---|" * len(corners),
        *lines,
        "",
        "signoff wrote these netlists for the runs of each bench.",
        "",
        "| Bench | Netlists |",
        "|---|---|",
    ]
    for bench in config["bench"]:
        named = sorted(sources.get(bench["name"], []))
        text.append(f"| {bench['name']} | {'; '.join(named) if named else 'none, no run got that far'} |")

    # list each failed run with its reason
    order = {corner["name"]: index for index, corner in enumerate(corners)}
    failures = sorted((result for result in outcomes.values() if result["failure"]),
                      key=lambda result: (result["bench"], order[result["corner"]]))
    if failures:
        text += ["", "These runs failed.", "", "| Bench | Corner | Failure |", "|---|---|---|"]
        for result in failures:
            text.append(f"| {result['bench']} | {result['corner']} | {result['failure']} |")
    args.doc.parent.mkdir(parents=True, exist_ok=True)
    args.doc.write_text("\n".join(text) + "\n")
    return bad


def main():
    parser = argparse.ArgumentParser(description="Run the block benches at the crossing corners.")
    parser.add_argument("--config", type=Path, default=Path("crossings/crossings.toml"))
    parser.add_argument("--reference", type=Path, default=Path("signoff/colshape.toml"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--commit", default="")
    parser.add_argument("--out", type=Path, default=Path("build/crossings"))
    parser.add_argument("--doc", type=Path, default=Path("doc/crossings.md"))
    args = parser.parse_args()
    if args.jobs < 1:
        raise InputError(f"--jobs must be at least 1, not {args.jobs}")
    if not args.commit.strip():
        raise InputError("no commit given, so outside a git work tree pass CROSSINGS_COMMIT=HASH to make")

    # read both configurations and the locked limits
    config = load(args.config)
    reference = load(args.reference)
    check_configs(config, reference, args.config, args.reference)
    if "include" not in reference:
        raise InputError(f"{args.reference} includes no limits file")
    rows = spec_rows(load(Path(reference["include"])))

    # run the longest benches first
    benches = sorted(config["bench"], key=lambda bench: -bench.get("minutes", 0))
    jobs = [(bench, corner) for bench in benches for corner in config["corner"]]
    report(f"{len(jobs)} runs, {args.jobs} at once, commit {args.commit}")
    start = time.monotonic()
    outcomes = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_one, args, bench, corner) for bench, corner in jobs]
        for future in as_completed(futures):
            result = future.result()
            outcomes[(result["bench"], result["corner"])] = result
            shown = result["failure"] or ", ".join(f"{name}={value}" for name, value in result["figures"].items())
            report(f"{result['bench']} at {result['corner']} ({result['minutes']:.1f} min, "
                   f"{len(outcomes)}/{len(jobs)}) {shown}")

    # write the table
    bad = write_doc(args, config, rows, outcomes, (time.monotonic() - start) / 60)
    report(f"wrote {args.doc}, {bad} cells failed or missed")
    return 1 if bad else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except InputError as error:
        sys.exit(f"crossings: {error}")
