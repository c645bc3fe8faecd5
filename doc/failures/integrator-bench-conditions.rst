Integrator gain measured away from the converter's conditions
=============================================================

The integrator bench drove the top plates through its own switch while the comparator fired, and
took vcm from an ideal 0.90 V source through 10 kOhm. In the converter the top plates float once
the sampler's top-plate switches open, and vcm comes from the sampler's divider. The bench's g of
12.3 to 12.5 at the three corners therefore left out the top-plate switches' channel charge, the
comparator's kickback onto floating top plates and the draw of r2 and r3 on vcm.

The bench now holds the sampler and both CDAC sides. Each residue and each trial balance is a
sampled input, so the top plates float through the sharing and the firing exactly as in a
conversion, and vcm is the sampler's own. The search runs on the sampled input, and each end of
its bracket keeps the top-plate difference read just before the firing, so the balance comes out in
top-plate volts. The bench's own mid-rail switch is gone. The zero is taken from the difference of
a +R and a -R frame, so that charge injected alike into both frames drops out.

On the schematics (``signoff sim`` with ``--schematic``, nominal devices, 8 passes at a 0.2 ns step)
g read 12.76, 13.46 and 12.07 at tt, ss_cold and ff_hot, with the first sharing keeping 0.891 of
the residue at every corner. The same bench at a 0.5 ns step gave 12.068 at ff_hot against 12.070,
in 3.2 CPU-minutes against 5.8 with 6 passes. Six passes were too few, though. In the CI run of
commit d6af9c4 the first mismatch sample at ff_hot still moved 355 uV in its last pass and printed
no gain, so the bench keeps 8 passes at the 0.5 ns step.
