Gain samples on the redrawn input row
=====================================

The core's input row was redrawn as one diffusion across the axis, with a dummy finger on the axis
and two at each end, so that the main fingers no longer stood at diffusion ends. It passed DRC,
LVS and the decision row, and nominal g was 12.79, 12.87 and 12.56 at tt, ss_cold and ff_hot. In
the CI attempt on commit 5952acc, however, the fixed-seed samples 3 to 5 of the integrator bench
gave pair ratios 12 to 21% below nominal and offsets up to +89 mV, so g fell to 10.47 at tt sample
4, 10.40 at ss_cold sample 3 and 10.09 at ss_cold sample 4, under the 10.5 limit. The redraw was
not kept at the time.

Cause
-----

The low samples were the luck of the draw, and both rows spread alike. The spread record ran the
integrator bench over the same 40 seeds at tt on the kept row and on the redrawn row of commit
edcde10, with the rest of the core and the bench unchanged (doc/records/gain_spread.md, sections
start, redraw-edcde10 and compare-rows, extracted core).

==================  ============  ============  ========  =========================
Figure              Kept row      Redrawn row   F test p  Correlation, seed by seed
==================  ============  ============  ========  =========================
g, mean and sigma   12.50, 0.84   12.52, 1.03   0.21      -0.11
Offset sigma, mV    51.0          68.9          0.063     +0.04
==================  ============  ============  ========  =========================

The correlations show that a seed draws a different die on each layout, because the extracted
netlist lists the devices in another order and each instance takes the next draw. Seeds 3, 4 and
5 give g of 10.77, 10.51 and 10.94 on the redrawn row and 13.57, 11.98 and 13.80 on the kept one,
while seed 35 is the kept row's lowest at 10.87 and gives 14.06 on the redrawn one. Neither sigma
differs from the other at the 5% level.

Both agree with the kit's own mismatch. In the models that signoff includes, each nfet_01v8
instance draws one threshold shift of 3.356 mV/sqrt(W L), with W and L in um, times three
geometry factors, which gives 10.6 mV for a 1 by 0.3 um finger. The main pair's difference is
then 15 mV and the integrator pair's 15/sqrt(15) = 3.9 mV, which reaches the main input times the
pair ratio of 14.2, so the offset should spread by about 57 mV. Forty seeds estimate a sigma within
0.81 to 1.18 of its true value nine times in ten, so 51 mV lies inside that range and 69 mV just
above it.

What five seeds show
--------------------

The rows' five fixed seeds catch a design that puts many dies out of range. If a share p of dies
misses the gain row, all five pass with a probability of (1 - p)^5, which is 95% at p = 1% and 86%
at p = 3%, so five seeds cannot tell a core with 1% of dies out from one with 3%, and they bound
no three-sigma range. Any layout change that reorders the devices also draws five new dies. The
spread record of 40 or more seeds at tt and ss_cold is therefore the evidence for g and the offset,
and the five seeds in CI guard against a gross fault.

Fix
---

The pair fingers were enlarged to 2 by 0.6 um, with main fingers of 2 by 0.7 um. That cuts a
finger's threshold spread from 10.6 to 3.8 mV, more than the area alone would, because the kit's
geometry factors fall with W and L, and the kit then predicts an offset sigma of about 21 mV. The row was redrawn as one
diffusion with the new fingers, and kept. Over 40 seeds it gives g of 12.87 with a sigma of 0.35
at tt and 12.70 with 0.41 at ss_cold, and offset sigmas of 22.1 and 21.5 mV (doc/records/gain_spread.md,
section resized, commit 6623a64, extracted core). The notes on the input row of 2 by 0.6 um
fingers and on the gain of the core with wider pair fingers give the layout and the gain steps.
