CDAC bench read the dummy unit low
==================================

The first cdac bench switched the dummy from vs to vlo and compared the top-plate voltage of
two sampling frames, one at vs = vrefp and one at vs = vrefn. The dummy read 0.72 units while the
d0 unit read 1.00, so the LSB array weight came out 1.8 % low. Two effects were mixed in. The
one-sided bench dragged the sampler's vcm by up to 0.2 V, and the charge that the top-plate
switch leaves on the top plate depends on the sampled vs, by about 0.9 mV between 1.35 V and
0.45 V at tt. The bench now holds vcm through 100 Ohm, samples vrefp with the vlo reference also
at vrefp, and then lowers vlo to vrefn with the top plate floating, so the dummy moves alone
and its step carries no sampling pedestal. It then reads 0.999 units at tt.
