# Static linearity of the CDAC weights

These figures come from the model, not from the schematic or an extracted layout. They were made by `python3 -m model.records all --output doc/records --parameters doc/records/parameters_tt.toml` at commit 99ac644.

The parameters were read from doc/records/parameters_tt.toml (model bench at tt, nominal devices).

Parameters: a = 0.09894, g = 12.84, C1 = 800.0 fF, C2 = 100.0 fF, C3 = 910.8 fF, top-plate gain 0.9501, comparator noise 3.11 mV rms (an estimate), offset 0.0515 mV, 27 C.

Static transfer of the plain SAR (test mode) with the CDAC weights of the parameters, against the ideal code floor(128 + vd/LSB). The weights are scaled so that their sum spans full scale, because the references set it. In noise-shaping mode the loop drives the CDAC level towards the input, so while no code is missing each code's unshaped error is its INL with the sign reversed.

| Figure | Value |
|---|---:|
| Worst DNL (LSB) | 0.0274 |
| Worst INL (LSB) | 0.0198 |
| Missing codes | none |

| Bit | Weight (units) | Weight (LSB) | Error against binary (LSB) |
|---|---:|---:|---:|
| b7 | 127.9870 | 127.9852 | -0.0148 |
| b6 | 63.9973 | 63.9964 | -0.0036 |
| b5 | 31.9993 | 31.9988 | -0.0012 |
| b4 | 16.0000 | 15.9998 | -0.0002 |
| b3 | 8.0052 | 8.0051 | +0.0051 |
| b2 | 4.0065 | 4.0065 | +0.0065 |
| b1 | 2.0039 | 2.0039 | +0.0039 |
| b0 | 1.0021 | 1.0021 | +0.0021 |
| dummy | 1.0022 | 1.0022 | +0.0022 |

Transitions at the major carries:

| Code | Transition (LSB) | DNL of the code below (LSB) | INL (LSB) |
|---:|---:|---:|---:|
| 16 | 15.9998 | -0.0178 | -0.0002 |
| 32 | 31.9988 | -0.0185 | -0.0012 |
| 48 | 47.9986 | -0.0178 | -0.0014 |
| 64 | 63.9964 | -0.0198 | -0.0036 |
| 80 | 79.9962 | -0.0178 | -0.0038 |
| 96 | 95.9952 | -0.0185 | -0.0048 |
| 112 | 111.9950 | -0.0178 | -0.0050 |
| 128 | 127.9852 | -0.0274 | -0.0148 |
| 144 | 143.9850 | -0.0178 | -0.0150 |
| 160 | 159.9840 | -0.0185 | -0.0160 |
| 176 | 175.9838 | -0.0178 | -0.0162 |
| 192 | 191.9816 | -0.0198 | -0.0184 |
| 208 | 207.9814 | -0.0178 | -0.0186 |
| 224 | 223.9804 | -0.0185 | -0.0196 |
| 240 | 239.9802 | -0.0178 | -0.0198 |

![Static linearity of the CDAC weights](linearity.png)
