# Output spectrum

These figures come from the model, not from the schematic or an extracted layout. They were made by `python3 -m model.records all --output doc/records --parameters doc/records/parameters_tt.toml` at commit d09f923.

The parameters were read from doc/records/parameters_tt.toml (model bench at tt, nominal devices).

Parameters: a = 0.09728, g = 12.74, C1 = 800.0 fF, C2 = 100.0 fF, C3 = 928.0 fF, top-plate gain 0.9501, comparator noise 4.16 mV rms (an estimate), offset -0.0376 mV, 27 C.

Each point is a 65536-sample record of a sine of 163 cycles at 2 MS/s, windowed by the 7-term Blackman-Harris window, with noise seeds 2101 (sampling), 2102 (sharing) and 2103 (comparator).

Output spectrum of the -1 dBFS sine, one-sided power per bin against a full-scale sine. The NTF is fitted from the same run with its noise off.

| Figure | Value |
|---|---:|
| SNDR over 31.25 kHz (dB) | 74.53 |
| SNDR with noise off (dB) | 85.03 |
| Signal (dBFS) | -1.00 |
| Noise and distortion in band (dBFS) | -75.53 |
| Fitted NTF zero | 0.9027 |
| Fitted NTF pole | -0.3370 |
| Fitted in-band gain | 0.0728 |

![Output spectrum](spectrum.png)
