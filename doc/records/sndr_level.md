# SNDR against input level

These figures come from the model, not from the schematic or an extracted layout. They were made by `python3 -m model.records all --output doc/records --parameters doc/records/parameters_tt.toml` at commit 5b41452.

The parameters were read from doc/records/parameters_tt.toml (model bench at tt, nominal devices).

Parameters: a = 0.09775, g = 12.76, C1 = 800.0 fF, C2 = 100.0 fF, C3 = 923.1 fF, top-plate gain 0.9501, comparator noise 11.7 mV rms (an estimate), offset -0.0878 mV, 27 C.

Each point is a 65536-sample record of a sine of 163 cycles at 2 MS/s, windowed by the 7-term Blackman-Harris window, with noise seeds 2101 (sampling), 2102 (sharing) and 2103 (comparator).

SNDR over 31.25 kHz of a coherent sine against its level. The highest SNDR is 70.53 dB at -1 dBFS.

| Input (dBFS) | SNDR (dB) | SNDR, noise off (dB) |
|---:|---:|---:|
| -60 | 10.72 | 19.36 |
| -57 | 14.40 | 27.95 |
| -54 | 17.10 | 29.18 |
| -51 | 20.26 | 36.45 |
| -48 | 23.28 | 37.10 |
| -45 | 26.18 | 38.45 |
| -42 | 29.03 | 39.73 |
| -39 | 32.61 | 44.54 |
| -36 | 35.38 | 46.03 |
| -33 | 38.02 | 49.87 |
| -30 | 41.60 | 52.16 |
| -27 | 44.71 | 55.80 |
| -24 | 47.37 | 58.48 |
| -21 | 50.56 | 63.81 |
| -18 | 53.46 | 65.66 |
| -15 | 56.73 | 71.51 |
| -12 | 59.35 | 72.47 |
| -9 | 62.82 | 76.82 |
| -6 | 65.43 | 79.30 |
| -3 | 68.53 | 83.42 |
| -1 | 70.53 | 85.52 |
| 0 | 60.69 | 63.12 |

![SNDR against input level](sndr_level.png)
