"""Whole-converter sine run at tt."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.measure import BLOCK, block_averages  # noqa: E402
from model.transfer import ideal_level  # noqa: E402
from model.waveform import conversions, read_table  # noqa: E402

SAMPLES = 40
RUN = ROOT / "build/signoff/colshape.sim.ns_sine/spec/ns_sine/tt"


def main():
    # simulate through signoff so the corner and the cells are the signed-off ones
    print("make sim: ns_sine at tt, whole converter on transistors", flush=True)
    result = subprocess.run(["signoff", "sim", "signoff/colshape.toml", "ns_sine", "--corner", "tt"],
                            cwd=ROOT)
    if result.returncode:
        raise SystemExit(f"make sim: signoff sim exited with {result.returncode}")

    codes, inputs = conversions(read_table(RUN / "codes.txt"))
    if codes.size < SAMPLES:
        raise SystemExit(f"make sim: {codes.size} conversions, {SAMPLES} needed")
    codes, inputs = codes[-SAMPLES:], inputs[-SAMPLES:]

    # print codes and block averages
    print("\nsample  input_mV  code  ideal")
    for index, (code, vd) in enumerate(zip(codes, inputs)):
        print(f"{index:6d}  {vd * 1e3:8.2f}  {code:4d}  {ideal_level(vd):6.2f}")
    print("\nblock  average_code  average_ideal  error_lsb")
    for index, (average, ideal) in enumerate(zip(block_averages(codes), block_averages(ideal_level(inputs)))):
        print(f"{index:5d}  {average:12.3f}  {ideal:13.3f}  {average - ideal:9.3f}")

    log = (RUN / "run.log").read_text()
    power = [line for line in log.splitlines() if line.strip().startswith("analog_power_uw")]
    if not power:
        raise SystemExit("make sim: the run printed no analog power")
    print(f"\n{power[-1].strip()} (schematic, tt, 2 MS/s, {BLOCK}-sample blocks above)")


if __name__ == "__main__":
    main()
