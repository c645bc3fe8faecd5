"""Model bench: block figures from ngspice, then the SNDR of the loop model."""
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.extract import (ExtractionError, block_figures, block_parameters, figures,  # noqa: E402
                           integrated_noise, parameter_figures, setting, simulate, spectrum)

NOISE_DECK = ROOT / "benches" / "comparator_noise.sp"
# the reset devices hold the pairs' drains this far below the supply at the noise bias
DRAIN_DROP = 0.25
SWEEP_POINTS = 400
SWEEP_ROUNDS = 3

TIME_CONTROL = """.control
tran 5p 10n
let cm = (v(xcore.xcomp.xp) + v(xcore.xcomp.xn)) / 2
let supply = v(vdda)[0]
let edge = supply / 2
let fallen = supply - 0.5
let t_clock = 1e30
let t_fallen = 1e30
meas tran t_clock when v(comp_clk)=$&edge rise=1
meas tran t_fallen when cm=$&fallen fall=1 td=5n
if t_clock gt 1e29 or t_fallen gt 1e29
  echo comparator noise: the integration time measure failed
  quit 1
end
let integration_ns = (t_fallen - t_clock) * 1e9
print integration_ns
.endc
"""

SWEEP_CONTROL = """.control
alterparam clock_level = {clock}
reset
dc {source} {low} {high} {step}
let reading = {reading}
print reading
.endc
"""

DENSITY_CONTROL = """.control
alterparam clock_level = {clock}
reset
op
let drain_v = v(xcore.xcomp.xp)
let other_drain_v = v(xcore.xcomp.xn)
print drain_v other_drain_v
noise v(xcore.xcomp.xp,xcore.xcomp.xn) vdiff dec 20 1meg 20g
setplot noise1
print frequency inoise_spectrum
.endc
"""


def with_control(deck, control):
    if not deck.rstrip().endswith(".end"):
        raise ExtractionError("the noise deck must end with .end")
    return deck.rstrip()[:-len(".end")] + control + ".end\n"


def sweep_rows(text, name):
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].isdigit():
            try:
                rows.append((float(fields[1]), float(fields[2])))
            except ValueError:
                raise ExtractionError(f"{name}: unparsed sweep row {line!r}") from None
    if len(rows) < SWEEP_POINTS // 2:
        raise ExtractionError(f"{name}: {len(rows)} sweep rows printed")
    return rows


def crossing(deck, where, name, source, span, reading, target, clock):
    """Sweep one source, narrowing round by round, to where a reading falls through target."""
    low, high = span
    for round_number in range(SWEEP_ROUNDS):
        run = f"{name}{round_number}"
        control = SWEEP_CONTROL.format(clock=clock, source=source, low=low, high=high,
                                       step=(high - low) / SWEEP_POINTS, reading=reading)
        rows = sweep_rows(simulate(run, with_control(deck, control), where), run)
        for (level1, value1), (level2, value2) in zip(rows, rows[1:]):
            if (value1 - target) * (value2 - target) <= 0:
                low, high = level1, level2
                break
        else:
            raise ExtractionError(f"{run}: the {source} sweep never brings {reading} to {target:.4g}")
    return (low + high) / 2


def nominal(where):
    """The same corner with mismatch off, for the noise estimate.

    The static bias sits on the latch's balance, where the mismatch of a sample tips the drains
    apart, so the estimate is made with nominal devices at every sample.
    """
    text = where.header.read_text()
    if text.count(".param MC_MM_SWITCH=") != 1:
        raise ExtractionError(f"{where.header} does not set MC_MM_SWITCH once")
    header = where.folder / "nominal_header.spice"
    header.write_text(re.sub(r"\.param MC_MM_SWITCH=\S+", ".param MC_MM_SWITCH=0", text))
    return replace(where, header=header)


def comparator_noise(where, supply):
    """Input-referred rms noise per decision, an estimate from .noise."""
    deck = NOISE_DECK.read_text()
    time = figures(simulate("noise_time", with_control(deck, TIME_CONTROL), where), ["integration_ns"],
                   "noise_time")["integration_ns"]

    # bias the drains below the supply by a static clock level
    target = supply - DRAIN_DROP
    clock = crossing(deck, where, "noise_clock", "vclk", (0, supply), "v(xcore.xcomp.xp)", target, 0)

    log = simulate("noise_density", with_control(deck, DENSITY_CONTROL.format(clock=clock)),
                   where)
    drains = figures(log, ["drain_v", "other_drain_v"], "noise_density")
    for value in drains.values():
        if abs(value - target) > 0.05:
            raise ExtractionError(f"noise_density: a drain sits at {value:.3f} V, not {target:.3f} V")
    rows = spectrum(log, "noise_density")
    return integrated_noise(rows, time * 1e-9), time, rows


def main():
    where = setting()
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not supply > 0:
        raise ExtractionError("SIGNOFF_VDD is not a positive number")

    loop, cdac = block_figures(where)
    noise, time, rows = comparator_noise(nominal(where), supply)

    from model.converter import sndr_db
    from model.parameters import format_parameters

    parameters = block_parameters(loop, cdac, noise, where.temperature)
    seed = os.environ.get("SIGNOFF_SEED", "")
    label = f"model bench at {where.corner}" + (f", mismatch sample {seed}" if seed else ", nominal devices")
    (where.folder / "parameters.toml").write_text(format_parameters(parameters, label))

    print(f"model bench: comparator noise estimate from .noise, {1e6 * rows[0][1]:.3g} uV/rtHz at "
          f"{rows[0][0]:.3g} Hz, integrated over {time:.3f} ns", flush=True)
    print("\n".join(parameter_figures(parameters)))
    print(f"comparator_noise_mv = {1000 * noise:.4f}")
    print(f"integration_ns = {time:.4f}")
    for bit in range(8):
        print(f"weight{bit}_units = {cdac[f'd{bit}_units']:.5f}")
    print(f"dummy_units = {cdac['dummy_units']:.5f}")
    print("model bench: simulating the loop, 65,536 samples", flush=True)
    print(f"sndr_db = {sndr_db(parameters):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ExtractionError, ValueError) as error:
        sys.exit(f"model bench: {error}")
