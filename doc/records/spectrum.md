# Output spectrum

These figures come from the model, not from the schematic or an extracted layout. They were made by `python3 -m model.records all --output doc/records --parameters doc/records/parameters_tt.toml` at commit 99ac644.

The parameters were read from doc/records/parameters_tt.toml (model bench at tt, nominal devices).

Parameters: a = 0.09894, g = 12.84, C1 = 800.0 fF, C2 = 100.0 fF, C3 = 910.8 fF, top-plate gain 0.9501, comparator noise 3.11 mV rms (an estimate), offset 0.0515 mV, 27 C.

Each point is a 65536-sample record of a sine of 163 cycles at 2 MS/s, windowed by the 7-term Blackman-Harris window, with noise seeds 2101 (sampling), 2102 (sharing) and 2103 (comparator).

Output spectrum of the -1 dBFS sine, one-sided power per bin against a full-scale sine. The NTF is fitted from the same run with its noise off.

| Figure | Value |
|---|---:|
| SNDR over 31.25 kHz (dB) | 74.93 |
| SNDR with noise off (dB) | 85.46 |
| Signal (dBFS) | -1.00 |
| Noise and distortion in band (dBFS) | -75.93 |
| Fitted NTF zero | 0.9011 |
| Fitted NTF pole | -0.3693 |
| Fitted in-band gain | 0.0723 |

![Output spectrum](spectrum.png)
