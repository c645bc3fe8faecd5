"""Waveform case writer."""
# Writes waveform_three.txt: three frames whose valid pulses carry codes 200, 17 and 128
# for differential inputs 0.3, -0.5 and 0 V, in the form of ngspice's wrdata.
from pathlib import Path

CODES = [200, 17, 128]
INPUTS = [0.3, -0.5, 0.0]
STEP = 5e-9
FRAME = 500e-9
VALID_START = 450e-9


def rows():
    for index in range(320):
        time = index * STEP
        frame = min(int(time // FRAME), len(CODES) - 1)
        in_valid = time - frame * FRAME >= VALID_START
        code = CODES[frame] if in_valid else (CODES[frame - 1] if frame else 0)
        bits = [1.8 * ((code >> bit) & 1) for bit in range(7, -1, -1)]
        differential = INPUTS[frame]
        yield [time] + bits + [1.8 if in_valid else 0.0, 0.9 + differential / 2, 0.9 - differential / 2]


def main():
    names = ["time"] + [f"v(code{bit})" for bit in range(7, -1, -1)] + ["v(valid)", "v(sinp)", "v(sinn)"]
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows()]
    Path(__file__).with_name("waveform_three.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
