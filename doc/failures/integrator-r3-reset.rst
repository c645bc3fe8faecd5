Slow C3 reset through r3
========================

In the integrator bench the C3 voltage left from the first residue was cleared by hold for 50 ns, and
0.4 mV of it was still there when the second residue was shared.
The two balances came out unequal, so the mean balance showed 3 mV of offset at the typical corner
without mismatch.
r3 was a 0.42 um by 0.3 um transmission gate, whose on-resistance with both gates at 0.9 V of drive is
about 30 kOhm, giving a time constant near 30 ns on 1 pF.
r3 is now 2 um by 0.15 um (4 um for the PMOS), about 2 ns.
Its off-leakage does not grow in a way that matters, because both of its devices see 0.9 V of reverse
gate drive while off.
The bench also holds C3 in reset for three cycles before the second residue.
