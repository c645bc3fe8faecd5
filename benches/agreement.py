"""Agreement bench: the whole converter against the model with its noise off."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.extract import (ExtractionError, block_figures, block_parameters, parameter_figures,  # noqa: E402
                           setting, simulate)
from model.measure import BLOCK, block_averages  # noqa: E402
from model.waveform import conversions, read_table  # noqa: E402

SINE_DECK = ROOT / "benches" / "ns_sine.sp"
SINE_SAMPLES = 40


def main():
    where = setting()

    # transistor codes of the in-band sine
    simulate("ns_sine", SINE_DECK.read_text(), where)
    try:
        codes, inputs = conversions(read_table(where.folder / "codes.txt"))
    except ValueError as error:
        raise ExtractionError(f"ns_sine: {error}") from None
    if codes.size < SINE_SAMPLES:
        raise ExtractionError(f"ns_sine: {codes.size} conversions, {SINE_SAMPLES} needed")
    print(f"agreement bench: {codes.size} conversions of the whole converter read", flush=True)

    # a, g, offset and the weights from the block benches
    loop, cdac = block_figures(where)
    parameters = block_parameters(loop, cdac, 0.0, where.temperature)

    from model.loop import run

    # the model converts every sampled input from reset, as the transistors did
    model_codes = run(parameters, inputs, noise=False).codes
    measured = block_averages(codes[-SINE_SAMPLES:], BLOCK)
    modelled = block_averages(model_codes[-SINE_SAMPLES:], BLOCK)
    difference = measured - modelled
    print("agreement bench: transistor averages " + " ".join(f"{value:.3f}" for value in measured), file=sys.stderr)
    print("agreement bench: model averages " + " ".join(f"{value:.3f}" for value in modelled), file=sys.stderr)
    print("\n".join(parameter_figures(parameters)))
    print(f"error_lsb_rms = {float(np.sqrt(np.mean(difference ** 2))):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ExtractionError, ValueError) as error:
        sys.exit(f"agreement bench: {error}")
