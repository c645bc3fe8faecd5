Comparator decisions inverted by the simulator tolerance
=========================================================

The decision bench gave the wrong sign at 1 mV at the typical and slow corners once its time step was
relaxed from 10 ps to 0.1 ns, while the fast corner still passed.
At the default relative tolerance of 1e-3 the integration error on the integration nodes, which fall
by 1.8 V in about half a nanosecond, is larger than the imbalance that a 1 mV input builds through a
main pair that carries a sixteenth of the tail current.
The decision and integrator decks now set ``reltol=1e-5``, which gives the same decision time with 10 ps
and 0.1 ns steps and the right sign at every corner.
