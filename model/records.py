"""Long model records."""
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from model.converter import sine_run
from model.linearity import static_linearity
from model.loop import COMPARATOR_SEED, SAMPLING_SEED, SHARING_SEED
from model.ntf import measure_ntf
from model.parameters import Parameters, read_parameters
from model.spectrum import RECORD, SINE_CYCLES
from model.transfer import CODES

LEVELS_DBFS = sorted(set(range(-60, 1, 3)) | {-1})
GAINS = [8 + 0.5 * step for step in range(21)]
CARRY_STEP = 16


def report(text):
    print(text, file=sys.stderr, flush=True)


def sndr_level_rows(parameters, levels=LEVELS_DBFS):
    rows = []
    for level in levels:
        sndr = sine_run(parameters, level, noise=True)[1].sndr_db
        quiet = sine_run(parameters, level, noise=False)[1].sndr_db
        report(f"sndr_level: {level:+.0f} dBFS gives {sndr:.2f} dB, {quiet:.2f} dB with noise off")
        rows.append({"level": level, "sndr": sndr, "sndr_quiet": quiet})
    return rows


def sndr_gain_rows(parameters, gains=GAINS):
    rows = []
    for gain in gains:
        row = {"g": gain, "sndr": None, "sndr_quiet": None, "zero": None, "inband_gain": None,
               "peak": None}
        if gain >= parameters.stability_limit:
            report(f"sndr_gain: g = {gain} is at or above the stability limit, not run")
            rows.append(row)
            continue
        point = parameters.replace(g=gain)
        quiet_run, quiet = sine_run(point, noise=False)
        transfer = measure_ntf(quiet_run)
        row.update(sndr=sine_run(point, noise=True)[1].sndr_db, sndr_quiet=quiet.sndr_db,
                   zero=transfer.zero, inband_gain=transfer.inband_gain, peak=point.ntf_peak)
        report(f"sndr_gain: g = {gain} gives {row['sndr']:.2f} dB, {row['sndr_quiet']:.2f} dB "
               f"with noise off, zero {transfer.zero:.4f}")
        rows.append(row)
    return rows


def number(value, digits):
    return "not run" if value is None else f"{value:.{digits}f}"


def sndr_level_text(rows):
    lines = ["| Input (dBFS) | SNDR (dB) | SNDR, noise off (dB) |", "|---:|---:|---:|"]
    for row in rows:
        lines.append(f"| {row['level']:.0f} | {row['sndr']:.2f} | {row['sndr_quiet']:.2f} |")
    best = max(rows, key=lambda row: row["sndr"])
    return ("SNDR over 31.25 kHz of a coherent sine against its level. "
            f"The highest SNDR is {best['sndr']:.2f} dB at {best['level']:.0f} dBFS.\n\n"
            + "\n".join(lines) + "\n")


def sndr_gain_text(rows, parameters):
    lines = ["| g | NTF peak | Fitted zero | Fitted in-band gain | 1/(1 + g) | SNDR (dB) "
             "| SNDR, noise off (dB) |",
             "|---:|---:|---:|---:|---:|---:|---:|"]
    for row in rows:
        lines.append(f"| {row['g']:.1f} | {number(row['peak'], 2)} | {number(row['zero'], 4)} "
                     f"| {number(row['inband_gain'], 4)} | {1 / (1 + row['g']):.4f} "
                     f"| {number(row['sndr'], 2)} | {number(row['sndr_quiet'], 2)} |")
    skipped = [row["g"] for row in rows if row["sndr"] is None]
    note = ""
    if skipped:
        note = (f"\nThe points at g = {', '.join(f'{gain:.1f}' for gain in skipped)} were not run, "
                f"because they lie at or above the stability limit 2/a - 1 = "
                f"{parameters.stability_limit:.2f}.\n")
    return (f"SNDR over 31.25 kHz at -1 dBFS against the integrator gain, with a = {parameters.a:.4g}. "
            "The NTF peak is its magnitude at half the sample rate, and the zero and in-band gain "
            "are fitted from the run with its noise off.\n\n" + "\n".join(lines) + "\n" + note)


def linearity_text(result, parameters):
    unit = 256 / (sum(parameters.weights) + parameters.dummy)
    weight_lines = ["| Bit | Weight (units) | Weight (LSB) | Error against binary (LSB) |",
                    "|---|---:|---:|---:|"]
    names = [f"b{bit}" for bit in range(7, -1, -1)] + ["dummy"]
    ideals = [2 ** bit for bit in range(7, -1, -1)] + [1]
    for name, weight, ideal in zip(names, list(parameters.weights) + [parameters.dummy], ideals):
        weight_lines.append(f"| {name} | {weight:.4f} | {weight * unit:.4f} | {weight * unit - ideal:+.4f} |")

    carry_lines = ["| Code | Transition (LSB) | DNL of the code below (LSB) | INL (LSB) |",
                   "|---:|---:|---:|---:|"]
    for code in range(CARRY_STEP, 256, CARRY_STEP):
        carry_lines.append(f"| {code} | {result.transitions[code]:.4f} | {result.dnl[code - 1]:+.4f} "
                           f"| {result.inl[code]:+.4f} |")

    missing = ", ".join(str(code) for code in result.missing_codes) or "none"
    summary = ["| Figure | Value |", "|---|---:|",
               f"| Worst DNL (LSB) | {result.worst_dnl:.4f} |",
               f"| Worst INL (LSB) | {result.worst_inl:.4f} |",
               f"| Missing codes | {missing} |"]
    return ("Static transfer of the plain SAR (test mode) with the CDAC weights of the parameters, "
            "against the ideal code floor(128 + vd/LSB). The weights are scaled so that their sum "
            "spans full scale, because the references set it. In noise-shaping mode the loop drives "
            "the CDAC level towards the input, so while no code is missing each code's unshaped "
            "error is its INL with the sign reversed.\n\n"
            + "\n".join(summary) + "\n\n" + "\n".join(weight_lines) + "\n\n"
            "Transitions at the major carries:\n\n" + "\n".join(carry_lines) + "\n")


def spectrum_data(parameters):
    conversion, measured = sine_run(parameters, noise=True)
    quiet_run, quiet = sine_run(parameters, noise=False)
    transfer = measure_ntf(quiet_run)
    report(f"spectrum: {measured.sndr_db:.2f} dB, {quiet.sndr_db:.2f} dB with noise off")
    return {"spectrum": measured, "quiet": quiet, "transfer": transfer, "parameters": parameters}


def spectrum_text(data):
    measured, quiet, transfer = data["spectrum"], data["quiet"], data["transfer"]
    signal_dbfs = 10 * np.log10(measured.signal_power / ((CODES / 2) ** 2 / 2))
    noise_dbfs = 10 * np.log10(measured.noise_power / ((CODES / 2) ** 2 / 2))
    lines = ["| Figure | Value |", "|---|---:|",
             f"| SNDR over 31.25 kHz (dB) | {measured.sndr_db:.2f} |",
             f"| SNDR with noise off (dB) | {quiet.sndr_db:.2f} |",
             f"| Signal (dBFS) | {signal_dbfs:.2f} |",
             f"| Noise and distortion in band (dBFS) | {noise_dbfs:.2f} |",
             f"| Fitted NTF zero | {transfer.zero:.4f} |",
             f"| Fitted NTF pole | {transfer.pole:.4f} |",
             f"| Fitted in-band gain | {transfer.inband_gain:.4f} |"]
    return ("Output spectrum of the -1 dBFS sine, one-sided power per bin against a full-scale sine. "
            "The NTF is fitted from the same run with its noise off.\n\n" + "\n".join(lines) + "\n")


def ntf_data(parameters):
    transfer = measure_ntf(sine_run(parameters, noise=False)[0])
    return {"transfer": transfer, "parameters": parameters}


def ntf_text(data):
    transfer, parameters = data["transfer"], data["parameters"]
    zero = 1 - parameters.a
    pole = zero - parameters.g * parameters.a
    lines = ["| Figure | From a and g | Fitted from the run |", "|---|---:|---:|",
             f"| Zero | {zero:.4f} | {transfer.zero:.4f} |",
             f"| Pole | {pole:.4f} | {transfer.pole:.4f} |",
             f"| In-band gain | {(1 - zero) / (1 - pole):.4f} | {transfer.inband_gain:.4f} |",
             f"| Peak at half the sample rate | {(1 + zero) / (1 + pole):.3f} | "
             f"{(1 + transfer.zero) / (1 + transfer.pole):.3f} |"]
    return ("Noise transfer function (1 - zero z^-1)/(1 - pole z^-1), with zero = 1 - a and "
            "pole = (1 - a) - g a, against the first-order fit of a noise-free run.\n\n"
            + "\n".join(lines) + "\n")


def budget_data(parameters):
    rows = []
    full_scale_power = (CODES / 2) ** 2 / 2
    for label, noise in (("Quantization and weight error (noise off)", False),
                         ("Sampling kT/C, both sides", ["sampling"]),
                         ("Charge sharing onto C2 and C3, both sides", ["sharing"]),
                         ("Comparator noise per decision", ["comparator"]),
                         ("All sources", True)):
        measured = sine_run(parameters, noise=noise)[1]
        rows.append({"source": label, "sndr": measured.sndr_db,
                     "noise_dbfs": 10 * np.log10(measured.noise_power / full_scale_power)})
        report(f"budget: {label}, {measured.sndr_db:.2f} dB")
    return rows


def budget_text(rows):
    lines = ["| Sources in the run | In-band noise and distortion (dBFS) | SNDR (dB) |", "|---|---:|---:|"]
    for row in rows:
        lines.append(f"| {row['source']} | {row['noise_dbfs']:.2f} | {row['sndr']:.2f} |")
    return ("SNDR over 31.25 kHz at -1 dBFS with one noise source at a time on top of the quantization "
            "and weight error, which every run holds.\n\n" + "\n".join(lines) + "\n")


def commit():
    """The commit that the record was made at, marked when model/ differs from it."""
    folder = Path(__file__).resolve().parent
    try:
        described = subprocess.run(["git", "describe", "--always"], capture_output=True, text=True,
                                   cwd=folder, timeout=30)
        changes = subprocess.run(["git", "status", "--porcelain", "--", "."], capture_output=True,
                                 text=True, cwd=folder, timeout=30)
    except (OSError, subprocess.SubprocessError):
        return "an unknown commit"
    if described.returncode != 0 or changes.returncode != 0:
        return "an unknown commit"
    text = f"commit {described.stdout.strip()}"
    return text + " with uncommitted changes in model/" if changes.stdout.strip() else text


def provenance(name, source, parameters, arguments):
    command = "python3 -m model.records " + " ".join(arguments)
    lines = [f"These figures come from the model, not from the schematic or an extracted layout. "
             f"They were made by `{command}` at {commit()}.",
             "",
             source,
             "",
             f"Parameters: a = {parameters.a:.4g}, g = {parameters.g:.4g}, "
             f"C1 = {parameters.c1 * 1e15:.1f} fF, C2 = {parameters.c2 * 1e15:.1f} fF, "
             f"C3 = {parameters.c3 * 1e15:.1f} fF, top-plate gain {parameters.top_plate_gain:.4g}, "
             f"comparator noise {parameters.comparator_noise * 1e3:.3g} mV rms (an estimate), "
             f"offset {parameters.offset * 1e3:.3g} mV, {parameters.temperature:.4g} C."]
    if name not in ("linearity", "ntf"):
        lines += ["", f"Each point is a {RECORD}-sample record of a sine of {SINE_CYCLES} cycles at 2 MS/s, "
                      "windowed by the 7-term Blackman-Harris window, with noise seeds "
                      f"{SAMPLING_SEED} (sampling), {SHARING_SEED} (sharing) and "
                      f"{COMPARATOR_SEED} (comparator)."]
    return "\n".join(lines) + "\n"


RECORDS = ["sndr_level", "sndr_gain", "linearity", "spectrum", "ntf", "budget"]


def make(name, parameters, source, output, arguments):
    """Compute one record, write its table, then its plot."""
    report(f"{name}: computing")
    if name == "sndr_level":
        data = sndr_level_rows(parameters)
        body = sndr_level_text(data)
    elif name == "sndr_gain":
        data = sndr_gain_rows(parameters)
        body = sndr_gain_text(data, parameters)
    elif name == "spectrum":
        data = spectrum_data(parameters)
        body = spectrum_text(data)
    elif name == "ntf":
        data = ntf_data(parameters)
        body = ntf_text(data)
    elif name == "budget":
        data = budget_data(parameters)
        body = budget_text(data)
    else:
        data = static_linearity(parameters)
        body = linearity_text(data, parameters)

    table = output / f"{name}.md"
    title = {"sndr_level": "SNDR against input level", "sndr_gain": "SNDR against integrator gain",
             "linearity": "Static linearity of the CDAC weights", "spectrum": "Output spectrum",
             "ntf": "Noise transfer function", "budget": "Noise budget"}[name]
    figure = "" if name == "budget" else f"\n![{title}]({name}.png)\n"
    table.write_text(f"# {title}\n\n{provenance(name, source, parameters, arguments)}\n{body}{figure}")
    report(f"{name}: wrote {table}")

    # Plot last, so a missing plotting package still leaves the table.
    if name == "budget":
        return
    try:
        from model import plots
    except ImportError as error:
        raise SystemExit(f"records: {table} was written, but the plot needs matplotlib ({error})")
    getattr(plots, name)(data, output / f"{name}.png")
    report(f"{name}: wrote {output / f'{name}.png'}")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m model.records",
                                     description="Write a long model record as a table and a plot.")
    parser.add_argument("name", choices=RECORDS + ["all"])
    parser.add_argument("--output", required=True, type=Path, help="folder for the tables and plots")
    parser.add_argument("--parameters", type=Path, help="TOML parameters file; the ideal design if left out")
    options = parser.parse_args(arguments)

    # read the parameters before anything is written
    if options.parameters is None:
        parameters = Parameters.ideal()
        source = ("No parameters file was given, so the record uses the ideal design: binary weights, "
                  "C1 = 16 C0, C2 = C1/8, C3 = 9 C2, a = 0.1, g = 13.3 and 4.6 mV of comparator noise.")
    else:
        try:
            parameters, label = read_parameters(options.parameters)
        except ValueError as error:
            raise SystemExit(f"records: {error}")
        source = f"The parameters were read from {options.parameters}" + (f" ({label})." if label else ".")
    report(source)

    options.output.mkdir(parents=True, exist_ok=True)
    for name in RECORDS if options.name == "all" else [options.name]:
        make(name, parameters, source, options.output, arguments)


if __name__ == "__main__":
    main(sys.argv[1:])
