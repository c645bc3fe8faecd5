Design review
=============

The plan was reviewed before any circuit was designed. The reviewers had only the specification and the plan, worked concrete cases through it by hand, and reported eight faults with a failing case each. The plan was fixed for every one, and no limit was eased. The table below keeps the result, with the test or run that covers each fault and what it gave. Unless a result says otherwise it comes from the CI run of commit 46dcd8e, with every block simulated from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - DR1
     - The dummy unit never sampled the input, so only 255 units sampled, zero input fell at code 127.5 and the gain was 255/256. An ideal loop then missed the noise-shaping DC row by 0.58 LSB against 0.5.
     - high
     - The dummy samples vs and then goes to vrefn on the p side and vrefp on the n side. All 256 units sample, zero lies on the 127/128 threshold and a step is 1.8 V/256. The benches and the measurement code use this one transfer.
     - cdac bench prints ``full_scale_units``; ``tests/test_measure.py`` checks the transfer; ns_dc and testmode at every corner. Result: the sum of all weights is 255.96, 255.98 and 255.94 units at tt, ss_cold and ff_hot, and the dummy weighs 1.002 to 1.006 units. testmode converts its eight inputs with no error at all three corners, and ns_dc gives 0.107, 0.018 and 0.357 LSB.
   * - DR2
     - The bit cells could leave vs before the top plate opened. Each 10 ps of race through a 1 kOhm top-plate path loses 1.2% of the sampled charge, 1.3 LSB at -1 dBFS.
     - high
     - The sampler's delayed bottom-plate phase samp_late drives the bit cells of both CDACs, and every three-way switch breaks before it makes.
     - testmode with inputs out to 0.9 of full scale of each sign, ns_dc at -1 dBFS, every corner. Result: testmode, with inputs from code 13 to code 242, shows no code error and no offset at tt, ss_cold and ff_hot. ns_dc at -1 dBFS of each sign gives 0.107, 0.018 and 0.357 LSB against 0.5.
   * - DR3
     - r2 and r3 were outside the non-overlap generator. An overlap of 100 to 300 ps at ff_hot took the zero to 0.87 and g down by 3%.
     - high
     - One generator in the integrator orders r2 open, ns1, ns2, r2 closed, with r3 for test mode.
     - integrator bench driven through the block's own generator from one clock edge, ntf_zero at every corner. Result: the zero is 0.902 at tt and ff_hot. At ss_cold it is 0.985 and the row is missed, because the standard-threshold ns2 and r3 gates barely conduct at mid-rail at 1.71 V and -40 C. This stays open in signoff/pending.
   * - DR4
     - One balance search reads g times (1 + Vos/Vbal), and the input-referred offset (27 to 63 mV sigma) is larger than the 18 mV balance, so the gain row would pass or fail on offset.
     - high
     - Two searches per sample at residues +R and -R give the pair ratio from differences. The first-sharing loss is read from node voltages and the mean balance is the offset.
     - integrator bench with its bracketed search, 5 mismatch samples at every corner. Result: the bench now brackets each balance and converges in eight passes, as the failure note Gain search that did not settle describes. The mean balances of the mismatch samples lie between -45 and +52 mV at tt, and the gain is 11.81 to 13.93 at tt and 11.89 to 13.73 at ff_hot. At ss_cold it is 1.84 to 2.59 and missed, because the first sharing keeps only 0.14 to 0.19 of the residue.
   * - DR5
     - Kickback of the 15x pair onto the floating C3 lowers its overdrive at ss_cold, so g falls to about 12.4, and to 11.4 at the worst mismatch sample.
     - medium
     - The finger count is set from the extracted g at ss_cold, centred near 13, and the unit finger keeps kickback onto C3 near 3 mV.
     - integrator bench at ss_cold and ff_hot with mismatch. Result: with 15 fingers the nominal gain is 12.53 at tt and 12.51 at ff_hot. The comparator kicks the common mode of C3 down by 12.8, 17.5 and 23.2 mV per firing at ss_cold, tt and ff_hot, against about 3 mV in the plan. The bench drives the top plates and takes vcm from an ideal source, so the gain in the converter's own conditions is still open in signoff/pending.
   * - DR6
     - The comparator was budgeted at 1 mV rms and 0.6 pJ together, but with the main pair carrying a sixteenth of the current its noise is 3 to 5 mV at 0.6 pJ.
     - medium
     - The budget takes 4.6 mV rms with both pairs, shaped by the loop.
     - .noise of nscore with both pairs feeding the model, sndr at every corner. Result: not built yet. The model and its .noise estimate are listed in signoff/pending.
   * - DR7
     - The integrator noise counted only the ns2 sharing and a gain of 9.3. The ns1 sharing adds 80% more and the in-band gain is 10.5.
     - low
     - The noise table is restated at ff_hot (total 74 dB), and the model injects both sharings onto C3.
     - model unit test with a known kT/C injection, sndr at every corner. Result: not built yet. The model is listed in signoff/pending.
   * - DR8
     - The CI estimate left out the search benches and assumed a fast simulation rate.
     - medium
     - testmode converts its eight inputs in one run, ns_dc uses two levels, the integrator searches by bracketed false position inside one run, and each bench's time limit comes from the rate measured on the first whole converter.
     - CI wall time and the measured whole-converter rate. Result: CI on a clean clone took 47 minutes of wall time and 190 CPU-minutes on 8 cores. The whole converter simulates 0.61 us per CPU-minute at ``reltol=1e-5`` with KLU (ns_sine, 22.2 us in 36 CPU-minutes) and about 0.9 us per CPU-minute at ``reltol=1e-4`` (testmode). Each bench's time limit is at least twice its time in that run. On 2 cores the same CPU time would take about 95 minutes, inside the 120-minute limit but not by the margin the project wants, so CI time stays in signoff/pending.
