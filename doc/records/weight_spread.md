# SNDR spread over the CDAC weights

These figures come from the model, not from the schematic or an extracted layout. They were made by `python3 -m model.weight_spread --parameters doc/records/parameters_worst.toml --reference doc/records/parameters_tt.toml --output doc/records --jobs 4` at commit 68707ba.

The parameters were read from doc/records/parameters_worst.toml (model bench at ff_hot, mismatch sample 3).

Each set is a 65536-sample record of a sine of 163 cycles at 2 MS/s with noise seeds 2101 (sampling), 2102 (sharing) and 2103 (comparator).

SNDR over 31.25 kHz at -1 dBFS of 1000 sets of CDAC weights, drawn from the cap_mim_m3_1 mismatch of sigma = 0.47% / sqrt(W L in um2) per instance (0.094% for a unit), with seed 4101. Each side's units, dummy and bridge are drawn on their own, every LSB-array capacitor weighs through the bridge over the whole LSB node, and the differential weight is the mean of the two sides. a, g, the offset and the comparator noise stay those of the parameters file, and every set uses the same noise seeds, so the spread is that of the weights alone.

| Figure | All noise | Noise off |
|---|---:|---:|
| Median SNDR (dB) | 73.30 | 78.89 |
| 1st percentile (dB) | 69.10 | 70.63 |
| Minimum (dB) | 67.66 | 68.74 |
| Share below 62 dB | 0.0% | 0.0% |
| Share below 68 dB | 0.1% | 0.0% |
| Nominal drawn weights (dB) | 74.22 | 85.61 |
| Own weights of the parameters file (dB) | 69.37 | 70.68 |

The sets with the lowest SNDR:

| Set | SNDR (dB) | SNDR, noise off (dB) | Largest weight error (LSB) |
|---:|---:|---:|---:|
| 918 | 67.66 | 68.74 | 0.0651 |
| 610 | 68.09 | 69.26 | 0.0535 |
| 626 | 68.59 | 69.73 | 0.0528 |
| 690 | 68.61 | 69.49 | 0.0543 |
| 74 | 68.64 | 70.00 | 0.0580 |

The drawn array has 4.85 by 4.85 um units, a 5.07 by 5.07 um bridge and 17.0 fF of fixed load on the LSB node (8.0 fF drawn, 9 fF estimated for the reset switch). Its nominal weights at tt, scaled to 16 units for bit 4, match the cdac bench's to within 0.2%:

| Weight | Drawn (units) | cdac bench at tt (units) | Difference |
|---|---:|---:|---:|
| b7 | 128.00000 | 127.98700 | +0.010% |
| b6 | 64.00000 | 63.99730 | +0.004% |
| b5 | 32.00000 | 31.99930 | +0.002% |
| b4 | 16.00000 | 16.00000 | +0.000% |
| b3 | 8.00415 | 8.00524 | -0.014% |
| b2 | 4.00207 | 4.00653 | -0.111% |
| b1 | 2.00104 | 2.00394 | -0.145% |
| b0 | 1.00052 | 1.00210 | -0.158% |
| dummy | 1.00052 | 1.00222 | -0.170% |

The Monte Carlo took 327 s of CPU time in 4 processes.

![SNDR spread over the CDAC weights](weight_spread.png)
