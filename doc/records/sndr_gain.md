# SNDR against integrator gain

These figures come from the model, not from the schematic or an extracted layout. They were made by `python3 -m model.records all --output doc/records --parameters doc/records/parameters_tt.toml` at commit 51ce442.

The parameters were read from doc/records/parameters_tt.toml (model bench at tt, nominal devices).

Parameters: a = 0.09775, g = 12.76, C1 = 800.0 fF, C2 = 100.0 fF, C3 = 923.1 fF, top-plate gain 0.9501, comparator noise 7.68 mV rms (an estimate), offset -0.0878 mV, 27 C.

Each point is a 65536-sample record of a sine of 163 cycles at 2 MS/s, windowed by the 7-term Blackman-Harris window, with noise seeds 2101 (sampling), 2102 (sharing) and 2103 (comparator).

SNDR over 31.25 kHz at -1 dBFS against the integrator gain, with a = 0.09775. The NTF peak is its magnitude at half the sample rate, and the zero and in-band gain are fitted from the run with its noise off.

| g | NTF peak | Fitted zero | Fitted in-band gain | 1/(1 + g) | SNDR (dB) | SNDR, noise off (dB) |
|---:|---:|---:|---:|---:|---:|---:|
| 8.0 | 1.70 | 0.9023 | 0.1111 | 0.1111 | 70.02 | 80.70 |
| 8.5 | 1.78 | 0.9023 | 0.1053 | 0.1053 | 70.50 | 81.70 |
| 9.0 | 1.86 | 0.9023 | 0.1000 | 0.1000 | 70.88 | 82.11 |
| 9.5 | 1.95 | 0.9023 | 0.0952 | 0.0952 | 71.33 | 82.75 |
| 10.0 | 2.06 | 0.9023 | 0.0909 | 0.0909 | 71.58 | 83.05 |
| 10.5 | 2.17 | 0.9023 | 0.0870 | 0.0870 | 72.00 | 83.33 |
| 11.0 | 2.30 | 0.9023 | 0.0833 | 0.0833 | 72.13 | 83.48 |
| 11.5 | 2.44 | 0.9023 | 0.0800 | 0.0800 | 72.35 | 84.11 |
| 12.0 | 2.61 | 0.9023 | 0.0769 | 0.0769 | 72.41 | 84.54 |
| 12.5 | 2.80 | 0.9023 | 0.0741 | 0.0741 | 72.67 | 84.75 |
| 13.0 | 3.01 | 0.9023 | 0.0714 | 0.0714 | 72.83 | 85.62 |
| 13.5 | 3.26 | 0.9023 | 0.0690 | 0.0690 | 72.65 | 85.66 |
| 14.0 | 3.56 | 0.9023 | 0.0667 | 0.0667 | 72.88 | 86.04 |
| 14.5 | 3.92 | 0.9023 | 0.0645 | 0.0645 | 73.00 | 86.28 |
| 15.0 | 4.36 | 0.9023 | 0.0625 | 0.0625 | 73.47 | 86.66 |
| 15.5 | 4.91 | 0.9023 | 0.0606 | 0.0606 | 73.59 | 86.90 |
| 16.0 | 5.62 | 0.9023 | 0.0588 | 0.0588 | 73.58 | 86.66 |
| 16.5 | 6.57 | 0.9023 | 0.0571 | 0.0571 | 73.52 | 87.12 |
| 17.0 | 7.91 | 0.9023 | 0.0556 | 0.0556 | 73.72 | 86.78 |
| 17.5 | 9.92 | 0.9023 | 0.0541 | 0.0541 | 73.82 | 87.45 |
| 18.0 | 13.32 | 0.9023 | 0.0526 | 0.0526 | 74.11 | 87.34 |

![SNDR against integrator gain](sndr_gain.png)
