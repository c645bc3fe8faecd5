Main pair at the diffusion ends of the input row
================================================

The second layout of the core drew the input row as two diffusions, one in each half, on
either side of a 0.6 um gap at the axis, with the main fingers innermost.
Both main fingers therefore stood at a diffusion end, while 14 of the 15 integrator fingers of
each side stood inside, with a neighbour on both sides.
A finger at a diffusion end carries a different current through stress (LOD) and well proximity,
which the extracted netlist can't show because its devices have sa = sb = 0.
The loop gain g is the ratio of the integrator pair to the main pair, so a shift of 5 to 10% in
the main fingers' current moves g by as much.
The lowest mismatch sample at ss_cold (g = 11.87) would then fall to 10.7 to 11.3, close to
the lower limit of 10.5.

The input row is now one diffusion across the axis.
A dummy finger stands on the axis and two stand at each outer end, all of the unit size and at
the finger pitch, so every main and integrator finger has a finger or a dummy on both sides.
The fingers are ordered in pairs that share a drain, ABBA from the axis outward, with the p main
finger and an integrator p finger in the pair next to the axis on the left and the mirror image
on the right, so the row has tail at the axis and at both outer ends.
The combined centroids of the two sides coincide.
The dummies' gates and diffusions sit on tail, the pair's source, and join a metal2 strap over
the diffusion together with the tail ends of the fingers next to them.
LVS drops them as shorted devices, so the schematic is unchanged, and the extracted netlist
keeps them with their gate capacitance on tail.
Note that the two outermost integrator fingers of each end still lie about 1.5 um from the
diffusion end, behind the two dummies, so a small part of the integrator pair keeps some edge
stress, the same on both sides.

The first drawing of the new row ran the balancing stub of the drain tracks (see Crossovers of
the mirrored core) beside the outer strap.
In the extracted core the stub then put 0.05 fF of its 0.12 fF onto tail and only 0.05 fF onto
ground, so it no longer balanced the drains as it was sized.
A ground bar off the substrate tap now lies between the strap and the stub, on metal1 and
metal2, and the stub couples to ground alone again.
xp then has 0.122 fF more to ground than xn and 0.030 fF more to tail, against 0.098 and
0.011 fF in the old layout, and its length was left at 1.37 um.

The decision bench of signoff/nscore.toml then failed at every corner, because the comparator
decided both signs of a 1 mV input the same way.
On a staircase of inputs, one per clock cycle, on that bench's deck at tt, the decision offset
at the top plates was +3.2 mV, while the integrator bench found the drains balanced within
0.1 mV.
The latch stub sets the decision against the drains' balance and is very steep.
At -0.78, -1.0, -1.01, -1.02 and -1.2 um it gave +3.2, +0.15, -0.05, -0.15 and -2.7 mV at tt.
It is now -1.02 um, which gives -0.15 mV at tt, +0.45 mV at ss_cold and -0.45 mV at ff_hot, the
smallest spread of the lengths tried.
The old layout gave +0.1, +0.35 and -0.05 mV on the same staircase.
At -1.01 um the integrator bench at tt did not settle (its search moved 230 uV in the last
pass), because the imbalance it reads stepped by about 50 uV of input close to the balance.

The table compares the extracted core, nominal devices, before and after the redraw.
The new figures come from ``signoff run signoff/nscore.toml`` and from
``signoff sim signoff/colshape.toml integrator --corner tt,ss_cold --samples 0`` on uncommitted
work on top of commit 284d0f4, with the layout that is committed with this note.
The old ones come from the CI run of commit f4ea386, and the old offset at tt from the note
Crossovers of the mirrored core.

=====================  ========  ========  ============  ===========
Figure                 tt, old   tt, new   ss_cold, old  ss_cold, new
=====================  ========  ========  ============  ===========
gain                   12.763    12.716    12.84         12.791
ntf_zero               0.9023    0.9001    0.903         0.9014
offset_mv              -0.10     -0.038    not recorded  -0.223
kickback_mv            17.5      17.52     13.1          13.03
decision_time, ns      0.91      0.92      1.60          1.68
=====================  ========  ========  ============  ===========

At ff_hot the decision time is 0.72 ns (0.70 ns before).
