share_top gating hold on the routed logic
==========================================

The flow bench reported OpenSTA's clock-gating checks of the three gated phases on the routed
block. The gate of share_top (``clk & top_enable``) missed its hold check by 0.696 ns at the slow
corner and 0.340 ns at the fast corner (``python3 flow/run.py`` on commit f105574 with the gating
report of flow/gating.tcl).

Cause: top_enable was a latch that is open while clk is low, and its input (state is LAST_BIT) is
already 1 through the high half of B0. When clk fell the latch opened and its output rose about
1.9 ns after the edge at the clock port, but the clock tree brought the fall to the AND gate about
0.6 ns later than that. share_top could therefore pulse for up to about 0.6 ns at the end of B0's
high half, which would close ns1 for that time just before the B0 decision. The RTL runs in
d_cosim with no clock skew, so no converter bench could show it.

The same report gave the hold of comp_clk's and share_c3's gates as 49.45 to 49.64 ns, because
OpenSTA checked those enables against the clock edge one period before the one that launches them.
Their real margin was about -0.55 ns at the slow corner.

Fix
---

Each phase now comes from the kit's integrated clock gate, sky130_fd_sc_hd__dlclkp_1, which
rtl/sar_control.sv instantiates by name. The cell's latch and AND share one clock pin, so skew in the
clock tree can no longer open the AND while the latch passes a new enable.

========= ========= =========================== ================ ================
Phase     Cell      Enable                      Cell's clock pin Phase high while
========= ========= =========================== ================ ================
comp_clk  comp_gate bit_cycle                   ~clk             clk low
share_top top_gate  state is LAST_BIT           clk              clk high
share_c3  c3_gate   state is SHARE and not hold ~clk             clk low
========= ========= =========================== ================ ================

The flow bench now reads the cell's own setup and hold checks on its GATE pin. The enables are
launched by the rising edge of clk. For top_gate that edge closes the latch, and the library's hold
check is already taken there. For comp_gate and c3_gate that edge opens the latch, and the library
checks the hold at the closing edge half a period later, so flow/constraint.sdc adds a data check
from the falling edge at the cell's clock pin to GATE, moved to the same edge by a hold multicycle.
The report also times rst_n through the flip-flops' set and reset, which OpenSTA leaves out by
default. flow/gating.tcl traces each phase port back through buffers to its cell and each cell's
clock pin back to clk, and the bench fails unless the routed block holds exactly three dlclkp
cells, each on its own phase with the clock sense in the table.

``python3 flow/run.py`` on commit 8757a49 gave these margins, in ns, with 0.2 ns of clock
uncertainty included.

========= ====== ======= =======
Phase     Corner Setup   Hold
========= ====== ======= =======
comp_clk  slow   12.650  1.016
comp_clk  fast   14.248  0.203
share_top slow   36.349  2.098
share_top fast   38.755  0.514
share_c3  slow   11.888  1.180
share_c3  fast   13.977  0.257
========= ====== ======= =======

The setup margins are set by rst_n, which arrives 10 ns after the rising edge. The flow's own worst
slacks in that run were 2.322 ns for setup and 0.093 ns for hold, with 0 violations after detailed
routing. The setup slack is no longer 0, because no enable latch borrows time.

Reset
-----

The cell's latch has no reset. A pulse that is under way when rst_n falls runs to the clock edge
that normally ends it, and no pulse starts while rst_n is low, because the frame counter idles and
every enable is 0 by the next opening edge. The old RTL cleared its latches at once and cut such a
pulse short. At power-up a phase is unknown until its latch has been open once with rst_n low, so
you must hold rst_n low for at least one full clock period with the clock running.

The logic benches simulate the kit's own functional model of the cell. The frame model lets each
phase end at its own clock edge in reset, and the testbench checks that every pulse starts at its
clock edge, lasts exactly half a period and never starts in reset, and that resets in every half
cycle of the frame catch a pulse of each phase in progress. The old RTL fails this bench with 10
cut pulses. The reset test counts a gated phase as unknown only after its latch has been open in
reset. d_cosim runs the same RTL with the same cell model, so the converter benches see the routed
block's phases.
