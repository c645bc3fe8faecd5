Design review
=============

The plan was reviewed before any circuit was designed. The reviewers had only the specification and the plan, worked concrete cases through it by hand, and reported eight faults with a failing case each. The plan was fixed for every one, and no limit was eased. The table below keeps the result, with the test or run that covers each fault and what it gave. Unless a result says otherwise it comes from the CI run of commit 1d38882, with nscore simulated from its extracted layout and the other blocks from their schematics.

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
     - cdac bench prints ``full_scale_units``; ``tests/test_measure.py`` checks the transfer; ns_dc and testmode at every corner. Result: the sum of all weights is 256.00, 256.02 and 256.00 units at tt, ss_cold and ff_hot, and the dummy weighs 1.002 to 1.006 units. testmode converts its eight inputs with no error at all three corners, and ns_dc gives 0.107, 0.170 and 0.107 LSB.
   * - DR2
     - The bit cells could leave vs before the top plate opened. Each 10 ps of race through a 1 kOhm top-plate path loses 1.2% of the sampled charge, 1.3 LSB at -1 dBFS.
     - high
     - The sampler's delayed bottom-plate phase samp_late drives the bit cells of both CDACs, and every three-way switch breaks before it makes.
     - testmode with inputs out to 0.9 of full scale of each sign, ns_dc at -1 dBFS, every corner. Result: testmode, with inputs from code 13 to code 242, shows no code error and no offset at tt, ss_cold and ff_hot. ns_dc at -1 dBFS of each sign gives 0.107, 0.170 and 0.107 LSB against 0.5.
   * - DR3
     - r2 and r3 were outside the non-overlap generator. An overlap of 100 to 300 ps at ff_hot took the zero to 0.87 and g down by 3%.
     - high
     - One generator in the integrator orders r2 open, ns1, ns2, r2 closed, with r3 for test mode.
     - integrator bench driven through the block's own generator from one clock edge, ntf_zero at every corner. Result: the zero is 0.902, 0.903 and 0.901 at tt, ss_cold and ff_hot. The first run had missed it at ss_cold (0.985) because the switches were standard-threshold, which R2 below repaired.
   * - DR4
     - One balance search reads g times (1 + Vos/Vbal), and the input-referred offset (27 to 63 mV sigma) is larger than the 18 mV balance, so the gain row would pass or fail on offset.
     - high
     - Two searches per sample at residues +R and -R give the pair ratio from differences. The first-sharing loss is read from node voltages and the mean balance is the offset.
     - integrator bench with its bracketed search, 5 mismatch samples at every corner. Result: every one of the 18 runs converges. The mean balances of the mismatch samples lie between -52.2 and +15.7 mV at the top plates, and the gain stays between 11.87 and 14.13 over all corners and samples.
   * - DR5
     - Kickback of the 15x pair onto the floating C3 lowers its overdrive at ss_cold, so g falls to about 12.4, and to 11.4 at the worst mismatch sample.
     - medium
     - The finger count is set from the extracted g at ss_cold, centred near 13, and the unit finger keeps kickback onto C3 near 3 mV.
     - integrator bench at ss_cold and ff_hot with mismatch. Result: with 15 fingers and the gain measured in the converter's own conditions (R4 below), the nominal gain is 12.76, 12.84 and 12.54 at tt, ss_cold and ff_hot, and the lowest sample is 11.87. The kickback onto C3 is 17.5, 13.1 and 22.8 mV per firing at tt, ss_cold and ff_hot, well above the plan's 3 mV, and the gain is centred with it included.
   * - DR6
     - The comparator was budgeted at 1 mV rms and 0.6 pJ together, but with the main pair carrying a sixteenth of the current its noise is 3 to 5 mV at 0.6 pJ.
     - medium
     - The budget takes 4.6 mV rms with both pairs, shaped by the loop.
     - .noise of nscore with both pairs feeding the model, sndr at every corner. Result: in the CI run of f4ea386 the model bench's .noise estimate of the extracted core is 11.7, 15.8 and 11.3 mV rms per decision at the main input at tt, ss_cold and ff_hot, above the 4.6 mV of the budget. The estimate is made at a static bias and is likely high, as the datasheet explains. With it the model gives 67.8 to 70.5 dB over every corner and sample, against 62 dB, and the comparator is the largest noise source at tt (71.5 dB alone).
   * - DR7
     - The integrator noise counted only the ns2 sharing and a gain of 9.3. The ns1 sharing adds 80% more and the in-band gain is 10.5.
     - low
     - The noise table is restated at ff_hot (total 74 dB), and the model injects both sharings onto C3.
     - model unit test with a known kT/C injection, sndr at every corner. Result: the model injects the reset of C2, the ns1 sharing and the ns2 sharing, drawn from the named sharing seed. tests/test_loop.py checks their variances against kT/C formulas typed into the test and each source's in-band power against its prediction within 0.5 dB. At tt the charge sharing alone gives 76.3 dB, which the records' noise budget shows.
   * - DR8
     - The CI estimate left out the search benches and assumed a fast simulation rate.
     - medium
     - testmode converts its eight inputs in one run, ns_dc uses two levels, the integrator searches by bracketed false position inside one run, and each bench's time limit comes from the rate measured on the first whole converter.
     - CI wall time and the measured whole-converter rate. Result: CI on a clean clone of commit f4ea386, with the model, agreement and flow benches, took 83 minutes of wall time and 332 CPU-minutes on 8 cores. The longest runs were ns_dc at about 22 minutes and ns_sine at about 20 minutes each, with eight runs at once. Three rounds of cuts later (failure note Bench steps cut for CI time), CI on a clean clone of commit 1adb868 took 26.9 minutes of wall time and about 146 CPU-minutes, within the bounds of 30 minutes and 200 CPU-minutes.

Corners and mismatch
--------------------

A second set of faults came from the first full run at every corner with mismatch, with every block still simulated from its schematic. Each was repaired without easing a limit. The results below come from the CI run of commit 1d38882, with nscore simulated from its extracted layout and the other blocks from their schematics, unless a result names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - R1
     - The whole-converter decks ran at ngspice's default tolerance. At ss_cold the test-mode deck converted the held input of code 13 as 13, 13, 13, 10 and 21 in five frames, and 242 as 237, because integration error on the comparator's integration nodes decided inputs near a balance.
     - high
     - Every deck that holds the comparator sets its own ``reltol`` and step (testmode and ns_sine 1e-4 with a 0.2 ns step, ns_dc, decision and integrator 1e-5), chosen so that a tenth of the tolerance and half the step change no code. ``make tolerance`` repeats that comparison and writes the table Simulator tolerance in the doc folder. The failure note Whole-converter codes set by the simulator tolerance has the runs that chose each setting.
     - testmode, ns_dc and ns_sine at every corner in CI, and ``make tolerance``. Result: testmode converts its eight inputs with no error and no offset at tt, ss_cold and ff_hot, ns_dc gives 0.107, 0.170 and 0.107 LSB, and ns_sine 0.134 LSB rms at tt. The tightened runs of the failure note left every code unchanged. A full ``make tolerance`` run of this commit had not finished when these results were written, so its table is not yet in the doc folder. ns_dc later ran at 1e-4 for CI time, flipped a decision at ss_cold, and went back to 1e-5 with a 1 ns step (failure note ns_dc codes at ss_cold set by the tolerance), and the table of the later run holds every deck at every corner.
   * - R2
     - ns1, ns2, r2 and r3 were standard-threshold transmission gates carrying mid-rail voltages. At ss_cold ns1 and r2 were about 1.1 MOhm and ns2 0.45 MOhm at 0.9 V, so the first sharing kept 0.15 of the residue instead of 8/9, the zero read 0.963 and r3 could not clear C3 in its half cycle.
     - high
     - The four switches are low-threshold transmission gates (ns1, ns2 and r2 0.42/0.15 um N with 0.84/0.35 um P, r3 1/0.15 um N with 2/0.35 um P), and C2 was trimmed from 4.85 to 4.6 um units for their junctions and the extracted wiring. The failure note Integrator switches at the slow crossing corners has the crossing runs.
     - integrator bench at every corner, and its run at the four crossing corners of ``make crossings``. Result: the first sharing keeps 0.880, 0.881 and 0.877 of the residue at tt, ss_cold and ff_hot, the zero is 0.902, 0.903 and 0.901, and the crossing corners give 0.901 to 0.904 (doc/crossings.md, run of commit d6af9c4).
   * - R3
     - The gain bench could not give g. Its secant search started from fixed points and ran six passes, so 10 of 15 runs printed no gain, and at ss_cold its standard-threshold top-plate drive switch passed 29.6 mV of a 70 mV residue, which made g read 33.
     - high
     - Each balance is found by Illinois false position inside a fixed bracket in eight passes, the imbalance is read before the latch conducts, a run whose balance leaves its bracket, whose comparator does not fire, whose readings fail or whose search does not settle exits with an error, and every figure checks that its measure ran. The zero comes from the difference of a +R and a -R frame. The failure note Gain search that did not settle gives the causes. To save CI time the search later took secant steps from a bracket about the nominal balance, widened once where needed, and stopped once a step was under 100 uV, in four to seven passes. It now starts at the nominal balance, steps along the nominal slope and then by secant, and stops once the next secant step is under 1 mV with an error under about 10 uV, in two to four passes (failure note Bench steps cut for CI time).
     - integrator bench, 5 mismatch samples at every corner, and ``tests/test_integrator_search.py``, which runs the bench's own search on a stand-in circuit with a known pair ratio, offset, sharing loss and zero. Result: all 18 runs print their figures. The mean balance of the samples, the input-referred offset, lies between -52.2 and +15.7 mV. Each of the 18 runs took about 5 minutes of wall time in CI, with eight runs at once on 8 cores.
   * - R4
     - g was measured with driven top plates and an ideal 0.90 V vcm, while in the converter the top plates float after the sampler's switches open and vcm comes from the divider, 30 to 90 mV lower. g read 12.3 to 12.5, below the middle of its window, and the kickback onto C3 was 13 to 23 mV per firing.
     - high
     - The bench holds the sampler and both CDAC sides. Every residue and every trial balance is a sampled input, so the top plates float through the sharing and the firing and vcm is the sampler's own. The failure note Integrator gain measured away from the converter's conditions gives the change. g sits near 13 with 15 fingers on the extracted core, so the finger count stays at 15. The kickback was not cut, because g with it is already centred. The layout shields the C3 plates, after the first drawing coupled the ns2 and r2 lines into them (failure note Clock and switch lines coupling into the extracted core).
     - integrator bench at every corner with 5 mismatch samples, on the extracted core. Result: nominal g is 12.76, 12.84 and 12.54 at tt, ss_cold and ff_hot, and the samples lie between 11.98 and 13.81 at tt, 11.87 and 14.13 at ss_cold and 11.88 and 13.47 at ff_hot. The kickback onto C3 is 17.5, 13.1 and 22.8 mV per firing, and the bench's lowest vcm is 0.892 to 0.899 V.
   * - R5
     - vcm sat at 0.865 V at tt and 0.81 V at ss_cold instead of 0.90 V and fell about 9 mV at every conversion start, because the four 32 um top-plate switches drew their channel charge from it, and at ss_cold one LSB-array node reached 0.12 V near code 13.
     - medium
     - The top-plate switches are 8 um and their drivers shrank with them, the divider is 8 x 96 um of res_high_po, and the decoupling is 16 units of 1.25 pF. The whole-converter benches print ``vcm_min_v``. The failure note vcm pulled by the top-plate switches and the power-up charge has the runs. What is left is the power-up charge of the floating LSB-array nodes, which comes from the CDAC and is drawn once.
     - testmode at every corner, ns_dc and ns_sine, and the sampler bench. Result: vcm_min_v in testmode is 0.868, 0.853 and 0.860 V at tt, ss_cold and ff_hot, and ns_dc's lowest vcm is 0.863, 0.844 and 0.859 V, and ns_sine's 0.869 V at tt. The sampler bench's dip at a conversion start is under 1.4 mV at every crossing corner. Its tracking time constant at ss_cold, 3.9 ns against 2.5 ns in the plan, stays in signoff/pending, although the array still settles to 1/16 LSB 32 ns into the 50 ns sampling phase.

Second review of the plan
-------------------------

A second reading of the plan against the specification found one more fault, before the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - SR1
     - No configuration checked or extracted the drawn core. With one configuration of kind models, a layout with a swapped C3 connection or with parasitics that moved g to 17 would have passed, because the integrator, decision and converter benches ran on the schematic.
     - high
     - signoff/nscore.toml of kind analog holds the drawn core, so DRC, LVS and extraction run on every landing, and its decision_time row runs on the extracted core with the SR latch's input capacitance as load. In signoff/colshape.toml nscore has its layout key, so the integrator, decision and converter benches simulate the extracted core. The model will take a and g from the same integrator bench.
     - ``signoff run signoff/nscore.toml`` in CI and its planted layout fault, one integrator-pair finger whose gate is on the main input, which must fail LVS. Result: nscore passes DRC, LVS and extraction, its decision_time is 0.91, 1.60 and 0.70 ns at tt, ss_cold and ff_hot, and the planted finger fault fails LVS, so signoff/nscore.toml ends in SIGNOFF PASS.

Review of the first release
---------------------------

The first release, with the core drawn and every row met, was reviewed against the specification after its CI run of commit f96ad63. Six findings came with a failing case, and each was repaired without easing a limit. Unless a result names another run, it comes from the CI run of commit 51ce442 on a clean clone, with nscore simulated from its extracted layout and the other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - V1
     - The SNDR row ran three of the five mismatch samples, and its stretch row only tt. The worst of the three, ss_cold sample 3, gave 67.78 dB and 70.9 dB with its noise off, against 85.5 dB at tt, so the unshaped CDAC weight error sets the tail, and three seeds cannot bound it. Doubling that sample's weight errors gave 64.0 dB.
     - high
     - The locked sndr and sndr_stretch rows run 5 samples at every corner, so the model bench runs 15 times. ``make records`` adds a Monte Carlo of 1000 CDAC weight sets, each side's units, dummy and bridge drawn from the kit's MIM mismatch (0.094% for a unit), with the worst sample's a, g, offset and noise.
     - sndr and sndr_stretch in CI, and the weight record (Weight spread in the records folder, model, run of commit 51ce442 on the parameters of ff_hot sample 3 from the CI run). Result: the 15 runs give 69.11 to 72.50 dB at tt, 69.44 to 73.75 dB at ss_cold and 68.26 to 72.04 dB at ff_hot, so sndr holds with 6.3 dB to spare at its worst sample, ff_hot sample 3, and sndr_stretch (68 dB) is met at every sample. Sample 3 is the worst at every corner, because its weights are. The Monte Carlo gives a median of 71.20 dB, a 1st percentile of 68.13 dB and a minimum of 67.12 dB, with no set below 62 dB and 0.7% below 68 dB. With noise off its 1st percentile is 70.66 dB.
   * - V2
     - The comparator noise came from ``.noise`` at a static clock level, where the tail and the clock inverters are half on, about 6 uS a pair finger against 50 to 80 uS in a decision. It gave 11.7 mV rms at tt and 15.8 mV at ss_cold, above a hand estimate of 4 to 6.6 mV, and ss_cold above tt although its kT is lower and its integration longer.
     - medium
     - The model bench takes its bias from a noiseless decision of the extracted core. It reads every node of the pairs, the latch, C3 and the tail at mid-integration, sets the clock high and holds those nodes there through 1 kH bench inductors, and fails when the static tail current or a drain differs by more than 10% from the transient's, a drain check that W3 later replaced with a pair finger's current and gm. The density is weighted by the decision's own window. A transient S-curve with seeded noise currents that follow each side's gm measures the same figure outside CI (``make noise``). The model uses the estimate, and no code compares it with the S-curve. The two differed by more than 30%, whose cause, the estimate's window, was found in the review of the records (W1). The failure note on the noise bias has the steps.
     - model bench in CI at every corner, and the noise record (Comparator noise in the records folder, run of commit d8c13f8 on the extracted core). Result: the estimate is 7.68, 5.93 and 9.13 mV rms at tt, ss_cold and ff_hot, with the static tail within 2% of the transient's at tt. The S-curve gives 4.39 mV (95% interval 4.02 to 4.79) at tt and 3.72 mV (3.42 to 4.05) at ss_cold, 0.57 and 0.63 of the estimate. After the window was taken from the pairs' gm (W1), the two agree within 13% at every corner.
   * - V3
     - The main pair, which sets g, sits on diffusion ends. Each half of the input row is a diffusion of its own on either side of a 0.6 um gap, with the two main fingers innermost, while 14 of the 15 integrator fingers of each side stand inside. A 5 to 10% current shift at the ends would take the lowest sample, 11.87 at ss_cold, to 10.7 to 11.3.
     - medium-low
     - Fixed with the resize of the pairs (W5, W6). The row is one diffusion across the axis, with a dummy on the axis and two at each end, and the fingers stand in drain-sharing units of two ordered ABBA, so tail lies on the axis and at both ends and every dummy sits on tail. Each main and integrator finger has a finger on both sides. The earlier redraw's low samples were the luck of the draw, not a fault of the row (the failure note on the gain samples of the redrawn input row).
     - ``signoff run signoff/nscore.toml`` on commit 6623a64, and the spread record (Spread of the core's gain and offset in the records folder, extracted core). Result: DRC and LVS clean, decision time 0.88, 1.54 and 1.10 ns at ff_hot, ss_cold and tt, the planted finger fault still fails LVS. Over the same 40 seeds at tt the kept row and the earlier redraw gave offset sigmas of 51.0 and 68.9 mV, an F test p of 0.063, and seed-by-seed correlations of -0.11 for g and +0.04 for the offset. The redrawn row of the resized core gives g of 12.87 (sigma 0.35) at tt and 12.70 (0.41) at ss_cold over 40 seeds.
   * - V4
     - The agreement row compares 5 averages of 8 samples, half a cycle of 25 kHz. A difference of 0.15 LSB rms that fell in band would cap SNDR near 55 to 60 dB, so the model was checked only above its own floor.
     - medium
     - ``make agreement-record`` runs the whole converter at tt on the extracted core against the model with its noise off on the same sampled inputs. Side-by-side spectra of one 256-sample record would hold only four in-band bins, three of them the sine's harmonics, so the record instead pools four runs of 256 samples, with coherent -1 dBFS sines in bins 1 to 3 at different phases, and measures the in-band power of the code difference after a decimation filter, with a 90% upper bound from a chi-square of the estimate's equivalent degrees of freedom.
     - the agreement record (Agreement of the whole converter with the model in the records folder, four runs of 90 CPU-minutes each on commit fd1e156's converter). Result: the difference less the tone at the sine's bin is -81.55 dBFS in band, with a 90% bound of -79.64 dBFS, 16.6 dB below the -63 dBFS that would hold SNDR to 62 dB and 6.1 dB below the model's own noise. The tone itself is a gain 0.056 to 0.070% higher and a delay of 2.6 to 3.0 ns in the transistors, which SNDR does not count and which stands in signoff/pending until the model explains it. The whole difference with its tone is -64.04 dBFS.
   * - V5
     - The flow's worst setup slack of 0 ns said nothing, because it is two clock-gating latches borrowing time.
     - low
     - The flow bench prints OpenSTA's own clock-gating checks at the slow and fast corners, with a probe register on each gated phase's port net, because OpenSTA makes a gating check only where a register clock pin lies downstream, and each enable latch's time borrowed against the most it may borrow. The datasheet says the latches are intended clock gating.
     - flow bench in CI, and ``tests/test_flow_report.py`` on a recorded report. Result: the worst setup slack stays 0 ns and the worst hold slack 0.109 ns, with no routing violation. The gating setup checks pass with 22.26 ns or more, and at the slow corner comp_enable borrows 3.06 ns and c3_enable 2.88 ns of about 24.6 ns that each may borrow. The checks found a real fault. The gate of share_top misses its hold check by 0.696 ns at slow and 0.340 ns at fast, so share_top can pulse for up to 0.6 ns at the end of B0 on the routed logic. It stands in signoff/pending with its failure note, and the fix, the kit's integrated clock gate, is not made yet.
   * - V6
     - signoff/pending carried a 'tool:' row saying that signoff mislabels the converter's figures as schematic, but signoff's word is right for a netlist that still holds the sampler, the CDAC and the SR latch as schematics.
     - low
     - The row is removed. The README names each figure's source from the netlists.
     - signoff/pending. Result: the row is gone, and the README's results table gives each row's source.

Review of the records
---------------------

The changes after commit fd1e156 were reviewed for whether the noise, agreement and timing records measure what they claim, before the core is resized. Four findings came with a failing case, and each was repaired without easing a limit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - W1
     - The comparator noise estimate was about 1.75 times the S-curve. Its window was the drains' fall from their peak to the end level over their slope at mid-integration, a straight line at the steepest slope, which equals the integral of gm dt over gm at mid-integration only if gm/I and the drain capacitance stay constant. At tt the 7.68 mV estimate over its 75 ps window implied about 97 nV/rtHz, no more than the pairs' channel noise alone, while the S-curve's 4.39 mV needed a window near 246 ps. The datasheet and V2 said that the model takes the larger figure, which no code did, and the S-curve had not run at ff_hot.
     - medium
     - The model bench saves one integrator-pair finger of each side in the noiseless decision and takes the window as the integral of its gm from the clock edge until the latch nodes have split by half the supply, over its gm at mid-integration. The .noise run prints its summary by device, and the bench groups the devices by their terminals, refers each group to the main input with the same window and fails when the groups do not add up to the total within 2%. The S-curve runs at tt, ss_cold and ff_hot, with its noise on until the latch split. The claim that the model takes the larger figure is gone.
     - the noise record (Comparator noise in the records folder, ``make noise`` on commit fd105f4, extracted core, nominal devices), and the model bench in CI. Result: windows of 0.339, 0.451 and 0.281 ns give estimates of 4.16, 3.34 and 4.79 mV rms at tt, ss_cold and ff_hot, against S-curves of 4.71 (4.33 to 5.12), 3.71 (3.42 to 4.04) and 5.37 (4.94 to 5.84) mV, so the S-curve is 1.13, 1.11 and 1.12 times the estimate. The integrator pair makes 87% of the variance, its switches and logic 6 to 7%, the main pair 6%. At tt with nominal devices the model's SNDR rose from 72.63 to 74.53 dB (records of this commit).
   * - W2
     - The long agreement record of 256 samples held round(31.25 kHz x 256 / 2 MHz) = 4 in-band bins. With the sine in bin 1, bins 2 to 4 are its harmonics, so noise and distortion could not be told apart, and a 3 dB excess test on noise-like content trips by chance with a probability of about 0.33 on one bin.
     - medium
     - The record compares the in-band power of the code difference, transistors less model on the same sampled inputs, after a tapered DFT brick wall to 31.25 kHz, pooled over four runs of 256 samples with coherent sines in bins 1 to 3 at different phases, run side by side on four cores outside CI. It gives the power in dBFS with a chi-square 90% upper bound and sets it beside the noise that would hold SNDR to 62 dB and the model's own noise. This method made the first agreement record (V4).
     - the agreement record (Agreement of the whole converter with the model in the records folder, four runs on fd1e156's converter). Result: the difference less its tone at the sine's bin is -81.55 dBFS, with a 90% bound of -79.64 dBFS, 16.6 dB below the -63 dBFS that holds SNDR to 62 dB. The tone is a gain 0.056 to 0.070% higher and a delay of 2.6 to 3.0 ns in the transistors, listed in signoff/pending.
   * - W3
     - Half of the noise bench's bias check could not fail. It compared static drain voltages with the transient's, but the drains are held through the 1 kH bench inductors, so at DC they were equal by construction (1.5501 V and 1.5501 V in the record).
     - low
     - The drain comparison is gone. The bench compares the tail current and one pair finger's current and gm on each side, from the operating point against the transient at mid-integration, and fails beyond 10%. The finger's terminals are held as well, so its figures fail only when a hold misses its node, while the tail's gate (clk_b) is free.
     - the noise record and a direct trial at tt. Result: the tail is within 2.07, 1.98 and 2.16% at tt, ss_cold and ff_hot, and the fingers within 0.06%. With the hold on xp left out the finger current was 14.9% off, and with the hold on the tail left out the tail was 10.4% off, and each trial failed the check.
   * - W4
     - Every gated phase could glitch on the routed logic. share_top missed its gating hold by 0.70 ns at the slow corner and 0.34 ns at the fast. For comp_clk and share_c3 the flow bench printed hold figures of 49.45 to 49.64 ns, one period too large, so the figure could not fail, and the state flops' asynchronous set and reset could change their enables while the latch was closed.
     - medium
     - The three phases come from the kit's integrated clock gate, sky130_fd_sc_hd__dlclkp_1, whose latch and AND share one clock pin, with the inverted clock for comp_clk and share_c3. The RTL instantiates the cell, and the logic benches and d_cosim simulate the kit's own functional model of it. The flow bench checks the hold of each inverted gate against the edge that opens its latch, times rst_n through the flip-flops' set and reset, and fails unless the routed netlist holds exactly the three cells on their phases. A pulse under way when rst_n falls runs to its normal end, and the logic bench resets the block in every half cycle of the frame and checks that no pulse is cut or starts in reset.
     - flow bench and logic benches in CI, and ``tests/test_flow_report.py`` on a recorded report. Result: in the flow run of commit 8757a49 the setup margins are 11.89 ns or more, and the hold margins 1.016, 2.098 and 1.180 ns at slow and 0.203, 0.514 and 0.257 ns at fast for comp_clk, share_top and share_c3. The flow's worst setup slack is 2.32 ns and its worst hold slack 0.093 ns. The logic bench caught a pulse in progress at reset for every phase, with no failure, while the old RTL gave 189 failures. logic_gating_hold is gone from signoff/pending.

Review of the core's gain and offset
------------------------------------

The core's g and offset were reviewed on commit fd1e156 over 40 mismatch seeds, before the CDAC is drawn, because every converter row and the CDAC's trim rest on them. Two findings came with a failing case, and each was repaired without easing a limit. The spread record holds every figure below, from ``make gain-spread`` on the extracted core with the other blocks from their schematics, at commit 672ea00 before the change and 6623a64 after it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - W5
     - The gain row's five fixed seeds gave 11.87 to 14.13, but over 40 seeds g had a mean of 12.50 and a sigma of 0.84 at tt, and 12.47 and 1.05 at ss_cold, so mean minus three sigma reached 9.97 and 9.32, under the 10.5 limit. Five seeds cannot tell a core with 1% of its dies out of range from one with 3%, and a layout change that reorders the devices draws five new dies, which is how the earlier redraw of the input row failed its five seeds while the kept row passed.
     - medium
     - Each pair finger grew from 1 by 0.3 um to 2 by 0.6 um. The larger gates let the clock's kick pull C3 down 23 mV instead of 7 mV at tt, which starved the integrator pair and dropped g to 11.25, so the main fingers were lengthened to 0.7 um to centre g again, and the C3 units grew from 4.95 to 5.03 um to centre the zero. ``make gain-spread`` runs the integrator bench over 40 seeds at tt and ss_cold into the spread record, one section for each design, and compares two sections seed by seed.
     - the spread record, and the integrator bench with nominal devices at commit 6623a64. Result: g has a mean of 12.87 and a sigma of 0.35 at tt (11.83 to 13.91 at three sigma) and 12.70 and 0.41 at ss_cold (11.46 to 13.94), with every seed inside 12.04 to 13.63 and 11.69 to 13.59. With nominal devices g is 12.84, 12.67 and 12.68 and the zero 0.901, 0.903 and 0.900 at tt, ss_cold and ff_hot.
   * - W6
     - The offset at the top plates spread by 51.0 mV sigma at tt and 50.3 mV at ss_cold, against the plan's 30 mV. Test mode holds the integrator in reset, so the whole offset shifts the raw codes, and the test-mode inputs reach codes 13 and 242, 86.8 mV at the top plates from the ends of the range. Three of the 40 seeds at tt went beyond that (7.5%, 10.1% by the normal fit), so a production test with those inputs would clip on those dies.
     - medium
     - The same resize. In the kit's models each nfet_01v8 instance draws one threshold shift of 3.356 mV/sqrt(W L) times three geometry factors, 10.6 mV for the old finger and 3.8 mV for the new one, and the integrator pair's part reaches the main input times the pair ratio. That predicts 57 mV before and 21 mV after. The kick's differential part, which adds to the integrator pair's input during the decision, is printed by the integrator bench beside its common mode.
     - the spread record. Result: the offset sigma is 22.1 mV at tt (90% bounds 18.6 to 27.2) and 21.5 mV at ss_cold (18.2 to 26.5), so three sigma about the mean spans -67.5 to 64.9 mV and -65.7 to 63.3 mV, inside the 86.8 mV margin, and no seed goes beyond it. When the imbalance is read the kick's differential part is -0.30 mV on average and 0.62 mV at most, under the plan's 3 mV. Its common mode is 23 mV then and 52 mV after the decision, which the plan's 3 mV does not cover, but it is harmless because C3 floats through the conversion and takes its charge back when the comparator resets, as the zero over eight firings (0.900 to 0.903) shows. Its effect on the pair's share is inside g, which the longer main fingers centred. The decision bench of the converter gives 0.929, 1.615 and 1.157 ns and 0.745, 0.517 and 0.614 pJ at ff_hot, ss_cold and tt (signoff sim at commit 17c5172), against 0.47, 0.32 and 0.37 pJ before, so the energy at tt exceeds the plan's 0.6 pJ by 2%. The noise per decision at tt fell from 4.16 to 3.11 mV by the model bench's estimate and from 4.71 to 3.23 mV by the S-curve (``make noise`` on commit 17c5172, 95% interval 2.58 to 4.04 mV), but the S-curve's fitted memory of the last decision grew from -0.75 to -8.2 mV and its ss_cold run stopped, which stands in signoff/pending. The integrator pair's gate is about 87 fF, 9.5% of the C3 node, from the operating point of one 2 by 0.6 um finger at 0.7 V gate-source (a scratch deck), under the plan's 10%.

