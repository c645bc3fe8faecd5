Gain of the core with wider pair fingers
========================================

The pair fingers grew from 1 by 0.3 um to 2 by 0.6 um, four times the gate area, to halve the
comparator's offset.
On the extracted core with nominal devices the integrator bench then gave g of 11.25, 11.52 and
10.86 at tt, ss_cold and ff_hot, against 12.7 or so before, with pair ratios of 12.80, 13.08 and
12.40 where 15 identical fingers would give about 14.5.

The cause is the kick onto C3.
When the clock fires, the tail node falls by a few hundred millivolts and pulls each pair's gates
down through their gate-source capacitance.
C3 carries fifteen fingers and the top plate one, so C3 falls much further, and its common mode
fell 23 mV by the time the bench reads the imbalance at tt, against 7 mV with the small fingers.
The integrator pair then runs at a lower overdrive than the main pair, takes a smaller share of
the tail current, and g drops with it.
The drop was 12% at tt and 14% at ff_hot, where the kick is largest.

More integrator fingers would have restored the ratio, but the row's common centroid needs the
fingers of a half in drain-sharing units of two whose places sum alike for p and n, which holds
for 15 fingers and next for 23.
A narrower main finger (1.75 um) in the same diffusion failed DRC, because its contacts no longer
lined up with its neighbours' and its gate ends came too close to their wider diffusion.
The main fingers were lengthened instead, to 2 by 0.7 um.
The script widens the two gaps beside each main finger by the extra 0.1 um, so every shared contact
column stays at the contact distance from both of its gates and the rest of the row keeps its
pitch.
With that, g is 12.84, 12.67 and 12.68 at tt, ss_cold and ff_hot (integrator bench, nominal
devices, commit 6623a64).

The larger fingers also lowered the NTF zero, to 0.898, 0.900 and 0.898 at tt, ss_cold and
ff_hot, although their larger gate adds to C3.
The cause was not pinned down, and the zero was simply centred again.
The C3 units grew from 4.95 to 5.03 um, which put the zero at 0.901, 0.903 and 0.900.
