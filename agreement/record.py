"""Agreement record of the whole converter."""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.agreement import EXCESS_DB, excesses, inband, read_record, table  # noqa: E402
from model.extract import (ExtractionError, block_figures, block_parameters, flattened,  # noqa: E402
                           parameter_figures, setting, simulate)
from model.transfer import FRAME  # noqa: E402

CONFIG = ROOT / "agreement" / "agreement.toml"
SIGNOFF_CONFIG = ROOT / "signoff" / "colshape.toml"
LIMITS = ROOT / "signoff" / "colshape.limits.toml"
SINE_DECK = ROOT / "agreement" / "sine.sp"
REFERENCE_DECK = ROOT / "benches" / "ns_sine.sp"
MARKER = "* agreement/record.py adds"

# one period of the 7.8125 kHz sine at 2 MS/s
PERIOD_SAMPLES = 256

# reset and three warm-up samples, as in ns_sine.sp
WARM_UP = 2.2e-6
WARM_UP_SAMPLES = 3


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


def deck(samples):
    """The sine deck with the tolerance options and time step of ns_sine.sp."""
    text = SINE_DECK.read_text()
    lines = text.splitlines()
    marked = [index for index, line in enumerate(lines) if line.startswith(MARKER)]
    if len(marked) != 1:
        raise ExtractionError(f"{SINE_DECK} must hold the line '{MARKER} ...' once")
    options, (start, _, rest) = simulator_settings(REFERENCE_DECK.read_text())
    stop = WARM_UP + samples * FRAME
    added = options + [f"{start}{stop * 1e6:.6g}u{rest}"]
    return "\n".join(lines[:marked[0] + 1] + added + lines[marked[0] + 1:]) + "\n"


def commit():
    """The commit of the run, marked when the work tree differs from it outside doc/."""
    try:
        described = subprocess.run(["git", "describe", "--always"], capture_output=True, text=True,
                                   cwd=ROOT, timeout=30)
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                  ":!doc"], capture_output=True, text=True, cwd=ROOT, timeout=30)
    except (OSError, subprocess.SubprocessError):
        return "an unknown commit"
    if described.returncode != 0 or changes.returncode != 0:
        return "an unknown commit"
    name = described.stdout.strip()
    return f"uncommitted work on top of {name}" if changes.stdout.strip() else f"commit {name}"


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 agreement/record.py",
                                     description="Whole converter against the model on a coherent sine.")
    parser.add_argument("--samples", type=int, default=PERIOD_SAMPLES,
                        help=f"recorded samples; a multiple of {PERIOD_SAMPLES} makes the record")
    parser.add_argument("--table", type=Path, required=True, help="table file, relative to the project's root")
    options = parser.parse_args(arguments)
    samples = options.samples
    if samples < 1:
        raise ExtractionError(f"--samples must be positive, got {samples}")
    short = samples % PERIOD_SAMPLES != 0
    path = options.table if options.table.is_absolute() else ROOT / options.table
    if short and (ROOT / "doc") in path.resolve().parents:
        raise ExtractionError(f"a run of {samples} samples is a tooling check, not a record; "
                              "write its table outside doc/")
    where = setting()
    check_config()

    # transistor codes of the sine
    say(f"simulating {samples} samples after {WARM_UP * 1e6:.1f} us of reset and warm-up at {where.corner}")
    start = cpu_seconds()
    text = deck(samples)
    simulate("sine", text, where)
    sine_cpu = cpu_seconds() - start
    try:
        codes, inputs = read_record(where.folder / "codes.txt", samples, WARM_UP_SAMPLES)
    except ValueError as error:
        raise ExtractionError(f"sine: {error}") from None
    say(f"{codes.size} conversions read, {sine_cpu:.0f} s of CPU time")

    # a, g, offset and the weights from the block benches
    loop, cdac = block_figures(where)
    parameters = block_parameters(loop, cdac, 0.0, where.temperature)
    blocks_cpu = cpu_seconds() - start - sine_cpu

    from model.loop import run

    # the model converts every sampled input from reset, as the transistors did
    model_codes = run(parameters, inputs, noise=False).codes
    measured = codes[-samples:]
    modelled = model_codes[-samples:]
    difference = measured - modelled
    differing = int(np.count_nonzero(difference))
    difference_rms = float(np.sqrt(np.mean(difference ** 2)))
    print("\n".join(parameter_figures(parameters)))
    print(f"codes_differing = {differing}")
    print(f"code_difference_rms = {difference_rms:.4f}")
    print(f"sine_cpu_s = {sine_cpu:.0f}")
    print(f"blocks_cpu_s = {blocks_cpu:.0f}")

    # in-band spectra side by side
    if short:
        say(f"{samples} samples hold less than one period of the sine, so the spectrum is not measured; "
            f"the record needs {PERIOD_SAMPLES}")
        rows = []
        named = None
    else:
        cycles = samples // PERIOD_SAMPLES
        transistor = inband(measured, cycles)
        model = inband(modelled, cycles)
        rows = table(transistor, model, samples)
        named = excesses(transistor, model)
        print(f"sndr_transistors_db = {transistor.sndr_db:.3f}")
        print(f"sndr_model_db = {model.sndr_db:.3f}")
        print(f"noise_transistors_dbfs = {transistor.noise_dbfs:.3f}")
        print(f"noise_model_dbfs = {model.noise_dbfs:.3f}")
        for row in rows:
            say(row)
        if named:
            for name, above in named:
                say(f"the transistors lie {above:.2f} dB above the model in {name}")
        else:
            say(f"no in-band bin of the transistors lies more than {EXCESS_DB:.0f} dB above the model")

    # write the table
    netlist = where.netlist.read_text()
    view = ("nscore from its extracted layout (capacitance only), the sampler, both CDAC sides and the "
            "SR latch from their schematics" if flattened(netlist) else "every block from its schematic")
    run_name = (f"`signoff sim agreement/agreement.toml record --corner {where.corner} -D samples={samples}`, "
                f"at {commit()}, run folder {where.folder.relative_to(ROOT) if ROOT in where.folder.parents else where.folder}")
    title = "Agreement of the whole converter with the model on a coherent sine"
    body = [f"# {title}", "",
            f"Generated by agreement/record.py in {run_name}. The transistors are the whole converter at "
            f"{where.corner}, with {view}. The model is model.loop.run with its noise off, on the inputs that "
            "the transistors sampled, with a, g, the offset and the weights from the integrator and cdac "
            f"benches at the same corner ({', '.join(parameter_figures(parameters))}).", "",
            f"The sine is at 7.8125 kHz and -1 dBFS, one cycle in {PERIOD_SAMPLES} samples at 2 MS/s. The run "
            f"converted {codes.size} samples, and the last {samples} make the record after the reset and "
            f"{WARM_UP_SAMPLES} warm-up samples. The deck takes its tolerance options and time step from "
            "ns_sine.sp:", "", "```", *[line for line in text.splitlines()
                                       if re.match(r"^\.(options?|tran)\b", line, re.I)], "```", "",
            f"{samples - differing} of {samples} codes are equal, and the codes differ by "
            f"{difference_rms:.3f} LSB rms. The sine took {sine_cpu / 60:.1f} CPU minutes and the block "
            f"benches {blocks_cpu / 60:.1f}.", ""]
    if short:
        body += [f"This run of {samples} samples checks the tooling only. It holds less than one period of "
                 "the sine, so its spectrum was not measured.", ""]
    else:
        body += [f"One-sided power per bin against a full-scale sine, with no window because the sine is "
                 f"coherent, from DC (left out) to 31.25 kHz. Noise and distortion in band are every bin but "
                 "DC and the signal's.", ""] + rows + [""]
        if named:
            body += ["The transistors lie above the model by more than "
                     f"{EXCESS_DB:.0f} dB in " + ", and in ".join(f"{name} ({above:.2f} dB)" for name, above in named)
                     + ".", ""]
        else:
            body += [f"No in-band bin of the transistors lies more than {EXCESS_DB:.0f} dB above the model.", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(body))
    say(f"wrote {path}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ExtractionError, ValueError) as error:
        sys.exit(f"agreement record: {error}")
