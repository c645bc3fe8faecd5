# SNDR against input level

These figures come from the model, not from the schematic or an extracted layout. They were made by `python3 -m model.records all --output doc/records --parameters doc/records/parameters_tt.toml` at commit 99ac644.

The parameters were read from doc/records/parameters_tt.toml (model bench at tt, nominal devices).

Parameters: a = 0.09894, g = 12.84, C1 = 800.0 fF, C2 = 100.0 fF, C3 = 910.8 fF, top-plate gain 0.9501, comparator noise 3.11 mV rms (an estimate), offset 0.0515 mV, 27 C.

Each point is a 65536-sample record of a sine of 163 cycles at 2 MS/s, windowed by the 7-term Blackman-Harris window, with noise seeds 2101 (sampling), 2102 (sharing) and 2103 (comparator).

SNDR over 31.25 kHz of a coherent sine against its level. The highest SNDR is 74.93 dB at -1 dBFS.

| Input (dBFS) | SNDR (dB) | SNDR, noise off (dB) |
|---:|---:|---:|
| -60 | 15.90 | 24.92 |
| -57 | 19.25 | 23.76 |
| -54 | 21.91 | 27.74 |
| -51 | 25.14 | 31.95 |
| -48 | 28.44 | 34.93 |
| -45 | 31.20 | 39.50 |
| -42 | 34.16 | 39.27 |
| -39 | 37.30 | 44.23 |
| -36 | 40.34 | 46.13 |
| -33 | 42.95 | 50.30 |
| -30 | 45.87 | 52.73 |
| -27 | 48.95 | 55.84 |
| -24 | 51.92 | 58.83 |
| -21 | 55.16 | 64.06 |
| -18 | 58.16 | 65.85 |
| -15 | 60.95 | 71.09 |
| -12 | 64.23 | 72.25 |
| -9 | 67.27 | 76.99 |
| -6 | 70.18 | 78.64 |
| -3 | 73.29 | 83.54 |
| -1 | 74.93 | 85.46 |
| 0 | 62.56 | 63.06 |

![SNDR against input level](sndr_level.png)
