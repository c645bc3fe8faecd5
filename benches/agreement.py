"""Agreement bench: the whole converter against the model with its noise off."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.extract import ExtractionError, figures, setting, simulate  # noqa: E402
from model.measure import BLOCK, block_averages  # noqa: E402
from model.waveform import conversions, read_table  # noqa: E402

SINE_DECK = ROOT / "benches" / "ns_sine.sp"
INTEGRATOR_DECK = ROOT / "benches" / "integrator.sp"
CDAC_DECK = ROOT / "benches" / "cdac.sp"
SINE_SAMPLES = 40
IDEAL_LSB_STEP_MV = 1000 * 0.9 / 256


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
    loop = figures(simulate("integrator", INTEGRATOR_DECK.read_text(), where),
                   ["gain", "ntf_zero", "offset_mv"], "integrator")
    names = ["dummy_units", "lsb_step_mv"] + [f"d{bit}_units" for bit in range(8)]
    cdac = figures(simulate("cdac", CDAC_DECK.read_text(), where), names, "cdac")

    from model.loop import run
    from model.parameters import Parameters, UNIT_CAPACITANCE

    c1 = 16 * UNIT_CAPACITANCE
    c2 = c1 / 8
    a = 1 - loop["ntf_zero"]
    parameters = Parameters(
        a=a, g=loop["gain"],
        weights=tuple(cdac[f"d{bit}_units"] for bit in range(7, -1, -1)),
        dummy=cdac["dummy_units"], c1=c1, c2=c2, c3=c2 * (1 - a) / a,
        top_plate_gain=cdac["lsb_step_mv"] / IDEAL_LSB_STEP_MV,
        comparator_noise=0.0, offset=loop["offset_mv"] / 1000, temperature=where.temperature)

    # the model converts every sampled input from reset, as the transistors did
    model_codes = run(parameters, inputs, noise=False).codes
    measured = block_averages(codes[-SINE_SAMPLES:], BLOCK)
    modelled = block_averages(model_codes[-SINE_SAMPLES:], BLOCK)
    difference = measured - modelled
    print("agreement bench: transistor averages " + " ".join(f"{value:.3f}" for value in measured), file=sys.stderr)
    print("agreement bench: model averages " + " ".join(f"{value:.3f}" for value in modelled), file=sys.stderr)
    print(f"a = {parameters.a:.5f}")
    print(f"g = {parameters.g:.4f}")
    print(f"offset_mv = {loop['offset_mv']:.3f}")
    print(f"top_plate_gain = {parameters.top_plate_gain:.5f}")
    print(f"error_lsb_rms = {float(np.sqrt(np.mean(difference ** 2))):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ExtractionError, ValueError) as error:
        sys.exit(f"agreement bench: {error}")
