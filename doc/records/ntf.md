# Noise transfer function

These figures come from the model, not from the schematic or an extracted layout. They were made by `python3 -m model.records all --output doc/records --parameters doc/records/parameters_tt.toml` at commit d09f923.

The parameters were read from doc/records/parameters_tt.toml (model bench at tt, nominal devices).

Parameters: a = 0.09728, g = 12.74, C1 = 800.0 fF, C2 = 100.0 fF, C3 = 928.0 fF, top-plate gain 0.9501, comparator noise 4.16 mV rms (an estimate), offset -0.0376 mV, 27 C.

Noise transfer function (1 - zero z^-1)/(1 - pole z^-1), with zero = 1 - a and pole = (1 - a) - g a, against the first-order fit of a noise-free run.

| Figure | From a and g | Fitted from the run |
|---|---:|---:|
| Zero | 0.9027 | 0.9027 |
| Pole | -0.3370 | -0.3370 |
| In-band gain | 0.0728 | 0.0728 |
| Peak at half the sample rate | 2.870 | 2.870 |

![Noise transfer function](ntf.png)
