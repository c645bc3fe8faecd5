"""Model bench: block figures from ngspice, then the SNDR of the loop model."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.comparator import comparator_noise as estimate, nominal  # noqa: E402
from model.extract import (ExtractionError, block_figures, block_parameters, parameter_figures,  # noqa: E402
                           setting)

NOISE_DECK = ROOT / "benches" / "comparator_noise.sp"


def comparator_noise(where, supply):
    """Input-referred rms noise per decision, an estimate from .noise at the integration bias."""
    return estimate(NOISE_DECK.read_text(), where, supply,
                    report=lambda line: print(f"model bench: {line}", flush=True))


def main():
    where = setting()
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not supply > 0:
        raise ExtractionError("SIGNOFF_VDD is not a positive number")

    loop, cdac = block_figures(where)
    comparator = comparator_noise(nominal(where), supply)
    bias, rows = comparator.transient, comparator.rows

    from model.converter import sndr_db
    from model.parameters import format_parameters

    parameters = block_parameters(loop, cdac, comparator.noise, where.temperature)
    seed = os.environ.get("SIGNOFF_SEED", "")
    label = f"model bench at {where.corner}" + (f", mismatch sample {seed}" if seed else ", nominal devices")
    (where.folder / "parameters.toml").write_text(format_parameters(parameters, label))

    print(f"model bench: comparator noise estimate from .noise, {1e9 * rows[len(rows) // 2][1]:.3g} nV/rtHz at "
          f"{rows[len(rows) // 2][0]:.3g} Hz, integrated over a {bias['window_ns']:.3f} ns gm window", flush=True)
    print("\n".join(parameter_figures(parameters)))
    print(f"comparator_noise_mv = {1000 * comparator.noise:.4f}")
    print(f"integration_ns = {bias['integration_ns']:.4f}")
    print(f"noise_window_ns = {bias['window_ns']:.4f}")
    print(f"noise_tail_ua = {bias['tail_ua']:.3f}")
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
