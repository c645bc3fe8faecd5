Input row of 2 by 0.6 um fingers
================================

The input row was redrawn for 2 by 0.6 um fingers as one diffusion across the axis, with a dummy
finger on the axis and two at each end, and the dummies were meant to sit on vss like the
separate dummies of the earlier row.
In one diffusion, however, a dummy's source and drain are the terminals of its neighbours, so a
dummy with its gate on vss stays a device between those nets, and LVS finds it in the layout only.
The finger-by-finger ABBA order also ends each half on a drain, so the dummy on the axis would have
stood between xp and xn.
The fingers are now ordered in units of two around a shared drain, with the same ABBA rule over
the units, which puts tail on the axis and at both outer ends.
Every dummy sits on tail at its gate, source and drain, and LVS drops it as shorted.
Both sides keep one centroid.

The balancing stubs of the crossovers, sized for the earlier row, then left the decision 0.75 to
1 mV off at tt, close to the 1 mV that the decision bench applies.
Both stubs were sized again from the extracted netlist, as the note Crossovers of the mirrored
core describes, with a staircase of inputs 0.02 mV apart.
At ff_hot the drains now fall within 0.01 mV of each other and the decision lies 0.13 mV off.
At ss_cold the drains agree as closely, but the decision alternates near the balance, as the
last paragraph explains.

==========================================  ============  ============  ===========  ==========
Drawing, extracted core at tt               drain stub    latch stub    decision     balance of
                                            (um)          (um)          offset (mV)  the drains
                                                                                     (mV)
==========================================  ============  ============  ===========  ==========
1 by 0.3 um fingers, two diffusions         1.37          -0.78         +0.03        0.00
2 by 0.6 um fingers, one diffusion          1.37          -0.78         +0.75 to +1  -0.24
same, stubs sized again                     1.02          -0.70         -0.03        +0.01
==========================================  ============  ============  ===========  ==========

Note that the larger fingers put a larger decision-dependent difference onto C3.
On the decision bench, where hold ties C3 to vcm through r3, C3 differs by about 54 uV at tt and
151 uV at ss_cold 10 ns after a decision, against about 5 and 12 to 17 uV with the 1 by 0.3 um
fingers.
At ss_cold 50 uV of it is left at the next clock edge, so decisions on a staircase of inputs
alternate from -0.4 to +0.7 mV, about 0.6 mV on either side of the balance.
The integrator bench must show how much of this reaches the integrator in a conversion.
