ns_dc codes at ss_cold set by the tolerance
===========================================

To save CI time, ns_dc had moved from ``reltol=1e-5`` with a 0.1 ns step to ``reltol=1e-4`` with
0.2 ns, checked against the tighter setting at ff_hot only. At ss_cold the two settings did not
agree. In the CI run of commit 51ce442 the row gave 0.107 LSB, where the earlier setting had given
0.170 LSB in the CI run of f4ea386.

The runs below used ``signoff sim`` of ns_dc at ss_cold on commit fd1e156, nscore from its
extracted layout and the other blocks from their schematics, each in its own folder on one core of
a machine that ran seven other simulations beside it.

| Setting | Error (LSB) | Codes unlike the 1e-5, 0.1 ns run | Minutes |
|---|---|---|---|
| ``reltol=1e-4``, 0.2 ns (as in CI) | 0.107 | 6 of 22 | 10.4 |
| ``reltol=1e-5``, 0.1 ns | 0.170 | | 19.7 |
| ``reltol=1e-5``, 0.2 ns | 0.170 | 0 | 15.6 |
| ``reltol=1e-5``, 1 ns | 0.170 | 0 | 14.1 |
| ``reltol=1e-6``, 0.1 ns | 0.170 | 0 | 31 |

The ideal codes of the two levels are 242.08 and 13.92, so the loop puts out a 243 (or a 13) about
once in twelve samples, when its integrator state, creeping towards a threshold, crosses it. The
comparison at that crossing can have any small margin. At ``reltol=1e-4`` the integration error
was larger than the margin of one such comparison, the code came one sample early, and the later
codes of that level moved with it. The last 8-sample block of the negative level then held one 13
fewer, 1/8 LSB, and the removal of the mean offset of the two levels halves that to the 0.063 LSB
between the two figures. Both lie far inside the 0.5 LSB limit, but a flipped decision is what the
tolerance rule exists to catch.

The deck now runs at ``reltol=1e-5`` with a 1 ns step. At this tolerance the step no longer moves a
code, and the tenth of the tolerance gives the same 22 codes. The cost is about 4 CPU-minutes a
corner against the setting it replaces. ``make tolerance`` repeats the comparison at every corner
(Simulator tolerance in the doc folder).
