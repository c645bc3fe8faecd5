share_top gating hold on the routed logic
==========================================

The flow bench reports OpenSTA's clock-gating checks of the three gated phases on the routed
block. The gate of share_top (``clk & top_enable``) misses its hold check by 0.696 ns at the slow
corner and 0.340 ns at the fast corner (``python3 flow/run.py`` on commit f105574 with the gating
report of flow/gating.tcl).

Cause: top_enable is a latch that is open while clk is low, and its input (state is LAST_BIT) is
already 1 through the high half of B0. When clk falls the latch opens and its output rises about
1.9 ns after the edge at the clock port, but the clock tree brings the fall to the AND gate about
0.6 ns later than that. share_top can therefore pulse for up to about 0.6 ns at the end of B0's
high half, which would close ns1 for that time just before the B0 decision. The RTL runs in
d_cosim with no clock skew, so no converter bench can show it.

Fix, not yet made: build share_top from the kit's integrated clock gate
(sky130_fd_sc_hd__dlclkp_1, through the flow's OPENROAD_CLKGATE module), whose latch and AND share
one clock pin. A first try showed two things to settle first. The cell's latch has no reset, so
the logic bench's mid-frame resets see share_top finish its pulse where the RTL ends it at once,
and flow/gating.tcl and its parser look for a separate enable latch, so they must read the cell's
own GATE setup and hold checks instead. Until then the row stands in signoff/pending.
