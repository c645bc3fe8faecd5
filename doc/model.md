# Behavioural model

The model in model/ converts a sequence of differential inputs one frame at a time, as the circuit does. Each frame samples the input with the kT/C noise of C1, runs the eight-bit search on the input plus the integrator's contribution, and shares the top-plate residue onto C2 and then C2 onto C3. The search decides against the CDAC's own weights, while the output code counts the bits with binary weights, so a weight error reaches the output unshaped. With a = C2/(C2 + C3) and g the pair ratio times the first-sharing loss C1/(C1 + C2), the noise transfer function is (1 - (1 - a) z^-1)/(1 - ((1 - a) - g a) z^-1), and the loop is stable for g below 2/a - 1.

All voltages are differential. The comparator's offset and noise are given at its main input, the top plates, and the top-plate gain refers them and the integrator to the converter input.

## Noise sources

Every source draws from its own named seed in model/loop.py, so a run is repeatable and switching one source off leaves the others unchanged. `noise=False` turns all of them off, which is how the agreement bench runs the model.

| Source | Name in `noise` | Where it enters | Variance per frame |
|---|---|---|---|
| Sampling | sampling | added to the sampled input | 2kT/C1, divided by the top-plate gain squared |
| Reset of C2 by r2 | sharing | C2, before ns1 | 2kT/C2, scaled by C2/(C1 + C2) through ns1 |
| First sharing (ns1) | sharing | C2 | 2kT C1/(C2 (C1 + C2)) |
| Second sharing (ns2) | sharing | C3 | 2kT C2/(C3 (C2 + C3)) |
| Comparator | comparator | every decision | the rms given, at the main input |

Note that a switch between two floating capacitors conserves their total charge, so each sharing leaves kT times the series capacitance as charge noise. The noise on C3 from ns2 is therefore a kT/C3 per side and not kT/(C2 + C3). The charge-sharing noise is not shaped like the quantization error, because it enters after the quantizer and reaches the output through the integrator pair.

## Parameters file

The model reads a TOML file with the keys below. Every key is required, an unknown key is an error, and `source` is a free label that the records print. The checks refuse a g at or above 2/a - 1, a negative g, a negative capacitance, a weight list that is not eight long and any value that is not finite.

| Key | Unit | Ideal design | Meaning |
|---|---|---|---|
| source | text | | Where the figures come from (corner, mismatch sample, run) |
| a | | 0.1 | C2/(C2 + C3), one minus the NTF zero |
| g | | 13.3 | Pair ratio times the first-sharing loss |
| weights | LSB-array units | 128 to 1 | Bit 7 first, eight values |
| dummy | LSB-array units | 1 | The dummy unit, which puts zero input on the 127/128 threshold |
| c1_farad | F | 800e-15 | CDAC top-plate node |
| c2_farad | F | 100e-15 | Sharing capacitor node |
| c3_farad | F | 900e-15 | Integrating capacitor node |
| top_plate_gain | | 1 | Top-plate volts per volt of residue at the converter input |
| comparator_noise_volt | V rms | 4.6e-3 | Per decision, at the main input, both pairs included |
| offset_volt | V | 0 | Main-input voltage at which the comparator balances |
| temperature_celsius | C | 85 | Sets kT |

The weights are scaled by their sum, dummy included, because the references set full scale and every unit samples the input. tests/cases/ideal_parameters.toml holds the ideal design in this format, and `write_parameters` writes any parameter set the same way.

## SNDR

The SNDR is measured on a 65,536-sample record of a coherent sine of 163 cycles (4.97 kHz at 2 MS/s, so harmonics up to the sixth fall in band) at -1 dBFS. The record is windowed by the 7-term Blackman-Harris window. Its sidelobes lie below -180 dB, so neither the shaped noise above the band nor a sine off the bin grid leaks into the band. The signal is the sum of the seven bins on each side of the sine's bin. DC and its seven bins are left out, and the left-out bins are counted at the mean density of the other bins from DC to 31.25 kHz. One record's noise estimate spreads by about 0.2 dB rms from seed to seed (test_sine_with_known_noise in tests/test_spectrum.py prints the spread), so compare SNDR figures to a few tenths of a dB and no closer.

The NTF is measured from a run by a least-squares fit of the first-order relation between the loop error (CDAC level less sampled level) and the quantizer's own error. The CDAC level is used rather than the code, because a weight error reaches the code outside the loop and would spoil the fit. It gives the zero, the pole and the in-band gain, 1/(1 + g) for an ideal loop.

## Use from a command bench

| Function | Returns |
|---|---|
| `model.parameters.read_parameters(path)` | The parameters and the source label, or a ValueError that names the file |
| `model.parameters.write_parameters(parameters, path, source)` | Writes the TOML file |
| `model.parameters.Parameters.ideal()` | The ideal design at 85 C |
| `model.converter.sndr_db(parameters)` | SNDR in dB of the -1 dBFS record, all noise on |
| `model.converter.sine_run(parameters, level_dbfs, noise)` | The run and its spectrum |
| `model.loop.run(parameters, inputs, noise)` | Codes, CDAC levels, quantizer errors and v3 for any input sequence (V) |
| `model.ntf.measure_ntf(conversion)` | Fitted zero, pole and in-band gain |
| `model.linearity.static_linearity(parameters)` | Transitions, DNL, INL and missing codes of the weights |

A bench that has written its parameters file can print the figure as follows.

```
from model.converter import sndr_db
from model.parameters import read_parameters

parameters, _ = read_parameters("model_parameters.toml")
print(f"sndr_db = {sndr_db(parameters):.2f}")
```

## Records

`python3 -m model.records NAME --output FOLDER --parameters FILE` writes a markdown table and a PNG plot into FOLDER. NAME is sndr_level (SNDR against input level from -60 to 0 dBFS), sndr_gain (SNDR against g from 8 to 18 at the file's a, with the fitted zero and in-band gain), linearity (static INL and DNL of the weights) or all. Without `--parameters` the records use the ideal design and say so. Each table names the command and the commit that made it, and states that its figures come from the model. The plots need matplotlib (`python3 -m pip install matplotlib`), which only model/plots.py imports. A bad parameters file stops the record before anything is written.
