Top-plate wiring of the first capacitor array
=============================================

The first clean layout of the core put a c3_p track and a c3_n track side by side in each gap
between unit rows, and joined the bottom plates with one metal3 sheet under the whole array.
Its extracted netlist (pex check of signoff/nscore.toml) had 43.6 fF from c3_p to c3_n and
224 fF of wiring on each C3 top plate, about a quarter of C3.
Each C2 top plate had 64 fF, two thirds of C2, because the switches stood in the middle of the
rows, far from the array.

You now find the units of even rows reaching up for p and down for n and those of odd rows the
other way, so that each gap carries one net, and a grounded shield between the C2 and C3 tracks
beside the C2 row.
The bottom plates are joined by the unit rows and the two outer columns, so no metal3 lies under
the gap tracks.
The switches stand at the right end of both rows, the p and n switch of each kind side by side,
and the top-plate and C2 and C3 channel tracks keep 1.2 um from their neighbours.

=====================  ============  ========
Extracted wiring (fF)  first layout  now
=====================  ============  ========
c3_p to c3_n           43.6          14.8
c3_p, c3_n in total    224, 224      136, 143
c2_p, c2_n in total    64, 60        42, 40
top_p to top_n         12.4          7.2
=====================  ============  ========

Each C3 top plate keeps 92 to 97 fF to vss, about 5 fF for each unit, which follows the unit
count rather than the tracks.
