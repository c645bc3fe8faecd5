"""Simulator tolerance check of the comparator decks."""
import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.waveform import conversions, read_table  # noqa: E402

CONFIGS = {name: ROOT / "signoff" / f"{name}.toml" for name in ("colshape", "nscore")}
WORK = ROOT / "build" / "tolerance"
TABLE = ROOT / "doc" / "tolerance.md"

# Converter decks compare codes, block decks their main figure
CODE_BENCHES = ["ns_dc", "ns_sine", "testmode"]
FIGURE_BENCHES = {"decision": ("time_ns", 0.02), "integrator": ("gain", 0.005),
                  "core_decision": ("time_ns", 0.02)}

# table name: configuration and bench name in it
LOCATIONS = {"core_decision": ("nscore", "decision")}


def location(name):
    return LOCATIONS.get(name, ("colshape", name))


class InputError(Exception):
    pass


def report(text):
    print(f"tolerance: {text}", flush=True)


def tighten(deck, path):
    """Divide reltol by ten and halve every transient step."""
    options = re.findall(r"^\.options? .*reltol=([0-9.eE+-]+)", deck, re.M)
    if len(options) != 1:
        raise InputError(f"{path} sets reltol {len(options)} times, expected once")
    tight = float(options[0]) / 10
    deck = re.sub(r"(^\.options? .*reltol=)[0-9.eE+-]+", rf"\g<1>{tight:g}", deck, flags=re.M)

    def half(match):
        value = float(match.group(2))
        return f"{match.group(1)}{value / 2:g}{match.group(3)}"

    deck, count = re.subn(r"^(\s*\.?tran )([0-9.]+)(n|p)", half, deck, flags=re.M)
    if count == 0:
        raise InputError(f"{path} has no transient step to halve")
    return deck, float(options[0]), tight


def write_config(config_name, benches):
    """Copy one sign-off configuration with the tightened decks under another name."""
    source_config = CONFIGS[config_name]
    text = source_config.read_text()
    config = tomllib.loads(text)
    settings = {}
    for bench in config.get("bench", []):
        if bench["name"] not in benches:
            continue
        source = ROOT / bench["deck"]
        deck, normal, tight = tighten(source.read_text(), source)
        target = WORK / "decks" / config_name / source.name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(deck)
        settings[bench["name"]] = (normal, tight)
        text = text.replace(f'deck = "{bench["deck"]}"', f'deck = "{target.relative_to(ROOT)}"')
    missing = sorted(set(benches) - set(settings))
    if missing:
        raise InputError(f"{source_config} has no deck for {', '.join(missing)}")

    # the tight runs take up to twice as long
    text = re.sub(r"^minutes = (\d+)", lambda m: f"minutes = {2 * int(m.group(1))}", text, flags=re.M)
    text = re.sub(rf'^name = "{config_name}"', f'name = "tolerance_{config_name}"', text, count=1, flags=re.M)
    text = re.sub(r"^\[\[fault\]\].*?(?=^\[|\Z)", "", text, flags=re.M | re.S)
    path = WORK / f"tolerance_{config_name}.toml"
    path.write_text(text)
    return path, settings


def simulate(config, name, bench, setting, cores):
    out = WORK / f"{setting}.{name}"
    report(f"running {name} at the {setting} setting")
    result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), bench, "--samples", "0",
                             "-j", str(cores), "--out", str(out.relative_to(ROOT))],
                            cwd=ROOT, capture_output=True, text=True)
    (WORK / f"{setting}.{name}.log").write_text(result.stdout + result.stderr)
    report(f"{name} at the {setting} setting finished with status {result.returncode}")
    return out / "spec" / bench


def read_codes(folder):
    codes, _ = conversions(read_table(folder / "codes.txt"))
    return codes


def read_figure(folder, figure):
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    values = re.findall(rf"^{figure}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    return float(values[-1]) if values else None


def compare(name, corner, normal, tight):
    """One table row: what changed between the two tolerances."""
    if name in CODE_BENCHES:
        try:
            first, second = read_codes(normal / corner), read_codes(tight / corner)
        except (ValueError, OSError) as error:
            return "no codes", "", f"fail ({error})"
        if first.size != second.size:
            return f"{first.size} against {second.size}", "", "fail (the code counts differ)"
        changed = int((first != second).sum())
        return f"{first.size}", f"{changed}", "pass" if changed == 0 else "fail"
    figure, tolerance = FIGURE_BENCHES[name]
    first, second = read_figure(normal / corner, figure), read_figure(tight / corner, figure)
    if first is None or second is None:
        return f"{figure}: no value", "", "fail (a run printed no figure)"
    change = abs(second - first) / abs(first)
    verdict = "pass" if change <= tolerance else "fail"
    return f"{figure} {first:.4g} against {second:.4g}", f"{100 * change:.2f}%", verdict


def views():
    """Which view of each block the converter's configuration simulates."""
    config = tomllib.loads(CONFIGS["colshape"].read_text())
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    drawn_text = f"{', '.join(drawn)} from the extracted layout" if drawn else "no block from a layout"
    return f"{drawn_text} and every other block from its schematic"


def corners_of(name):
    config_name, bench = location(name)
    limits = tomllib.loads((ROOT / "signoff" / f"{config_name}.limits.toml").read_text())
    names = [corner["name"] for corner in limits["corner"]]
    for row in limits.get("spec", []):
        if row["figure"].split(".")[0] == bench and "corners" in row:
            return row["corners"]
    return names


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", default=CODE_BENCHES + list(FIGURE_BENCHES))
    parser.add_argument("--jobs", type=int, default=2, help="benches simulated at once")
    parser.add_argument("--cores", type=int, default=3, help="cores for each bench's corners")
    args = parser.parse_args(argv)
    unknown = [bench for bench in args.benches if bench not in CODE_BENCHES and bench not in FIGURE_BENCHES]
    if unknown:
        raise InputError(f"no tolerance comparison for {', '.join(unknown)}")
    if args.jobs < 1 or args.cores < 1:
        raise InputError("--jobs and --cores must be at least 1")

    WORK.mkdir(parents=True, exist_ok=True)
    groups = {}
    for name in args.benches:
        groups.setdefault(location(name)[0], []).append(name)
    tight_configs, settings = {}, {}
    for config_name, names in sorted(groups.items()):
        tight_configs[config_name], found = write_config(config_name, [location(name)[1] for name in names])
        settings.update({name: found[location(name)[1]] for name in names})
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = {}
        for name in args.benches:
            config_name, bench = location(name)
            for setting, config in (("tight", tight_configs[config_name]), ("normal", CONFIGS[config_name])):
                runs[(name, setting)] = pool.submit(simulate, config, name, bench, setting, args.cores)
        folders = {key: future.result() for key, future in runs.items()}

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc",
                            ":!README.md"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    rows = []
    failures = 0
    for name in args.benches:
        normal, tight = settings[name]
        for corner in corners_of(name):
            compared, changed, verdict = compare(name, corner, folders[(name, "normal")],
                                                 folders[(name, "tight")])
            failures += not verdict.startswith("pass")
            rows.append(f"| {name} | {corner} | {normal:g} | {tight:g} | {compared} | {changed} | {verdict} |")
            report(f"{name} at {corner}: {verdict}")

    # a partial run leaves the record alone
    table = TABLE if set(args.benches) == set(CODE_BENCHES) | set(FIGURE_BENCHES) else WORK / "partial.md"
    table.write_text("\n".join([
        "# Simulator tolerance",
        "",
        "Generated by tolerance/run.py (`make tolerance`); edit the script, not this file.",
        "",
        "Every deck that contains the comparator is run twice at each of its corners with nominal devices,",
        "once as signed off and once with reltol divided by ten and every transient step halved. A converter",
        "deck passes when no code changes, a block deck when its main figure moves by less than 2%",
        "(decision time) or 0.5% (integrator gain). core_decision is the decision deck of the core's own",
        "configuration. The model bench runs the integrator deck and the agreement bench runs ns_sine's deck,",
        "so their rows here stand for both. The model bench's noise deck, whose transient only sets the",
        "bias of its .noise run, is not compared.",
        "",
        f"Run of commit {commit}{' with uncommitted changes outside the documents' if dirty else ''}, {views()}.",
        "",
        "| Bench | Corner | reltol | Tight reltol | Codes or figure | Changed | Result |",
        "|---|---|---|---|---|---|---|",
        *rows,
        "",
    ]))
    report(f"wrote {table.relative_to(ROOT)}, {failures} of {len(rows)} comparisons failed")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except InputError as error:
        sys.exit(f"tolerance: {error}")
