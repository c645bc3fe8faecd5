Bench steps cut for CI time
===========================

The integrator, ns_dc, testmode and cdac benches were made shorter to fit CI. Two of the first
settings failed and were changed. Every run below used nscore from its extracted layout and the
other blocks from their schematics, on commit 284d0f4 with the bench under trial, and ran ngspice
directly on the deck that ``signoff sim`` wrote.

Most of an integrator pass sat at its 0.5 ns maximum step (1012 of 2529 steps covered 506 of
its 580 ns), and each of its eight passes took about 30 s at tt. With a 2 ns step, ``reltol=1e-4``
and a bracket of 0.25 V either side of the balance instead of 0.4 V, six passes gave a gain of
12.789 at tt in 2.3 CPU-minutes, against 12.763 in 6.9 CPU-minutes before. A tenth of the
tolerance with half the step gave 12.807. At ss_cold, sample 2 stopped its search 245 uV short of
settled, over the bench's 200 uV bound, so the bench exits with an error there. With seven passes every
ss_cold sample settled, but the largest last step was 146 uV, so the bench keeps its eight passes.

ns_dc at ``reltol=1e-4`` with a 1 ns step took 6.4 CPU-minutes at ff_hot against 22, and gave the
same error figure (0.107 LSB), but against ``reltol=1e-5`` with a 0.5 ns step it moved 4 of its 22
codes. The moved codes traded places within their 8-sample blocks, so the averages did not change,
but a flipped decision is what the tolerance rule exists to catch. With a 0.2 ns step at
``reltol=1e-4`` the 22 codes equal those at ``reltol=1e-5`` with 0.1 ns, the deck's earlier
setting, in 9.2 CPU-minutes against 17 on a loaded machine. ns_dc keeps the 0.2 ns step.

ns_sine at tt at ``reltol=1e-4`` with a 1 ns step kept all 44 codes against ``reltol=1e-5`` with
0.5 ns, in 13 CPU-minutes against 30, and gave 0.1335 LSB rms and 13.82 uW as before.
testmode at ``reltol=1e-4`` with a 1 ns step converted its 12 frames at ff_hot exactly as at
``reltol=1e-5`` with 0.5 ns, in 3.7 CPU-minutes against about 6 before. The cdac bench reads
settled plates, and a 0.5 ns step in place of 20 ps gave the same weights to every printed digit
and settling times within 2 ps, in 28 s against 67 s.

These checks ran on the core of commit 284d0f4, and a full ``make tolerance`` then passed on a
redrawn core that was not kept. On the kept core ns_dc at ss_cold gave 0.107 LSB in the CI run of
commit 51ce442, where ``reltol=1e-5`` with 0.1 ns had given 0.170 LSB in the CI run of f4ea386, so
at ss_cold some codes differ between the two settings, although both are far inside the 0.5 LSB
limit. The ns_dc step is therefore not settled at ss_cold, and signoff/pending says so.

The narrower bracket was also a failure. In the CI run of commit 51ce442 the planted fault that
reverses the integrator pair was not caught, because at ss_cold sample 5 its balance, near -0.14 V,
fell outside the bracket and the run printed no gain. The bench again brackets each balance from
-0.35 to 0.45 V and from -0.45 to 0.35 V, as in the first release, where the fault was caught at
every sample. With that bracket, ``signoff sim`` of the integrator at ss_cold gave g from 11.88 to 14.13 over
the five samples, and on a copy with the pair reversed -14.18 to -11.83, a figure at every sample.

The ns_dc setting chosen here did not hold at ss_cold, where it flipped a decision (failure note on
the ns_dc codes at ss_cold). ns_dc went back to ``reltol=1e-5``, with a 1 ns step.

The integrator search was cut again later, from eight passes to four to seven. Most of the eight
passes went into the 0.8 V bracket, whose false-position points came within 8 mV of the balance
only in the third pass, and into two passes after the balance had settled to a few microvolts. The
search now starts on a bracket from -0.10 to 0.25 V and from -0.25 to 0.10 V, which holds a balance
with up to about 0.17 V of offset, and widens an end once to the old bracket where a balance lies
outside. Inside the bracket it steps to the secant through its last two readings, and it stops once
both trial points move by less than 100 uV. ``signoff sim`` of the integrator with the search of
commit 51ffb88, on a machine busy with seven other simulations, gave these results over the five
samples and the nominal devices of each corner:

| Corner | g over the samples | Nominal g | Passes | Minutes a run |
|---|---|---|---|---|
| tt | 11.98 to 13.81 | 12.745 | 5 | 1.7 |
| ss_cold | 11.88 to 14.13 | 12.834 | 5 to 8 | 1.9 |
| ff_hot | 11.87 to 13.45 | 12.531 | 4 to 6 | 1.5 |

Each g equals that of the eight-pass search in the CI run of 51ce442 to the printed digits. The
ss_cold runs still stopped at 50 uV, and at sample 2 the imbalance's numerical noise held the secant
steps near 50 uV for three passes, so the stop was raised to 100 uV, an eighth of a percent of g.
On a copy with the integrator pair reversed, also with the 50 uV stop, the search widened its
bracket at ss_cold sample 5 and gave -14.29 there, and -11.92 to -13.95 at the other samples.

The search was cut a third time for CI time. The imbalance turned out close to linear in the
trial input, with a slope near -0.13 per volt at tt, and a secant's error was about 0.41 per volt
times the errors of its two readings (8.4 mV and 0.58 mV at tt, then 2 uV). So the first trial
point is now the nominal balance of 85 mV, the second steps from it along that slope, and the
later ones take the secant through the last two readings. The search stops once the next secant
step is under 1 mV and its product with the earlier reading's distance is under 25e-6 V squared,
which bounds the error of that step near 10 uV, and it takes the secant's point as the balance.
Passes after the first end at 560 ns instead of 580 ns, after the last reading. ``signoff sim``
of the integrator at every corner, with 5 samples, ran this search and the one before side by
side, four runs of each at once on 8 cores:

| Corner | g over the samples | Largest change of g | Passes, before and now | Seconds a run, before and now |
|---|---|---|---|---|
| tt | 11.98 to 13.81 | 0.040% | 5 and 2 to 3 | 107 to 119 and 59 to 80 |
| ss_cold | 11.88 to 14.13 | 0.055% | 5 to 7 and 3 | 106 to 142 and 70 to 87 |
| ff_hot | 11.87 to 13.45 | 0.021% | 4 to 6 and 2 to 3 | 85 to 106 and 53 to 72 |

The changes of g lie inside the 0.14% that a tenth of the tolerance with half the step gives, and
the offsets agree within 0.05 mV. ``tolerance/run.py integrator`` with the new search passed at
every corner, at 0.14%, 0.03% and 0.09%. On a copy with the integrator pair reversed the search
took three or four passes and gave -14.36 to -11.94 at all 15 samples, which the row misses.
In the CI run of commit 1adb868 on a clean clone the integrator bench took 0.8 to 1.2 minutes a
run, 0.9 to 1.5 under the polarity fault, and the model bench 1.4 to 1.9. The spec phase took
1048 s and the fault phase 537 s, and CI as a whole 26.9 minutes and about 146 CPU-minutes.
