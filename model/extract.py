"""Block figures for the model, simulated in ngspice."""
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INTEGRATOR_DECK = ROOT / "benches" / "integrator.sp"
CDAC_DECK = ROOT / "benches" / "cdac.sp"

# one-side top-plate step of one LSB when the whole array sees the full reference swing
IDEAL_LSB_STEP_MV = 1000 * 0.9 / 256

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SPECTRUM_ROW = re.compile(r"^\s*\d+\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$")
ERROR_LINE = re.compile(r"^\s*Error\b", re.M)

# inner nets keep the schematic's hierarchy, which extraction flattens to one level
INNER_NET = re.compile(r"\bxcore\.(x\w+)\.(\w+)")


class ExtractionError(Exception):
    pass


@dataclass(frozen=True)
class Setting:
    folder: Path
    header: Path
    netlist: Path
    corner: str
    temperature: float


def setting(environ=None):
    """What signoff hands a command bench: its folder, header, netlist and corner."""
    environ = os.environ if environ is None else environ
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                 "SIGNOFF_TEMP") if not environ.get(name)]
    if missing:
        raise ExtractionError(f"{', '.join(missing)} not set; run the bench through signoff")
    paths = [Path(environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    for path in paths:
        if not path.exists():
            raise ExtractionError(f"{path} does not exist")
    try:
        temperature = float(environ["SIGNOFF_TEMP"])
    except ValueError:
        raise ExtractionError(f"SIGNOFF_TEMP is {environ['SIGNOFF_TEMP']!r}, not a number") from None
    return Setting(*paths, environ["SIGNOFF_CORNER"], temperature)


def flattened(netlist_text):
    """True for an extracted core, whose inner nets are one level deep."""
    return ".subckt nscore" in netlist_text and ".subckt comparator" not in netlist_text


def expand(text, depth=0):
    """Inline the project's own includes, with $ROOT resolved in them too.

    ngspice reads $ROOT inside an included file as a plain, lower-cased word, so the files
    that the project includes by $ROOT are copied into the deck.
    """
    if depth > 4:
        raise ExtractionError("includes nest more than four deep")
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.include\s+\$ROOT/(\S+)\s*$", line, re.IGNORECASE)
        if match:
            path = ROOT / match.group(1)
            if not path.is_file():
                raise ExtractionError(f"{path} is included but does not exist")
            lines.append(f"* from {match.group(1)}")
            lines.append(expand(path.read_text(), depth + 1))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def prepare(deck_text, setting):
    """Put the corner's header and the netlists under the deck's title line."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip():
        raise ExtractionError("a deck must begin with its title line")
    netlist_text = setting.netlist.read_text()
    body = expand("\n".join(lines[1:]))
    if flattened(netlist_text):
        body = INNER_NET.sub(r"xcore.\1_\2", body)
    return "\n".join([lines[0], f".include {setting.header}", f".include {setting.netlist}", body, ""])


def simulate(name, deck_text, setting):
    """Run one deck in the bench's folder and return its log."""
    deck = setting.folder / f"{name}.sp"
    log = setting.folder / f"{name}.log"
    deck.write_text(prepare(deck_text, setting))
    print(f"simulating {name} at {setting.corner}", flush=True)
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise ExtractionError(f"{name}: ngspice exited with status {result.returncode}, see {log}")
    if ERROR_LINE.search(text):
        raise ExtractionError(f"{name}: ngspice reported an error, see {log}")
    return text


def figures(text, names, source="log"):
    """The last value printed under each name, every one present and finite."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = match.group(2)
    found = {}
    for name in names:
        if name not in values:
            raise ExtractionError(f"{source} printed no {name}")
        try:
            number = float(values[name])
        except ValueError:
            raise ExtractionError(f"{source} printed {name} = {values[name]!r}, not a number") from None
        if not math.isfinite(number):
            raise ExtractionError(f"{source} printed {name} = {number}")
        found[name] = number
    return found


def spectrum(text, source="log"):
    """Frequency and input-referred density rows of a printed noise spectrum."""
    rows = []
    inside = False
    for line in text.splitlines():
        if re.match(r"^\s*Index\s+frequency\s+inoise_spectrum\s*$", line):
            inside = True
            continue
        if not inside:
            continue
        match = SPECTRUM_ROW.match(line)
        if match:
            rows.append((float(match.group(1)), float(match.group(2))))
        elif rows and line.strip() and not line.startswith("-"):
            break
    if len(rows) < 10:
        raise ExtractionError(f"{source} holds {len(rows)} noise spectrum rows, at least 10 expected")
    if any(not math.isfinite(value) or value < 0 for row in rows for value in row):
        raise ExtractionError(f"{source} holds a noise density that is negative or not finite")
    return rows


def integrated_noise(rows, integration_time):
    """Rms input noise of a comparator that integrates its input for integration_time.

    The decision weighs the input by a rectangular window, so the density is weighted by
    sinc squared, summed over the printed grid by the trapezoid rule.
    """
    if not integration_time > 0:
        raise ExtractionError(f"integration time {integration_time} s must be positive")
    total = 0.0
    for (f1, d1), (f2, d2) in zip(rows, rows[1:]):
        if f2 <= f1:
            raise ExtractionError("noise spectrum frequencies do not rise")
        w1 = sinc_squared(f1 * integration_time)
        w2 = sinc_squared(f2 * integration_time)
        total += (d1 ** 2 * w1 + d2 ** 2 * w2) / 2 * (f2 - f1)
    return math.sqrt(total)


def sinc_squared(x):
    return 1.0 if x == 0 else (math.sin(math.pi * x) / (math.pi * x)) ** 2


def with_zero_frames(deck_text):
    """The integrator deck set to run its zero frames with mismatch too, since each sample needs its own a."""
    line = re.compile(r"^\.param zero_frames = .*$", re.M)
    if len(line.findall(deck_text)) != 1:
        raise ExtractionError(f"{INTEGRATOR_DECK} must hold one '.param zero_frames' line")
    return line.sub(".param zero_frames = 1", deck_text)


def block_figures(where):
    """a, g and the offset by the integrator bench's search, every bit weight from one CDAC side."""
    loop = figures(simulate("integrator", with_zero_frames(INTEGRATOR_DECK.read_text()), where),
                   ["gain", "ntf_zero", "offset_mv"], "integrator")
    names = ["dummy_units", "lsb_step_mv"] + [f"d{bit}_units" for bit in range(8)]
    cdac = figures(simulate("cdac", CDAC_DECK.read_text(), where), names, "cdac")
    return loop, cdac


def block_parameters(loop, cdac, comparator_noise, temperature):
    """Model parameters from the block figures, with the capacitors as drawn on paper.

    Parasitics only add to C1, C2 and C3, so the kT/C noise of the drawn values is the larger.
    """
    from model.parameters import Parameters, UNIT_CAPACITANCE

    c1 = 16 * UNIT_CAPACITANCE
    c2 = c1 / 8
    a = 1 - loop["ntf_zero"]
    return Parameters(
        a=a, g=loop["gain"],
        weights=tuple(cdac[f"d{bit}_units"] for bit in range(7, -1, -1)),
        dummy=cdac["dummy_units"], c1=c1, c2=c2, c3=c2 * (1 - a) / a,
        top_plate_gain=cdac["lsb_step_mv"] / IDEAL_LSB_STEP_MV,
        comparator_noise=comparator_noise, offset=loop["offset_mv"] / 1000, temperature=temperature)


def parameter_figures(parameters):
    """The loop parameters as figure lines."""
    return [f"a = {parameters.a:.5f}", f"g = {parameters.g:.4f}",
            f"top_plate_gain = {parameters.top_plate_gain:.5f}",
            f"offset_mv = {1000 * parameters.offset:.3f}"]

