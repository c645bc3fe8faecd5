"""Codes from simulated waveforms."""
from pathlib import Path

import numpy as np

from model.transfer import BITS, CLOCK_PERIOD, SAMPLE_TO_VALID

CODE_COLUMNS = [f"v(code{bit})" for bit in range(BITS - 1, -1, -1)]
INPUT_COLUMNS = ["v(sinp)", "v(sinn)"]


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path} holds no data")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names but rows of another width")
    return {name: data[:, column] for column, name in enumerate(names)}


def conversions(table, threshold=0.9):
    """Code and differential source input of every conversion that valid marks."""
    missing = [name for name in ["time", "v(valid)"] + CODE_COLUMNS + INPUT_COLUMNS
               if name not in table]
    if missing:
        raise ValueError(f"waveform lacks {', '.join(missing)}")
    time = table["time"]
    valid = table["v(valid)"] > threshold
    rises = np.flatnonzero(~valid[:-1] & valid[1:]) + 1
    if rises.size == 0:
        raise ValueError("valid never rose")

    codes, inputs = [], []
    weights = 2 ** np.arange(BITS - 1, -1, -1)
    differential = table["v(sinp)"] - table["v(sinn)"]
    for rise in rises:
        # read the code half a cycle into valid
        middle = time[rise] + CLOCK_PERIOD / 2
        if middle > time[-1]:
            break
        bits = [np.interp(middle, time, table[name]) > threshold for name in CODE_COLUMNS]
        codes.append(int(np.dot(bits, weights)))
        inputs.append(float(np.interp(time[rise] - SAMPLE_TO_VALID, time, differential)))
    return np.array(codes), np.array(inputs)


def segments(inputs, tolerance=1e-3):
    """Index ranges over which the input stays at one level."""
    inputs = np.asarray(inputs, dtype=float)
    edges = [0] + [i for i in range(1, inputs.size)
                   if abs(inputs[i] - inputs[i - 1]) > tolerance] + [inputs.size]
    return [(start, stop) for start, stop in zip(edges[:-1], edges[1:])]
