# SNDR against input level

These figures come from the model, not from the schematic or an extracted layout. They were made by `python3 -m model.records all --output doc/records --parameters doc/records/parameters_tt.toml` at commit 51ce442.

The parameters were read from doc/records/parameters_tt.toml (model bench at tt, nominal devices).

Parameters: a = 0.09775, g = 12.76, C1 = 800.0 fF, C2 = 100.0 fF, C3 = 923.1 fF, top-plate gain 0.9501, comparator noise 7.68 mV rms (an estimate), offset -0.0878 mV, 27 C.

Each point is a 65536-sample record of a sine of 163 cycles at 2 MS/s, windowed by the 7-term Blackman-Harris window, with noise seeds 2101 (sampling), 2102 (sharing) and 2103 (comparator).

SNDR over 31.25 kHz of a coherent sine against its level. The highest SNDR is 72.63 dB at -1 dBFS.

| Input (dBFS) | SNDR (dB) | SNDR, noise off (dB) |
|---:|---:|---:|
| -60 | 13.54 | 19.36 |
| -57 | 16.40 | 27.95 |
| -54 | 19.67 | 29.18 |
| -51 | 22.55 | 36.45 |
| -48 | 25.50 | 37.10 |
| -45 | 28.48 | 38.45 |
| -42 | 31.60 | 39.73 |
| -39 | 34.43 | 44.54 |
| -36 | 37.83 | 46.03 |
| -33 | 40.49 | 49.87 |
| -30 | 43.77 | 52.16 |
| -27 | 47.00 | 55.80 |
| -24 | 49.82 | 58.48 |
| -21 | 52.65 | 63.81 |
| -18 | 55.43 | 65.66 |
| -15 | 58.73 | 71.51 |
| -12 | 61.25 | 72.47 |
| -9 | 65.08 | 76.82 |
| -6 | 67.48 | 79.30 |
| -3 | 70.50 | 83.42 |
| -1 | 72.63 | 85.52 |
| 0 | 61.54 | 63.12 |

![SNDR against input level](sndr_level.png)
