# Output spectrum

These figures come from the model, not from the schematic or an extracted layout. They were made by `python3 -m model.records spectrum --output doc/records/worst --parameters doc/records/parameters_worst.toml` at commit 68707ba.

The parameters were read from doc/records/parameters_worst.toml (model bench at ff_hot, mismatch sample 3).

Parameters: a = 0.09817, g = 12.62, C1 = 800.0 fF, C2 = 100.0 fF, C3 = 918.6 fF, top-plate gain 0.9426, comparator noise 3.7 mV rms (an estimate), offset -0.529 mV, 85 C.

Each point is a 65536-sample record of a sine of 163 cycles at 2 MS/s, windowed by the 7-term Blackman-Harris window, with noise seeds 2101 (sampling), 2102 (sharing) and 2103 (comparator).

Output spectrum of the -1 dBFS sine, one-sided power per bin against a full-scale sine. The NTF is fitted from the same run with its noise off.

| Figure | Value |
|---|---:|
| SNDR over 31.25 kHz (dB) | 69.37 |
| SNDR with noise off (dB) | 70.68 |
| Signal (dBFS) | -1.00 |
| Noise and distortion in band (dBFS) | -70.37 |
| Fitted NTF zero | 0.9018 |
| Fitted NTF pole | -0.3366 |
| Fitted in-band gain | 0.0734 |

![Output spectrum](spectrum.png)
