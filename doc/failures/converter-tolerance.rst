Whole-converter codes set by the simulator tolerance
====================================================

The testmode, ns_dc and ns_sine decks ran at ngspice's default ``reltol`` of 1e-3. In a full run
of main at 37811c1 the testmode deck converted the held input of ideal code 13 as 13, 13, 13, 10
and 21 in five frames at ss_cold, and the input of code 242 as 237. Near a balance the integration
error on the comparator's integration nodes decides the comparison, as the decision bench had
shown for 1 mV inputs.

Every run below simulated each block from its schematic. With ``reltol=1e-4`` and a 0.2 ns step,
``signoff sim`` of testmode converted all twelve frames
exactly at tt, ss_cold and ff_hot. At ss_cold, ``reltol=1e-5`` with a 0.1 ns step left all
twelve codes unchanged, so testmode keeps 1e-4.

The noise-shaping decks need more. ns_dc at ff_hot at ``reltol=1e-4`` and 0.2 ns against
``reltol=1e-5`` and 0.1 ns changed 9 of its 22 codes and moved the row's figure from 0.232 to
0.357 LSB. A decision flipped by integration error changes the charge on C3 and with it every code
that follows, so one flip reaches the rest of the run. ns_dc and ns_sine now run at ``reltol=1e-5``
with a 0.1 ns step. On ns_dc at ff_hot, ``reltol=1e-6`` with a 0.05 ns step left all 22 codes
unchanged. ns_sine at tt, compared with the CI run of 46dcd8e, kept all 44 of its codes at
``reltol=1e-6`` with a 0.05 ns step, which took 71 CPU-minutes against 36.

KLU converts the same codes as the default sparse solver in the whole-converter decks (testmode
at tt, ns_dc at tt, ss_cold and ff_hot) in half to two thirds of the CPU time, so those decks select
it. The integrator deck does not, because with KLU its first pass had not finished after
9.6 CPU-minutes against about 3 for the whole search with the sparse solver.

After the integrator switches moved to low threshold (commit 0953bc6), ns_sine at tt at
``reltol=1e-4`` with a 0.2 ns step gave the same 44 codes as at ``reltol=1e-5`` with a 0.1 ns
step, in 15.5 CPU-minutes against 30, on the schematics. ns_sine now runs at ``reltol=1e-4``, and
``make tolerance`` repeats the comparison for every deck that holds the comparator (the table is
Simulator tolerance in the doc folder).
