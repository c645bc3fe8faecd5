Gain search that did not settle
===============================

The integrator bench at main 37811c1 printed no gain in the nominal run and in 2 of the 5 mismatch
samples of ``signoff sim signoff/colshape.toml integrator --corner tt``, with every block simulated
from its schematic. Its secant search started
from fixed points, ran six passes and asked for a last step under 20 uV. Three causes were found.

- The imbalance of the integration nodes was read as their common mode crossed half the supply. By
  then the latch has turned on and feeds back onto those nodes, so in some mismatch samples the
  imbalance steps by the equivalent of about 1 mV at the balance and never crosses zero there.
  Sample 5 at tt gave 0.00023 at 0.1000 V and 0.00065 at 0.1003 V, against a slope of -0.65 per volt.
- Where the imbalance is smooth, its numerical noise at ``reltol=1e-5`` is near 1e-6, a few
  microvolts of balance, so a 20 uV criterion with six unbracketed secant steps could miss by a pass.
- The bench's own top-plate drive switch was standard-threshold, which carries a mid-rail voltage
  poorly at ss_cold, as the note Sampler and CDAC switches at mid-rail records.

The bench now reads the imbalance when the integration nodes have fallen by a tenth, before the latch
conducts, and finds each balance by Illinois false position inside a bracket of -0.3 to 0.4 V (+R)
and -0.4 to 0.3 V (-R) in eight passes. Only the first pass runs the whole 1050 ns with the
zero-residue frame, and the others stop at 600 ns. A run whose balance lies outside its bracket,
whose comparator does not fire, whose node readings fail or whose last step exceeds 200 uV exits
with an error. One percent of the pair ratio is about 0.8 mV of balance, while the numerical noise
of the imbalance at ff_hot moved the last Illinois step of one sample by 113 uV. The drive switch
is now low-threshold. ``tests/test_integrator_search.py`` runs the bench's own ``.control`` section
on a stand-in circuit with a known pair ratio, offset, sharing loss and zero.
