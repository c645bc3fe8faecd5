"""Bench measurements."""
import numpy as np

from model.transfer import ideal_code, ideal_level

BLOCK = 8


def block_averages(values, block=BLOCK):
    """Averages of consecutive non-overlapping blocks; a partial block is an error."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("block_averages needs a non-empty list of values")
    if values.size % block:
        raise ValueError(f"{values.size} values do not fill blocks of {block}")
    if not np.all(np.isfinite(values)):
        raise ValueError("block_averages got a value that is not finite")
    return values.reshape(-1, block).mean(axis=1)


def sine_error_rms(codes, inputs, block=BLOCK):
    """Rms of block-averaged codes against the block-averaged ideal level."""
    codes = np.asarray(codes, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    if codes.shape != inputs.shape:
        raise ValueError(f"{codes.size} codes against {inputs.size} inputs")
    error = block_averages(codes, block) - block_averages(ideal_level(inputs), block)
    return float(np.sqrt(np.mean(error ** 2)))


def offset_removed(errors):
    """Mean offset of a set of code errors, and the worst error left after removing it."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2:
        raise ValueError("offset removal needs at least two errors")
    offset = float(errors.mean())
    return offset, float(np.max(np.abs(errors - offset)))


def dc_error(codes_per_input, inputs):
    """Offset and worst error of block-averaged codes at DC inputs (noise-shaping mode)."""
    if len(codes_per_input) != len(inputs):
        raise ValueError(f"{len(codes_per_input)} code sets against {len(inputs)} inputs")
    errors = [np.mean(block_averages(codes)) - ideal_level(vd)
              for codes, vd in zip(codes_per_input, inputs)]
    return offset_removed(errors)


def testmode_error(codes, inputs):
    """Offset and worst error of single conversions against the ideal code."""
    codes = np.asarray(codes)
    inputs = np.asarray(inputs, dtype=float)
    if codes.shape != inputs.shape:
        raise ValueError(f"{codes.size} codes against {inputs.size} inputs")
    return offset_removed(codes - ideal_code(inputs))
