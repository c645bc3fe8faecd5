"""Converter figures from the model."""
from model.loop import run
from model.spectrum import LEVEL_DBFS, RECORD, SINE_CYCLES, measure_sndr, sine


def sine_run(parameters, level_dbfs=LEVEL_DBFS, noise=True, length=RECORD, cycles=SINE_CYCLES):
    """Loop run on a coherent in-band sine and the spectrum of its codes."""
    conversion = run(parameters, sine(level_dbfs, cycles, length), noise=noise)
    return conversion, measure_sndr(conversion.codes, signal_bin=cycles)


def sndr_db(parameters, level_dbfs=LEVEL_DBFS, noise=True):
    """SNDR over the band of a 65,536-sample sine at -1 dBFS."""
    return sine_run(parameters, level_dbfs, noise)[1].sndr_db
