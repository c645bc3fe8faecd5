"""Converter transfer."""
import numpy as np

BITS = 8
CODES = 2 ** BITS
VREFP = 1.35
VREFN = 0.45

# differential full scale is twice the reference span
FULL_SCALE = 2.0 * (VREFP - VREFN)
LSB = FULL_SCALE / CODES


def ideal_level(vd, lsb=LSB):
    """Continuous code of a differential input: zero sits on the 127/128 threshold."""
    if lsb <= 0:
        raise ValueError(f"LSB must be positive, got {lsb}")
    return CODES / 2 + np.asarray(vd, dtype=float) / lsb


def ideal_code(vd, lsb=LSB):
    """Output code of an ideal converter with the same transfer."""
    return np.clip(np.floor(ideal_level(vd, lsb)), 0, CODES - 1).astype(int)

# conversion frame
CLOCK_PERIOD = 50e-9
FRAME_CYCLES = 10
FRAME = FRAME_CYCLES * CLOCK_PERIOD

# valid rises at the start of N, eight bit cycles after the sampling edge
SAMPLE_TO_VALID = 8 * CLOCK_PERIOD
