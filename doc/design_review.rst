Design review
=============

The plan was reviewed before any circuit was designed. The reviewers had only the specification and the plan, worked concrete cases through it by hand, and reported eight faults with a failing case each. The plan was fixed for every one, and no limit was eased. The table below keeps the result, with the test or run that covers each fault and what that run gave in the first whole converter.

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
     - cdac bench prints ``full_scale_units``; ``tests/test_measure.py`` checks the transfer; ns_dc and testmode at every corner. Result: RESULT_DR1
   * - DR2
     - The bit cells could leave vs before the top plate opened. Each 10 ps of race through a 1 kOhm top-plate path loses 1.2% of the sampled charge, 1.3 LSB at -1 dBFS.
     - high
     - The sampler's delayed bottom-plate phase samp_late drives the bit cells of both CDACs, and every three-way switch breaks before it makes.
     - testmode with inputs out to 0.9 of full scale of each sign, ns_dc at -1 dBFS, every corner. Result: RESULT_DR2
   * - DR3
     - r2 and r3 were outside the non-overlap generator. An overlap of 100 to 300 ps at ff_hot took the zero to 0.87 and g down by 3%.
     - high
     - One generator in the integrator orders r2 open, ns1, ns2, r2 closed, with r3 for test mode.
     - integrator bench driven through the block's own generator from one clock edge, ntf_zero at every corner. Result: RESULT_DR3
   * - DR4
     - One balance search reads g times (1 + Vos/Vbal), and the input-referred offset (27 to 63 mV sigma) is larger than the 18 mV balance, so the gain row would pass or fail on offset.
     - high
     - Two searches per sample at residues +R and -R give the pair ratio from differences. The first-sharing loss is read from node voltages and the mean balance is the offset.
     - integrator bench with its secant search, 5 mismatch samples at every corner. Result: RESULT_DR4
   * - DR5
     - Kickback of the 15x pair onto the floating C3 lowers its overdrive at ss_cold, so g falls to about 12.4, and to 11.4 at the worst mismatch sample.
     - medium
     - The finger count is set from the extracted g at ss_cold, centred near 13, and the unit finger keeps kickback onto C3 near 3 mV.
     - integrator bench at ss_cold and ff_hot with mismatch. Result: RESULT_DR5
   * - DR6
     - The comparator was budgeted at 1 mV rms and 0.6 pJ together, but with the main pair carrying a sixteenth of the current its noise is 3 to 5 mV at 0.6 pJ.
     - medium
     - The budget takes 4.6 mV rms with both pairs, shaped by the loop.
     - .noise of nscore with both pairs feeding the model, sndr at every corner. Result: RESULT_DR6
   * - DR7
     - The integrator noise counted only the ns2 sharing and a gain of 9.3. The ns1 sharing adds 80% more and the in-band gain is 10.5.
     - low
     - The noise table is restated at ff_hot (total 74 dB), and the model injects both sharings onto C3.
     - model unit test with a known kT/C injection, sndr at every corner. Result: RESULT_DR7
   * - DR8
     - The CI estimate left out the search benches and assumed a fast simulation rate.
     - medium
     - testmode converts its eight inputs in one run, ns_dc uses two levels, the integrator searches by secant inside one run, and each bench's time limit comes from the rate measured on the first whole converter.
     - CI wall time and the measured whole-converter rate. Result: RESULT_DR8
