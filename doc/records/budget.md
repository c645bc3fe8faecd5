# Noise budget

These figures come from the model, not from the schematic or an extracted layout. They were made by `python3 -m model.records all --output doc/records --parameters doc/records/parameters_tt.toml` at commit 99ac644.

The parameters were read from doc/records/parameters_tt.toml (model bench at tt, nominal devices).

Parameters: a = 0.09894, g = 12.84, C1 = 800.0 fF, C2 = 100.0 fF, C3 = 910.8 fF, top-plate gain 0.9501, comparator noise 3.11 mV rms (an estimate), offset 0.0515 mV, 27 C.

Each point is a 65536-sample record of a sine of 163 cycles at 2 MS/s, windowed by the 7-term Blackman-Harris window, with noise seeds 2101 (sampling), 2102 (sharing) and 2103 (comparator).

SNDR over 31.25 kHz at -1 dBFS with one noise source at a time on top of the quantization and weight error, which every run holds.

| Sources in the run | In-band noise and distortion (dBFS) | SNDR (dB) |
|---|---:|---:|
| Quantization and weight error (noise off) | -86.46 | 85.46 |
| Sampling kT/C, both sides | -85.05 | 84.05 |
| Charge sharing onto C2 and C3, both sides | -77.56 | 76.56 |
| Comparator noise per decision | -81.09 | 80.09 |
| All sources | -75.93 | 74.93 |
