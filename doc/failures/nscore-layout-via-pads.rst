Via pads too close in the first core layout
===========================================

The first drawing of the core failed the kit's KLayout deck with 582 metal1 spacing errors and 652
metal3 spacing errors, and Magic's rules found the same places.
The gate via sat on a square metal1 pad, and the device generator puts the poly contact only
0.275 um from the diffusion, so the pad came 0.105 um from the source and drain metal.
The metal3 pads of the track vias were 0.66 um tall, a size needed only where a stack passes
through metal3, and reached 0.22 um toward the next track.
Once the pads were cut to 0.38 um, two pads on one 0.3 um track still overhung it side by side and
left 0.02 um notches.
The gate via pad is now 0.26 um tall, the signal tracks are 0.42 um wide so that no pad overhangs
them, and only a metal3 pad passed through by a stack is tall.
The drc check of signoff/nscore.toml then found no violation.
