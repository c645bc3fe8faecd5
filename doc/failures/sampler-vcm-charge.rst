vcm pulled by the top-plate switches and the power-up charge
============================================================

In the test-mode deck at ss_cold vcm stayed between 0.74 and 0.88 V for the whole run instead of
0.90 V, and the LSB-array node of the p side fell to 0.022 V near code 242. Every 32 um top-plate
switch drew its channel charge from vcm when it closed and returned it when it opened, so vcm
moved at every sampling phase and fell by 7 mV at every conversion start. In test mode r3 also
passes the integrator pair's kickback to vcm, about 3.5 mV at tt at every comparator strobe, which
comes back when the comparator resets.

The low level was not a steady offset. The operating point leaves the floating LSB-array nodes
near 0.16 V, and their first reset draws about 1 pC from vcm, which fell to 0.74 V at ss_cold.
The top plates, the LSB-array nodes, C2 and, in test mode, C3 are returned to vcm every frame, so
they add to the decoupling. vcm therefore recovered with a time constant of 2.5 us at tt and
3.2 us at ss_cold rather than the 1.1 to 1.4 us of the divider and its own decoupling, and the
eight measured frames fell inside that recovery. Once the power-up charge has gone, a frame draws
no net charge. A 31-frame run of the sampler bench at tt on the earlier schematic settled at an
average of 0.8999 V, and the bench settles at 0.900 V at ff_hot too, so leakage draws nothing that
matters.

The top-plate switches are now 8 um per device instead of 32 um. The tracking time constant is
set by the 1 kOhm source driving the array and by the CDAC's own switches, so the narrower switch
still settles the array to 1/16 LSB 32 ns into the 50 ns sampling phase at ss_cold. Their drivers
shrank with them. The divider is 8 x 96 um of res_high_po instead of 8 x 120 um, which draws
1.17 uA at tt and 1.36 uA with ff devices and low resistors at -40 C. The decoupling is 16 units
of 1.25 pF instead of 4.

The figures below come from ``signoff sim`` at ss_cold on the schematic netlists, with the other
blocks as in main at abf6125. The testmode rows cover its eight measured frames, from 2.15 us.
The sampler bench starts its floating nodes at vcm and measures its last two frames, so it shows
the steady state.

.. list-table::
   :header-rows: 1

   * - Figure
     - 32 um switches, 5 pF
     - 8 um switches, 20 pF
   * - testmode vcm_min_v
     - 0.817 V
     - 0.853 V
   * - testmode lowest LSB-array node
     - 0.022 V
     - 0.042 V
   * - testmode_error
     - 0 LSB
     - 0 LSB
   * - sampler bench, dip at conversion start
     - 7.2 mV
     - 0.93 mV
   * - sampler bench, vcm peak to peak in a frame
     - 38 mV
     - 15 mV
   * - sampler bench, tracking time constant
     - 3.5 ns
     - 3.9 ns
   * - sampler bench, settled to 1/16 LSB after
     - 28 ns
     - 32 ns

The same test-mode run on main at 0953bc6, with the drawn core simulated from its extraction and
the other blocks from their schematics, gave a testmode_error of 0.625 LSB and a vcm_min_v of
0.815 V at ss_cold with the 32 um switches, and 0 LSB and 0.853 V with the 8 um ones.

The narrower switches and drivers save more than the divider adds. At tt the sampler bench
delivers 7.86 uW from vdda and the references against 8.50 uW before, and ns_sine at tt on the
schematics of abf6125 gave an analog power of 12.26 uW against 12.92 uW in the CI run of 46dcd8e.

vcm still starts each converter run with the power-up dip, now to 0.84 V at ss_cold, because the
charge comes from the CDAC's LSB-array nodes and not from the sampler. The larger decoupling
makes that dip shallower and its recovery longer, about 6 us. The tracking time constant misses
the 2.5 ns budget at ss_cold with either switch size.
