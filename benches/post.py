"""Whole-converter bench figures."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from model.measure import BLOCK, dc_error, sine_error_rms, testmode_error  # noqa: E402
from model.waveform import conversions, read_table, segments  # noqa: E402

SINE_SAMPLES = 40
DC_LEVELS = 2
TESTMODE_INPUTS = 8


def levels(codes, inputs, count, keep):
    """Last `keep` codes at each of `count` input levels."""
    spans = [span for span in segments(inputs) if span[1] - span[0] >= keep]
    if len(spans) != count:
        raise ValueError(f"found {len(spans)} input levels with {keep} conversions, expected {count}")
    return [codes[stop - keep:stop] for _, stop in spans], [inputs[stop - 1] for _, stop in spans]


def ns_sine(codes, inputs):
    if codes.size < SINE_SAMPLES:
        raise ValueError(f"{codes.size} conversions, {SINE_SAMPLES} needed")
    print(f"codes = {' '.join(str(code) for code in codes[-SINE_SAMPLES:])}", file=sys.stderr)
    return {"error_lsb_rms": sine_error_rms(codes[-SINE_SAMPLES:], inputs[-SINE_SAMPLES:])}


def ns_dc(codes, inputs):
    code_sets, dc_inputs = levels(codes, inputs, DC_LEVELS, BLOCK)
    offset, worst = dc_error(code_sets, dc_inputs)
    return {"error_lsb": worst, "offset_lsb": offset}


def testmode(codes, inputs):
    code_sets, dc_inputs = levels(codes, inputs, TESTMODE_INPUTS, 1)
    offset, worst = testmode_error(np.concatenate(code_sets), np.array(dc_inputs))
    return {"dc_error_lsb": worst, "offset_lsb": offset}


BENCHES = {"ns_sine": ns_sine, "ns_dc": ns_dc, "testmode": testmode}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: post.py {{{'|'.join(BENCHES)}}}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = read_table(folder / "codes.txt")
    codes, inputs = conversions(table)
    print(f"{argv[1]}: {codes.size} conversions read", file=sys.stderr)
    for name, value in BENCHES[argv[1]](codes, inputs).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ValueError as error:
        raise SystemExit(f"post.py: {error}")
