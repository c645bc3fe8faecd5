# Noise budget

These figures come from the model, not from the schematic or an extracted layout. They were made by `python3 -m model.records all --output doc/records --parameters doc/records/parameters_tt.toml` at commit d09f923.

The parameters were read from doc/records/parameters_tt.toml (model bench at tt, nominal devices).

Parameters: a = 0.09728, g = 12.74, C1 = 800.0 fF, C2 = 100.0 fF, C3 = 928.0 fF, top-plate gain 0.9501, comparator noise 4.16 mV rms (an estimate), offset -0.0376 mV, 27 C.

Each point is a 65536-sample record of a sine of 163 cycles at 2 MS/s, windowed by the 7-term Blackman-Harris window, with noise seeds 2101 (sampling), 2102 (sharing) and 2103 (comparator).

SNDR over 31.25 kHz at -1 dBFS with one noise source at a time on top of the quantization and weight error, which every run holds.

| Sources in the run | In-band noise and distortion (dBFS) | SNDR (dB) |
|---|---:|---:|
| Quantization and weight error (noise off) | -86.03 | 85.03 |
| Sampling kT/C, both sides | -84.92 | 83.92 |
| Charge sharing onto C2 and C3, both sides | -77.56 | 76.56 |
| Comparator noise per decision | -79.46 | 78.46 |
| All sources | -75.53 | 74.53 |
