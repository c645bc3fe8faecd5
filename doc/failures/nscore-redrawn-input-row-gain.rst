Gain samples on the redrawn input row
=====================================

The core's input row was redrawn as one diffusion across the axis, with a dummy finger on the axis
and two at each end, so that the main fingers no longer stood at diffusion ends. It passed DRC,
LVS and the decision row, and nominal g was 12.79, 12.87 and 12.56 at tt, ss_cold and ff_hot. In
the CI attempt on commit 5952acc, however, the fixed-seed samples 3 to 5 of the integrator bench
gave pair ratios 12 to 21% below nominal and offsets up to +89 mV, so g fell to 10.47 at tt sample
4, 10.40 at ss_cold sample 3 and 10.09 at ss_cold sample 4, under the 10.5 limit. Samples 1 and 2
kept nearly their earlier values.

The cause is not settled. The extracted netlist gained five dummy devices and a new device order,
so each sample draws its mismatch onto the devices differently, and the single main finger of each
side carries most of the pair ratio's spread. The redraw was therefore not kept, and the input row
stays as it was. A redraw must come with a wider main pair or a gain centred higher, checked over
every sample before it lands.
