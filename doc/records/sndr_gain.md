# SNDR against integrator gain

These figures come from the model, not from the schematic or an extracted layout. They were made by `python3 -m model.records all --output doc/records --parameters doc/records/parameters_tt.toml` at commit d09f923.

The parameters were read from doc/records/parameters_tt.toml (model bench at tt, nominal devices).

Parameters: a = 0.09728, g = 12.74, C1 = 800.0 fF, C2 = 100.0 fF, C3 = 928.0 fF, top-plate gain 0.9501, comparator noise 4.16 mV rms (an estimate), offset -0.0376 mV, 27 C.

Each point is a 65536-sample record of a sine of 163 cycles at 2 MS/s, windowed by the 7-term Blackman-Harris window, with noise seeds 2101 (sampling), 2102 (sharing) and 2103 (comparator).

SNDR over 31.25 kHz at -1 dBFS against the integrator gain, with a = 0.09728. The NTF peak is its magnitude at half the sample rate, and the zero and in-band gain are fitted from the run with its noise off.

| g | NTF peak | Fitted zero | Fitted in-band gain | 1/(1 + g) | SNDR (dB) | SNDR, noise off (dB) |
|---:|---:|---:|---:|---:|---:|---:|
| 8.0 | 1.69 | 0.9027 | 0.1111 | 0.1111 | 73.21 | 80.71 |
| 8.5 | 1.77 | 0.9027 | 0.1053 | 0.1053 | 73.20 | 81.65 |
| 9.0 | 1.85 | 0.9027 | 0.1000 | 0.1000 | 73.57 | 81.97 |
| 9.5 | 1.94 | 0.9027 | 0.0952 | 0.0952 | 73.67 | 82.53 |
| 10.0 | 2.05 | 0.9027 | 0.0909 | 0.0909 | 73.88 | 82.95 |
| 10.5 | 2.16 | 0.9027 | 0.0870 | 0.0870 | 74.17 | 83.36 |
| 11.0 | 2.29 | 0.9027 | 0.0833 | 0.0833 | 74.31 | 83.35 |
| 11.5 | 2.43 | 0.9027 | 0.0800 | 0.0800 | 74.24 | 84.05 |
| 12.0 | 2.59 | 0.9027 | 0.0769 | 0.0769 | 74.39 | 84.45 |
| 12.5 | 2.77 | 0.9027 | 0.0741 | 0.0741 | 74.30 | 85.04 |
| 13.0 | 2.98 | 0.9027 | 0.0714 | 0.0714 | 74.54 | 85.46 |
| 13.5 | 3.23 | 0.9027 | 0.0690 | 0.0690 | 74.78 | 85.48 |
| 14.0 | 3.52 | 0.9027 | 0.0667 | 0.0667 | 74.94 | 85.84 |
| 14.5 | 3.87 | 0.9027 | 0.0645 | 0.0645 | 75.06 | 86.28 |
| 15.0 | 4.29 | 0.9027 | 0.0625 | 0.0625 | 74.99 | 86.36 |
| 15.5 | 4.82 | 0.9027 | 0.0606 | 0.0606 | 75.13 | 86.31 |
| 16.0 | 5.49 | 0.9027 | 0.0588 | 0.0588 | 75.38 | 86.74 |
| 16.5 | 6.39 | 0.9027 | 0.0571 | 0.0571 | 75.40 | 87.27 |
| 17.0 | 7.64 | 0.9027 | 0.0556 | 0.0556 | 75.34 | 87.08 |
| 17.5 | 9.50 | 0.9027 | 0.0541 | 0.0541 | 75.32 | 86.82 |
| 18.0 | 12.54 | 0.9027 | 0.0526 | 0.0526 | 75.44 | 87.58 |

![SNDR against integrator gain](sndr_gain.png)
