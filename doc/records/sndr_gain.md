# SNDR against integrator gain

These figures come from the model, not from the schematic or an extracted layout. They were made by `python3 -m model.records all --output doc/records --parameters doc/records/parameters_tt.toml` at commit 99ac644.

The parameters were read from doc/records/parameters_tt.toml (model bench at tt, nominal devices).

Parameters: a = 0.09894, g = 12.84, C1 = 800.0 fF, C2 = 100.0 fF, C3 = 910.8 fF, top-plate gain 0.9501, comparator noise 3.11 mV rms (an estimate), offset 0.0515 mV, 27 C.

Each point is a 65536-sample record of a sine of 163 cycles at 2 MS/s, windowed by the 7-term Blackman-Harris window, with noise seeds 2101 (sampling), 2102 (sharing) and 2103 (comparator).

SNDR over 31.25 kHz at -1 dBFS against the integrator gain, with a = 0.09894. The NTF peak is its magnitude at half the sample rate, and the zero and in-band gain are fitted from the run with its noise off.

| g | NTF peak | Fitted zero | Fitted in-band gain | 1/(1 + g) | SNDR (dB) | SNDR, noise off (dB) |
|---:|---:|---:|---:|---:|---:|---:|
| 8.0 | 1.71 | 0.9011 | 0.1111 | 0.1111 | 73.93 | 81.14 |
| 8.5 | 1.79 | 0.9011 | 0.1053 | 0.1053 | 74.10 | 81.54 |
| 9.0 | 1.88 | 0.9011 | 0.1000 | 0.1000 | 74.42 | 82.09 |
| 9.5 | 1.98 | 0.9011 | 0.0952 | 0.0952 | 74.67 | 82.76 |
| 10.0 | 2.09 | 0.9011 | 0.0909 | 0.0909 | 74.54 | 83.03 |
| 10.5 | 2.20 | 0.9011 | 0.0870 | 0.0870 | 74.59 | 83.09 |
| 11.0 | 2.34 | 0.9011 | 0.0833 | 0.0833 | 74.70 | 83.64 |
| 11.5 | 2.49 | 0.9011 | 0.0800 | 0.0800 | 74.99 | 84.00 |
| 12.0 | 2.66 | 0.9011 | 0.0769 | 0.0769 | 75.01 | 84.54 |
| 12.5 | 2.86 | 0.9011 | 0.0741 | 0.0741 | 75.07 | 84.98 |
| 13.0 | 3.09 | 0.9011 | 0.0714 | 0.0714 | 75.09 | 85.65 |
| 13.5 | 3.36 | 0.9011 | 0.0690 | 0.0690 | 75.04 | 85.67 |
| 14.0 | 3.68 | 0.9011 | 0.0667 | 0.0667 | 75.27 | 85.90 |
| 14.5 | 4.08 | 0.9011 | 0.0645 | 0.0645 | 75.43 | 86.34 |
| 15.0 | 4.56 | 0.9011 | 0.0625 | 0.0625 | 75.53 | 86.15 |
| 15.5 | 5.17 | 0.9011 | 0.0606 | 0.0606 | 75.60 | 86.26 |
| 16.0 | 5.98 | 0.9011 | 0.0588 | 0.0588 | 75.49 | 86.45 |
| 16.5 | 7.08 | 0.9011 | 0.0571 | 0.0571 | 75.44 | 86.94 |
| 17.0 | 8.67 | 0.9011 | 0.0556 | 0.0556 | 75.64 | 87.04 |
| 17.5 | 11.20 | 0.9011 | 0.0541 | 0.0541 | 75.64 | 87.26 |
| 18.0 | 15.81 | 0.9011 | 0.0526 | 0.0526 | 75.82 | 87.33 |

![SNDR against integrator gain](sndr_gain.png)
