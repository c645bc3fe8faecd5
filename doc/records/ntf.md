# Noise transfer function

These figures come from the model, not from the schematic or an extracted layout. They were made by `python3 -m model.records all --output doc/records --parameters doc/records/parameters_tt.toml` at commit 99ac644.

The parameters were read from doc/records/parameters_tt.toml (model bench at tt, nominal devices).

Parameters: a = 0.09894, g = 12.84, C1 = 800.0 fF, C2 = 100.0 fF, C3 = 910.8 fF, top-plate gain 0.9501, comparator noise 3.11 mV rms (an estimate), offset 0.0515 mV, 27 C.

Noise transfer function (1 - zero z^-1)/(1 - pole z^-1), with zero = 1 - a and pole = (1 - a) - g a, against the first-order fit of a noise-free run.

| Figure | From a and g | Fitted from the run |
|---|---:|---:|
| Zero | 0.9011 | 0.9011 |
| Pole | -0.3693 | -0.3693 |
| In-band gain | 0.0723 | 0.0723 |
| Peak at half the sample rate | 3.014 | 3.014 |

![Noise transfer function](ntf.png)
