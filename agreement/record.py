"""Agreement record of the whole converter against the model.

`run` is the command bench of agreement/agreement.toml: it simulates the whole converter on one
coherent sine, runs the block benches for the model's parameters, and leaves its codes file,
block figures and run data in its signoff folder. `pool` reads the folders of several runs,
converts each run's sampled inputs with the model again, and writes the record.
"""
import argparse
import hashlib
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.agreement import (TAPER, band_bins, dbfs, difference_bins, inband,  # noqa: E402
                             long_record_power, noise_for_sndr, pooled_bound, read_record, remove_tone, shaped_dof,
                             tone_response, white_response)
from model.extract import (ExtractionError, block_figures, block_parameters, flattened,  # noqa: E402
                           parameter_figures, setting, simulate)
from model.transfer import CLOCK_PERIOD, FRAME, FULL_SCALE, SAMPLE_TO_VALID  # noqa: E402
from model.waveform import read_table  # noqa: E402

CONFIG = ROOT / "agreement" / "agreement.toml"
SIGNOFF_CONFIG = ROOT / "signoff" / "colshape.toml"
LIMITS = ROOT / "signoff" / "colshape.limits.toml"
SINE_DECK = ROOT / "agreement" / "sine.sp"
REFERENCE_DECK = ROOT / "benches" / "ns_sine.sp"
NOISE_PARAMETERS = ROOT / "doc" / "records" / "parameters_tt.toml"
MARKER = "* agreement/record.py adds"
RUN_FILE = "agreement_run.toml"
CODES_FILE = "codes.txt"

# a sine of one to three cycles in 256 samples at 2 MS/s
PERIOD_SAMPLES = 256
SINE_BINS = (1, 2, 3)
LEVEL_DBFS = -1.0

# reset and three warm-up samples, as in ns_sine.sp; the reset frame converts too, so four
# conversions come before the record
WARM_UP = 2.2e-6
WARM_UP_SAMPLES = 3
EARLY_CONVERSIONS = WARM_UP_SAMPLES + 1

# the sndr row's limit, against which the difference is set
SNDR_LIMIT_DB = 62.0

# a sampled input may stand this far off the sine that the run names, in V
INPUT_TOLERANCE = 2e-3


def say(text):
    print(f"agreement record: {text}", flush=True)


def check_config():
    """Hold the record's blocks, options and corner to those that sign-off runs."""
    try:
        config = tomllib.loads(CONFIG.read_text())
        signed = tomllib.loads(SIGNOFF_CONFIG.read_text())
        limits = tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ExtractionError(f"a configuration cannot be read ({error})") from None
    if config.get("cell") != signed.get("cell"):
        raise ExtractionError(f"the [[cell]] entries of {CONFIG} differ from those of {SIGNOFF_CONFIG}")
    if config.get("spice") != signed.get("spice"):
        raise ExtractionError(f"the [spice] table of {CONFIG} differs from that of {SIGNOFF_CONFIG}")
    typical = [corner for corner in limits.get("corner", []) if corner.get("name") == "tt"]
    if config.get("corner") != typical:
        raise ExtractionError(f"the corners of {CONFIG} are not the tt corner of {LIMITS}")


def simulator_settings(text):
    """The .option lines and the .tran line of a deck."""
    options = re.findall(r"^\.options?\b.*(?:\n\+.*)*", text, re.M | re.I)
    transients = re.findall(r"^(\.tran\s+\S+\s+)(\S+)(.*)$", text, re.M | re.I)
    if not options:
        raise ExtractionError(f"{REFERENCE_DECK} sets no .option line")
    if len(transients) != 1:
        raise ExtractionError(f"{REFERENCE_DECK} holds {len(transients)} .tran lines, one expected")
    return options, transients[0]


def deck(samples, sine_bin=1, phase=0.0):
    """The sine deck with its bin and phase, and the tolerance options and time step of ns_sine.sp."""
    check_sine(sine_bin, phase)
    text = SINE_DECK.read_text()
    lines = text.splitlines()
    marked = [index for index, line in enumerate(lines) if line.startswith(MARKER)]
    if len(marked) != 1:
        raise ExtractionError(f"{SINE_DECK} must hold the line '{MARKER} ...' once")
    options, (start, _, rest) = simulator_settings(REFERENCE_DECK.read_text())
    stop = WARM_UP + samples * FRAME
    added = [f".param sine_bin = {sine_bin}", f".param sine_phase = {phase:.6g}"]
    added += options + [f"{start}{stop * 1e6:.6g}u{rest}"]
    return "\n".join(lines[:marked[0] + 1] + added + lines[marked[0] + 1:]) + "\n"


def check_sine(sine_bin, phase):
    if sine_bin not in SINE_BINS:
        raise ExtractionError(f"the sine's bin must be one of {', '.join(map(str, SINE_BINS))}, got {sine_bin}")
    if not (np.isfinite(phase) and 0 <= phase < 360):
        raise ExtractionError(f"the sine's phase must lie in [0, 360) degrees, got {phase}")


def sampling_times(path):
    """The time at which each conversion of a codes file sampled its input, as conversions() reads it."""
    waveform = read_table(path)
    valid = waveform["v(valid)"] > 0.9
    rises = np.flatnonzero(~valid[:-1] & valid[1:]) + 1
    time = waveform["time"]
    rises = rises[time[rises] + CLOCK_PERIOD / 2 <= time[-1]]
    return time[rises] - SAMPLE_TO_VALID


def sine_inputs(times, sine_bin, phase):
    """The differential input of the deck's sine at the given times, in V."""
    amplitude = FULL_SCALE / 2 * 10 ** (LEVEL_DBFS / 20)
    frequency = sine_bin / (PERIOD_SAMPLES * FRAME)
    return amplitude * np.sin(2 * np.pi * frequency * np.asarray(times) + np.radians(phase))


def git(*arguments):
    try:
        result = subprocess.run(["git", *arguments], capture_output=True, text=True, cwd=ROOT, timeout=30)
    except (OSError, subprocess.SubprocessError):
        return None
    return result.stdout if result.returncode == 0 else None


def source_state():
    """The commit of the run, the files that differ from it outside doc/, and a digest of the difference."""
    described = git("describe", "--always")
    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc")
    difference = git("diff", "HEAD", "--", ".", ":!doc")
    if described is None or changed is None or difference is None:
        return {"commit": "an unknown commit", "changed": [], "digest": "unknown"}
    files = sorted(line[3:] for line in changed.splitlines() if line.strip())
    return {"commit": described.strip(), "changed": files,
            "digest": hashlib.sha256(difference.encode()).hexdigest()[:16]}


def describe_state(state):
    if not state["changed"]:
        return f"commit {state['commit']}"
    return f"uncommitted work on top of {state['commit']} (in {', '.join(state['changed'])})"


def mismatch(header):
    """True when the corner's header turns the kit's mismatch on, False for nominal devices."""
    switches = re.findall(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", Path(header).read_text(), re.M | re.I)
    if len(switches) != 1 or switches[0] not in ("0", "1"):
        raise ExtractionError(f"{header} does not set MC_MM_SWITCH to 0 or 1 once")
    return switches[0] == "1"


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise TypeError(f"cannot write {value!r} as TOML")


def write_run(path, data):
    """A run's data: flat keys, then one table each for the loop and CDAC figures."""
    lines = ["# Written by agreement/record.py run; read by agreement/record.py pool"]
    tables = {key: value for key, value in data.items() if isinstance(value, dict)}
    lines += [f"{key} = {toml_value(value)}" for key, value in data.items() if key not in tables]
    for name, table in tables.items():
        lines += ["", f"[{name}]"] + [f"{key} = {toml_value(value)}" for key, value in table.items()]
    path.write_text("\n".join(lines) + "\n")


@dataclass(frozen=True)
class RunFigures:
    """One run's own figures: transistors against the model on the same sampled inputs.

    The residual is the difference less its coherent tone at the sine's bin, which a gain or a
    delay between the two converters puts there and which SNDR does not count; its in-band power
    is scaled by the estimate's mean on white noise, so that the removed bin counts at the mean
    density of the others, as the SNDR measure counts the bins that it leaves out.
    """
    samples: int
    differing: int
    difference_rms: float
    difference_mean: float
    bin_powers: np.ndarray
    gain_ratio: float
    phase_degrees: float
    residual_power: float
    residual_dof: float
    sndr_transistors_db: float
    sndr_model_db: float

    @property
    def inband_dbfs(self):
        if self.bin_powers.size == 0:
            raise ValueError(f"{self.samples} samples hold no whole bin inside the band")
        return float(dbfs(np.sum(self.bin_powers)))

    @property
    def residual_dbfs(self):
        if not np.isfinite(self.residual_power):
            raise ValueError(f"{self.samples} samples hold no whole bin inside the band")
        return float(dbfs(self.residual_power))


def run_figures(codes, model_codes, samples, sine_bin):
    """Figures of the last samples of two code records from the same sampled inputs.

    Both converters start from reset on the same inputs, so their difference needs no start-up
    transient of its own removed; the conversions before the record are left out.
    """
    codes = np.asarray(codes)
    model_codes = np.asarray(model_codes)
    if codes.shape != model_codes.shape or codes.size < samples:
        raise ValueError(f"{codes.size} transistor and {model_codes.size} model codes for a record of {samples}")
    measured = codes[-samples:].astype(float)
    modelled = model_codes[-samples:].astype(float)
    difference = measured - modelled
    bin_powers = difference_bins(difference) if band_bins(samples) >= 1 else np.array([])
    sndr = [float("nan"), float("nan")]
    gain = phase = residual_power = residual_dof = float("nan")
    if samples % PERIOD_SAMPLES == 0:
        cycles = sine_bin * samples // PERIOD_SAMPLES
        sndr = [inband(measured, cycles).sndr_db, inband(modelled, cycles).sndr_db]
        transistor = np.fft.rfft(measured)[cycles]
        model = np.fft.rfft(modelled)[cycles]
        gain = float(abs(transistor) / abs(model))
        phase = float(np.degrees(np.angle(transistor / model)))
        residual, _ = remove_tone(difference, cycles)
        white_mean, residual_dof = white_response(samples, cycles)
        residual_power = float(np.sum(difference_bins(residual))) / white_mean
    return RunFigures(samples=samples, differing=int(np.count_nonzero(difference)),
                      difference_rms=float(np.sqrt(np.mean(difference ** 2))),
                      difference_mean=float(np.mean(difference)),
                      bin_powers=bin_powers, gain_ratio=gain, phase_degrees=phase,
                      residual_power=residual_power, residual_dof=residual_dof,
                      sndr_transistors_db=sndr[0], sndr_model_db=sndr[1])


def delay_ns(run):
    """The transistors' delay behind the model, from the phase at the sine's bin."""
    frequency = run.data["sine_bin"] / (PERIOD_SAMPLES * FRAME)
    return -run.figures.phase_degrees / 360 / frequency * 1e9


def model_codes(loop, cdac, temperature, inputs):
    """The model with its noise off, from reset, on the inputs that the transistors sampled."""
    from model.loop import run

    parameters = block_parameters(loop, cdac, 0.0, temperature)
    return parameters, run(parameters, inputs, noise=False).codes


def command_line(samples, sine_bin, phase, out):
    return (f"signoff sim agreement/agreement.toml record --corner tt --samples 0 -j 1 "
            f"-D samples={samples} -D bin={sine_bin} -D phase={phase:g} --out {out}")


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if ROOT in path.parents else str(path)


def run_main(options):
    """Simulate one sine and leave the run's data in its folder."""
    samples = options.samples
    if samples < 1:
        raise ExtractionError(f"--samples must be positive, got {samples}")
    check_sine(options.bin, options.phase)
    where = setting()
    check_config()
    state = source_state()

    # transistor codes of the sine
    say(f"simulating {samples} samples of a sine in bin {options.bin} at {options.phase:g} degrees after "
        f"{WARM_UP * 1e6:.1f} us of reset and warm-up at {where.corner}")
    start = cpu_seconds()
    text = deck(samples, options.bin, options.phase)
    simulate("sine", text, where)
    sine_cpu = cpu_seconds() - start
    try:
        codes, inputs = read_record(where.folder / CODES_FILE, samples, EARLY_CONVERSIONS)
    except ValueError as error:
        raise ExtractionError(f"sine: {error}") from None
    say(f"{codes.size} conversions read, {sine_cpu:.0f} s of CPU time")

    # a, g, offset and the weights from the block benches
    loop, cdac = block_figures(where)
    blocks_cpu = cpu_seconds() - start - sine_cpu
    parameters, modelled = model_codes(loop, cdac, where.temperature, inputs)
    figures = run_figures(codes, modelled, samples, options.bin)

    netlist = where.netlist.read_text()
    view = ("nscore from its extracted layout (capacitance only); the sampler, both CDAC sides and the "
            "SR latch from their schematics" if flattened(netlist) else "every block from its schematic")
    write_run(where.folder / RUN_FILE, {
        "samples": samples, "sine_bin": options.bin, "phase_degrees": float(options.phase),
        "corner": where.corner, "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "vdd": os.environ.get("SIGNOFF_VDD", ""), "temperature": where.temperature,
        "seed": os.environ.get("SIGNOFF_SEED", ""), "mismatch": mismatch(where.header),
        "commit": state["commit"], "changed": state["changed"], "digest": state["digest"],
        "view": view, "extracted_core": flattened(netlist),
        "settings": [line for line in text.splitlines() if re.match(r"^\.(options?|tran|param sine_)", line, re.I)],
        "conversions": int(codes.size), "sine_cpu_s": round(sine_cpu, 1), "blocks_cpu_s": round(blocks_cpu, 1),
        "loop": {key: float(value) for key, value in loop.items()},
        "cdac": {key: float(value) for key, value in cdac.items()},
    })

    print("\n".join(parameter_figures(parameters)))
    print(f"codes_differing = {figures.differing}")
    print(f"code_difference_rms = {figures.difference_rms:.4f}")
    print(f"code_difference_mean = {figures.difference_mean:.4f}")
    if figures.bin_powers.size:
        print(f"inband_difference_dbfs = {figures.inband_dbfs:.3f}")
    else:
        say(f"{samples} samples hold no whole bin inside the band, so the in-band difference is not measured")
    if samples % PERIOD_SAMPLES == 0:
        print(f"sndr_transistors_db = {figures.sndr_transistors_db:.3f}")
        print(f"sndr_model_db = {figures.sndr_model_db:.3f}")
    print(f"sine_cpu_s = {sine_cpu:.0f}")
    print(f"blocks_cpu_s = {blocks_cpu:.0f}")
    say(f"wrote {where.folder / RUN_FILE}")


REQUIRED_KEYS = {"samples": int, "sine_bin": int, "phase_degrees": float, "corner": str, "temperature": float,
                 "mismatch": bool, "commit": str, "changed": list, "digest": str, "view": str,
                 "extracted_core": bool,
                 "settings": list, "conversions": int, "sine_cpu_s": float, "blocks_cpu_s": float,
                 "loop": dict, "cdac": dict}


@dataclass(frozen=True)
class Run:
    """One run's folder, data and figures, read back for the pool."""
    out: Path
    folder: Path
    data: dict
    codes: np.ndarray
    inputs: np.ndarray
    parameters: object
    model_codes: np.ndarray
    figures: RunFigures


def read_run(out, samples):
    """A run's data and codes from the folder that signoff sim wrote (its --out)."""
    out = Path(out)
    if not out.is_dir():
        raise ExtractionError(f"{out}: no such run folder")
    found = sorted(out.glob(f"spec/record/*/{RUN_FILE}"))
    if len(found) != 1:
        raise ExtractionError(f"{out}: {len(found)} files spec/record/*/{RUN_FILE}, one expected; "
                              "did its run end?")
    folder = found[0].parent
    try:
        data = tomllib.loads(found[0].read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ExtractionError(f"{found[0]}: unreadable ({error})") from None
    for key, kind in REQUIRED_KEYS.items():
        value = data.get(key)
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = data[key] = float(value)
        if not isinstance(value, kind) or (kind is int and isinstance(value, bool)):
            raise ExtractionError(f"{found[0]}: {key} is missing or not a {kind.__name__}")
    if data["samples"] != samples:
        raise ExtractionError(f"{found[0]}: a run of {data['samples']} samples, {samples} expected")
    if folder.name != data["corner"]:
        raise ExtractionError(f"{found[0]}: written in the folder of corner {folder.name}, "
                              f"but names corner {data['corner']}")
    try:
        check_sine(data["sine_bin"], data["phase_degrees"])
        codes, inputs = read_record(folder / CODES_FILE, samples, EARLY_CONVERSIONS)
    except ValueError as error:
        raise ExtractionError(str(error)) from None
    if codes.size != samples + EARLY_CONVERSIONS or codes.size != data["conversions"]:
        raise ExtractionError(f"{folder / CODES_FILE}: {codes.size} conversions, {samples + EARLY_CONVERSIONS} "
                              f"expected ({samples} and {EARLY_CONVERSIONS} of reset and warm-up) and "
                              f"{data['conversions']} written by its run")
    if not np.all((codes >= 0) & (codes < 256)):
        raise ExtractionError(f"{folder / CODES_FILE}: a code lies outside 0 to 255")

    # the sampled inputs must be the sine that the run names, so its bin and phase reached the deck
    times = sampling_times(folder / CODES_FILE)
    if times.size != inputs.size:
        raise ExtractionError(f"{folder / CODES_FILE}: {times.size} sampling times for {inputs.size} conversions")
    expected = sine_inputs(times, data["sine_bin"], data["phase_degrees"])
    worst = float(np.max(np.abs(inputs - expected)))
    if worst > INPUT_TOLERANCE:
        raise ExtractionError(f"{folder / CODES_FILE}: the sampled inputs lie up to {1000 * worst:.1f} mV off a "
                              f"sine in bin {data['sine_bin']} at {data['phase_degrees']:g} degrees")
    try:
        parameters, modelled = model_codes(data["loop"], data["cdac"], data["temperature"], inputs)
        figures = run_figures(codes, modelled, samples, data["sine_bin"])
    except (KeyError, ValueError) as error:
        raise ExtractionError(f"{found[0]}: {error}") from None
    return Run(out=out, folder=folder, data=data, codes=codes, inputs=inputs, parameters=parameters,
               model_codes=modelled, figures=figures)


def check_runs(runs):
    """The runs must share their corner, sample count, sources and view, and differ in their sine."""
    if not runs:
        raise ExtractionError("no run to pool")
    first = runs[0].data
    for run in runs[1:]:
        for key, name in (("corner", "corners"), ("mismatch", "device draws"), ("seed", "seeds"),
                          ("samples", "sample counts"), ("temperature", "temperatures"), ("commit", "commits"),
                          ("digest", "uncommitted changes"), ("view", "views"), ("settings", "deck settings")):
            mine, theirs = run.data.get(key), first.get(key)
            if key == "settings":
                mine, theirs = ([line for line in lines if not line.lower().startswith(".param sine_")]
                                for lines in (mine, theirs))
            if mine != theirs:
                raise ExtractionError(f"the runs in {runs[0].out} and {run.out} have different {name} "
                                      f"({first.get(key)!r} and {run.data.get(key)!r})")
    sines = [(run.data["sine_bin"], run.data["phase_degrees"]) for run in runs]
    for index, sine in enumerate(sines):
        if sine in sines[:index]:
            raise ExtractionError(f"two runs convert the same sine (bin {sine[0]}, {sine[1]:g} degrees), "
                                  "so they are one draw, not two")


def model_noise(parameters):
    """The model's own in-band noise, dBFS, with the sndr row's sine and measure, noise on and off."""
    from model.converter import sine_run

    return [float(dbfs(sine_run(parameters, LEVEL_DBFS, noise=noise)[1].noise_power)) for noise in (True, False)]


def filter_check(parameters):
    """The in-band estimate on 256 model records of 256 samples against that of one long record.

    The differences are those of the model with a change against the model without it, on the
    sndr row's sine of 65,536 samples: noise on against noise off, and g 3% higher with 0.3 mV
    more offset.
    """
    from model.loop import run as loop
    from model.spectrum import RECORD, SINE_CYCLES, sine

    inputs = sine(LEVEL_DBFS, SINE_CYCLES, RECORD)
    quiet = loop(parameters, inputs, noise=False).codes
    changed = parameters.replace(g=1.03 * parameters.g, offset=parameters.offset + 3e-4)
    cases = [("noise on against noise off", loop(parameters, inputs, noise=True).codes),
             ("g 3% higher and 0.3 mV more offset", loop(changed, inputs, noise=False).codes)]
    rows = []
    for name, codes in cases:
        difference = (codes - quiet).astype(float)
        blocks = difference.reshape(-1, PERIOD_SAMPLES)
        estimates = [float(np.mean([np.sum(difference_bins(block, tapered=tapered)) for block in blocks]))
                     for tapered in (True, False)]
        rows.append((name, *(float(dbfs(estimate)) for estimate in estimates),
                     float(dbfs(long_record_power(difference))), shaped_dof(difference, PERIOD_SAMPLES)))
    return rows


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def run_rows(runs):
    lines = ["| Run folder | Sine | Codes differing | Difference rms (LSB) | Difference mean (LSB) "
             "| In-band difference (dBFS) | Gain, transistors over model | Delay, transistors behind model (ns) "
             "| In-band residual (dBFS) | SNDR, transistors (dB) | SNDR, model (dB) | CPU minutes, sine + blocks |",
             "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for run in runs:
        figures = run.figures
        inband_text = f"{figures.inband_dbfs:.2f}" if figures.bin_powers.size else "not measured"
        sndr = [f"{value:.2f}" if np.isfinite(value) else "not measured"
                for value in (figures.sndr_transistors_db, figures.sndr_model_db)]
        linear = (["not measured"] * 3 if not np.isfinite(figures.gain_ratio) else
                  [f"{figures.gain_ratio:.5f}", f"{delay_ns(run):.2f}",
                   f"{figures.residual_dbfs:.2f}"])
        lines.append(f"| {relative(run.out)} | bin {run.data['sine_bin']} "
                     f"({run.data['sine_bin'] * 7.8125:g} kHz), {run.data['phase_degrees']:g} degrees "
                     f"| {figures.differing} of {figures.samples} | {figures.difference_rms:.3f} "
                     f"| {figures.difference_mean:+.3f} | {inband_text} | {linear[0]} | {linear[1]} | {linear[2]} "
                     f"| {sndr[0]} | {sndr[1]} "
                     f"| {minutes(run.data['sine_cpu_s'])} + {minutes(run.data['blocks_cpu_s'])} |")
    return lines


def record_text(runs, samples, record_path, pooled=None, dof_per_run=None, white_mean=None, noise_levels=None,
                checks=None, edges=None):
    """The record's Markdown."""
    first = runs[0].data
    short = pooled is None
    if not short:
        pooled, residual = pooled
    commands = [command_line(samples, run.data["sine_bin"], run.data["phase_degrees"], relative(run.out))
                for run in runs]
    pool_command = (f"python3 agreement/record.py pool --samples {samples} --record {relative(record_path)} "
                    + " ".join(relative(run.out) for run in runs))
    cpu = sum(run.data["sine_cpu_s"] + run.data["blocks_cpu_s"] for run in runs)
    state = {"commit": first["commit"], "changed": first["changed"]}
    parameters = runs[0].parameters
    same_parameters = all(run.data["loop"] == first["loop"] and run.data["cdac"] == first["cdac"] for run in runs)
    title = "Agreement of the whole converter with the model"
    body = [f"# {title}", "",
            f"Generated by agreement/record.py (`{pool_command}`, the pooling step of `make agreement-record`) from "
            f"{len(runs)} runs of the command bench of agreement/agreement.toml, each its own "
            f"`signoff sim` on one core, made at {describe_state(state)} and pooled at "
            f"{describe_state(source_state())}:", ""]
    body += [f"- `{command}`" for command in commands] + [""]
    devices = f"mismatch sample {first['seed']}" if first["mismatch"] else "nominal devices"
    body += [f"The transistors are the whole converter at {first['corner']} with {devices}, with "
             f"{first['view']}. The runs took {minutes(cpu)} CPU minutes in all (the sine and the block "
             "benches of each run in the table below). Each deck takes its tolerance options and time step "
             "from ns_sine.sp:", "", "```",
             *[line for line in first["settings"] if not line.lower().startswith(".param sine_")], "```", ""]
    if short:
        body += [f"These runs of {samples} samples check the tooling only: {samples} samples hold no whole "
                 "bin inside the band, so neither the in-band difference nor an SNDR was measured, and "
                 "this file is not the record.", ""]
    body += ["## Method", "",
             "Each run converts a coherent sine at -1 dBFS of one to three cycles in 256 samples at 2 MS/s "
             "(7.8125, 15.625 or 23.4375 kHz) at its own phase, after a reset and "
             f"{WARM_UP_SAMPLES} warm-up samples. The model is model.loop.run with its noise off, from reset, "
             "on the inputs that the transistors sampled, with a, g, the offset and the weights from the "
             "integrator and cdac benches of the same run "
             + ("(equal in every run" if same_parameters else "(which differ between the runs") + ": "
             + ", ".join(parameter_figures(parameters)) + "). Both start from the same reset, so their code "
             "difference (transistors less model) needs no start-up transient of its own removed: the "
             f"{EARLY_CONVERSIONS} conversions of the reset frame and the warm-up are left out and the "
             f"{samples} after them make each run's record. A difference between the two integrators' states "
             f"at the start of the record decays by 1 - a a frame, to 1/e in about {1 / parameters.a:.0f} "
             "frames, and the taper below weights the record's first 32 samples down. Each run's sampled "
             "inputs are checked against the sine that it names.", "",
             "The decimation filter is a brick wall on the DFT of each run's difference: it keeps bins 1 to 4 "
             "(7.8 to 31.25 kHz, whose widths add up to the 31.25 kHz band) and drops DC, an offset that "
             "SNDR leaves out too, and everything above. The difference of two noise-shaping loops holds some "
             "40 dB more power out of band than in it, and an unwindowed record of 256 samples lets that "
             "leak into its four in-band bins, so each record, less its mean, is tapered by a Tukey window "
             f"with {TAPER:.0%} of the record in its cosine ends, and the bins are scaled by the window's "
             "power."]
    if short:
        body += [""]
    else:
        body[-1] += (f" On white noise the estimate's mean is {white_mean:.3f} of the band's power. Of a "
                     "coherent tone it counts, over the tone's phase, "
                     + ", ".join(f"{low:.2f} to {high:.2f} at {cycles * 7.8125:g} kHz"
                                 for cycles, low, high in edges) + ".")
        body += ["", "The filter was checked on the model with the parameters above: each difference below "
                 "is the model with a change against the model without it on the sndr row's 65,536-sample "
                 "sine at -1 dBFS, measured as the mean of the estimate over its 256 records of 256 samples "
                 "and by the sndr row's in-band measure over the whole record (7-term Blackman-Harris window, "
                 "DC's bins counted at the mean density), and as the same estimate would with no taper. The "
                 "last column gives the estimate's equivalent degrees of freedom on a record of 256 samples of "
                 "a noise shaped like each difference, from the whole record's autocovariance.", "",
                 "| Model difference | Estimate, 256-sample records (dBFS) | With no taper (dBFS) "
                 "| Whole record (dBFS) | Estimate above whole record (dB) | Degrees of freedom |",
                 "|---|---:|---:|---:|---:|---:|"]
        body += [f"| {name} | {estimate:.2f} | {untapered:.2f} | {whole:.2f} | {estimate - whole:+.2f} | {dof:.2f} |"
                 for name, estimate, untapered, whole, dof in checks]
        body += ["", f"The pooled figure is the mean over the {pooled.runs} runs of the summed in-band bin "
                 f"powers. Each run's sum is a quadratic form of its record; for Gaussian noise whose density "
                 f"is flat over the band its mean and variance make it a scaled chi-square of "
                 f"{dof_per_run:.2f} degrees of freedom (Satterthwaite's equivalent degrees of freedom; the "
                 "taper makes neighbouring bins share noise, so it is below the 8 of four bins). The pool is "
                 f"then a chi-square of {pooled.degrees_of_freedom:.1f} degrees of freedom (the model's "
                 f"shaped differences above give {min(row[-1] for row in checks):.2f} to "
                 f"{max(row[-1] for row in checks):.2f} a run), and its "
                 f"{pooled.confidence:.0%} upper bound is the pooled power times "
                 f"{pooled.degrees_of_freedom:.1f} over the chi-square's {1 - pooled.confidence:.0%} quantile. "
                 "A density that rises over the band, or runs whose densities differ, have fewer degrees of "
                 "freedom, and so a wider true interval than this.", ""]
        model_on, model_off = noise_levels
        cap = noise_for_sndr(SNDR_LIMIT_DB, LEVEL_DBFS)
        gains = [run.figures.gain_ratio for run in runs]
        delays = [delay_ns(run) for run in runs]
        body += ["The transistors and the model differ also by a gain and a delay: at the sine's bin the "
                 f"transistors' codes stand {1e2 * (min(gains) - 1):.3f}% to {1e2 * (max(gains) - 1):.3f}% "
                 f"above the model's and {min(delays):.1f} to {max(delays):.1f} ns behind them (table of runs). "
                 "That puts a tone at the sine's bin into the difference, which is not noise and which SNDR "
                 "does not count, so the record gives the residual too: each run's difference less its "
                 "coherent tone at the sine's bin (that DFT bin set to zero before the taper), scaled by the "
                 "estimate's mean on white noise with the same bin removed, so that the removed bin counts "
                 "at the mean density of the others. Its degrees of freedom come from the same quadratic "
                 "form with that bin projected out, and the pool of runs of unequal degrees of freedom "
                 "takes runs squared over the sum of their inverses.", ""]
        body += ["## Result", "",
                 "| Figure | In-band power (dBFS) | 90% upper bound (dBFS) | Degrees of freedom |",
                 "|---|---:|---:|---:|",
                 f"| Code difference, transistors less model, pooled over {pooled.runs} runs "
                 f"({pooled.runs * samples} samples) | {pooled.power_dbfs:.2f} | {pooled.upper_dbfs:.2f} "
                 f"| {pooled.degrees_of_freedom:.1f} |",
                 f"| Residual: the difference less its tone at the sine's bin, pooled the same way "
                 f"| {residual.power_dbfs:.2f} | {residual.upper_dbfs:.2f} | {residual.degrees_of_freedom:.1f} |",
                 f"| Noise that holds a {LEVEL_DBFS:g} dBFS sine to the sndr row's {SNDR_LIMIT_DB:.0f} dB "
                 f"| {cap:.2f} | | |",
                 f"| Model's own noise, noise on (sndr row's measure, these parameters with the comparator "
                 f"noise estimate of doc/records/parameters_tt.toml) | {model_on:.2f} | | |",
                 f"| Model's own noise, noise off (quantization alone) | {model_off:.2f} | | |", "",
                 "The first row's bound takes its power for noise; most of that power is the deterministic "
                 "tone of the gain and delay, so its bound is not an interval of noise. ",
                 ""]
        body[-2] += (f"The residual's bound lies {abs(cap - residual.upper_dbfs):.1f} dB "
                     f"{'below' if residual.upper_dbfs < cap else 'above'} the noise that would hold the SNDR to "
                     f"{SNDR_LIMIT_DB:.0f} dB, and {abs(model_on - residual.upper_dbfs):.1f} dB "
                     f"{'below' if residual.upper_dbfs < model_on else 'above'} the model's own noise with its "
                     "noise on. The whole difference, tone included, lies "
                     f"{abs(cap - pooled.power_dbfs):.1f} dB {'below' if pooled.power_dbfs < cap else 'above'} "
                     f"the noise that would hold the SNDR to {SNDR_LIMIT_DB:.0f} dB, and its bound "
                     f"{abs(cap - pooled.upper_dbfs):.1f} dB {'below' if pooled.upper_dbfs < cap else 'above'} it.")
    body += ["## Runs", "",
             "Each run's own figures over its record. The SNDR is that of the record's four in-band bins, "
             "three of which hold the noise and the sine's harmonics, so it spreads widely from run to run; "
             "the model's is with its noise off." if not short else "Each run's own figures over its record.",
             ""] + run_rows(runs) + [""]
    return "\n".join(body)


def tone_edges(samples):
    """The least and largest share of a coherent tone that the estimate counts, over its phase."""
    edges = []
    for cycles in range(1, 7):
        shares = [tone_response(samples, cycles * samples // PERIOD_SAMPLES, phase)
                  for phase in np.linspace(0, np.pi, 25)]
        edges.append((cycles, min(shares), max(shares)))
    return edges


def pool_main(options):
    """Read the runs' folders and write the record, or nothing when an input is bad."""
    samples = options.samples
    if samples < 1:
        raise ExtractionError(f"--samples must be positive, got {samples}")
    path = options.record if options.record.is_absolute() else ROOT / options.record
    short = band_bins(samples) < 1
    if short and (ROOT / "doc") in path.resolve().parents:
        raise ExtractionError(f"a run of {samples} samples is a tooling check, not a record; "
                              "write it outside doc/")
    if samples % PERIOD_SAMPLES != 0 and not short:
        raise ExtractionError(f"the record needs whole periods of {PERIOD_SAMPLES} samples, got {samples}")
    runs = [read_run(out, samples) for out in options.runs]
    check_runs(runs)
    if short:
        text = record_text(runs, samples, path)
    else:
        white_mean, dof_per_run = white_response(samples)
        pooled = pooled_bound([np.sum(run.figures.bin_powers) for run in runs], [dof_per_run] * len(runs))
        residual = pooled_bound([run.figures.residual_power for run in runs],
                                [run.figures.residual_dof for run in runs])
        from model.parameters import read_parameters

        estimate, _ = read_parameters(NOISE_PARAMETERS)
        noisy = runs[0].parameters.replace(comparator_noise=estimate.comparator_noise)
        text = record_text(runs, samples, path, (pooled, residual), dof_per_run, white_mean, model_noise(noisy),
                           filter_check(runs[0].parameters),
                           tone_edges(samples))
        for name, figure in (("in-band difference", pooled), ("residual", residual)):
            say(f"pooled {name} {figure.power_dbfs:.2f} dBFS, {figure.confidence:.0%} upper bound "
                f"{figure.upper_dbfs:.2f} dBFS over {figure.degrees_of_freedom:.1f} degrees of freedom")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    say(f"wrote {relative(path)}")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 agreement/record.py",
                                     description="Whole converter against the model on coherent sines.")
    modes = parser.add_subparsers(dest="mode", required=True)
    single = modes.add_parser("run", help="simulate one sine (the command bench of agreement/agreement.toml)")
    single.add_argument("--samples", type=int, default=PERIOD_SAMPLES,
                        help=f"recorded samples; {PERIOD_SAMPLES} make a run of the record")
    single.add_argument("--bin", type=int, default=1, help="cycles of the sine in 256 samples")
    single.add_argument("--phase", type=float, default=0.0, help="phase of the sine at time 0, degrees")
    pool = modes.add_parser("pool", help="pool the folders of several runs into the record")
    pool.add_argument("--samples", type=int, default=PERIOD_SAMPLES, help="samples of each run")
    pool.add_argument("--record", type=Path, required=True, help="record file, relative to the project's root")
    pool.add_argument("runs", nargs="+", type=Path, help="each run's folder, the --out of its signoff sim")
    options = parser.parse_args(arguments)
    if options.mode == "run":
        run_main(options)
    else:
        pool_main(options)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ExtractionError, ValueError) as error:
        sys.exit(f"agreement record: {error}")
