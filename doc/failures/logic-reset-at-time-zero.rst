Logic reset at time zero
========================

The first cut of the logic testbench declared ``rst_n`` with an initial value of 0. Every output
of sar_control stayed unknown until the first rising clock edge, although reset was low from the
start.

A variable's initial value creates no event, so the ``negedge rst_n`` term of the asynchronous
reset never fired, and the flip-flops were only cleared when the clock edge woke their process.

The testbenches now leave ``rst_n`` unassigned in its declaration and drive it low in the
initial block, which gives an x-to-0 edge at time zero. The reset test also applies reset with the
clock, the decision and the mode still unknown, and counts unknown output bits from then on.
