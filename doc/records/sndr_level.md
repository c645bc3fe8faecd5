# SNDR against input level

These figures come from the model, not from the schematic or an extracted layout. They were made by `python3 -m model.records all --output doc/records --parameters doc/records/parameters_tt.toml` at commit d09f923.

The parameters were read from doc/records/parameters_tt.toml (model bench at tt, nominal devices).

Parameters: a = 0.09728, g = 12.74, C1 = 800.0 fF, C2 = 100.0 fF, C3 = 928.0 fF, top-plate gain 0.9501, comparator noise 4.16 mV rms (an estimate), offset -0.0376 mV, 27 C.

Each point is a 65536-sample record of a sine of 163 cycles at 2 MS/s, windowed by the 7-term Blackman-Harris window, with noise seeds 2101 (sampling), 2102 (sharing) and 2103 (comparator).

SNDR over 31.25 kHz of a coherent sine against its level. The highest SNDR is 74.53 dB at -1 dBFS.

| Input (dBFS) | SNDR (dB) | SNDR, noise off (dB) |
|---:|---:|---:|
| -60 | 15.13 | 19.96 |
| -57 | 18.22 | 26.52 |
| -54 | 21.57 | 29.30 |
| -51 | 24.89 | 35.80 |
| -48 | 27.81 | 36.10 |
| -45 | 30.55 | 38.96 |
| -42 | 33.77 | 39.52 |
| -39 | 36.90 | 44.49 |
| -36 | 39.68 | 46.11 |
| -33 | 42.56 | 49.80 |
| -30 | 45.58 | 52.07 |
| -27 | 48.40 | 55.74 |
| -24 | 51.76 | 58.46 |
| -21 | 54.69 | 63.59 |
| -18 | 57.53 | 65.86 |
| -15 | 60.45 | 70.79 |
| -12 | 63.90 | 72.42 |
| -9 | 66.76 | 76.79 |
| -6 | 69.45 | 78.78 |
| -3 | 72.89 | 83.20 |
| -1 | 74.53 | 85.03 |
| 0 | 62.45 | 63.14 |

![SNDR against input level](sndr_level.png)
