# Output spectrum

These figures come from the model, not from the schematic or an extracted layout. They were made by `python3 -m model.records spectrum --output doc/records/worst --parameters doc/records/parameters_worst.toml` at commit 5b41452.

The parameters were read from doc/records/parameters_worst.toml (model bench at ss_cold, mismatch sample 3).

Parameters: a = 0.09653, g = 13.8, C1 = 800.0 fF, C2 = 100.0 fF, C3 = 936.0 fF, top-plate gain 0.9561, comparator noise 15.8 mV rms (an estimate), offset -19.3 mV, -40 C.

Each point is a 65536-sample record of a sine of 163 cycles at 2 MS/s, windowed by the 7-term Blackman-Harris window, with noise seeds 2101 (sampling), 2102 (sharing) and 2103 (comparator).

Output spectrum of the -1 dBFS sine, one-sided power per bin against a full-scale sine. The NTF is fitted from the same run with its noise off.

| Figure | Value |
|---|---:|
| SNDR over 31.25 kHz (dB) | 67.78 |
| SNDR with noise off (dB) | 70.87 |
| Signal (dBFS) | -1.00 |
| Noise and distortion in band (dBFS) | -68.78 |
| Fitted NTF zero | 0.9035 |
| Fitted NTF pole | -0.4288 |
| Fitted in-band gain | 0.0676 |

![Output spectrum](spectrum.png)
