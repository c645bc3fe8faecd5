Sampler and CDAC switches at mid-rail
=====================================

A first sizing probe of standard-threshold switches at ss_cold (1.71 V, -40 C) showed a dead band
around 0.9 V. One micron of nfet_01v8 gave 570 kOhm and one micron of pfet_01v8 gave 1.4 MOhm
there, so a transmission gate of any sensible width could not meet the 2.5 ns tracking time
constant, and a top-plate switch sitting at vcm could not reset the top plate. The gate drive
at 1.71 V is below the sum of both thresholds with body effect in the cold slow corner. Every
switch that carries a mid-rail voltage (input gates, top-plate switches, the vs switches of the
bit cells and the LSB-node reset) now uses nfet_01v8_lvt and pfet_01v8_lvt, which give about
49 kOhm and 27 kOhm per micron at 0.9 V in the same corner. The reference switches stay
standard-threshold, since at 0.45 V and 1.35 V one device of each gate has full drive.
