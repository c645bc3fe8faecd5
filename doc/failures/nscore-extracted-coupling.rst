Clock and switch lines coupling into the extracted core
=======================================================

Once nscore was simulated from its extracted layout (commit 0953bc6, capacitance only), the
decision bench stopped deciding 1 mV correctly at tt and at three of the four crossing corners, and
the integrator bench stopped finding its balances at tt and at every crossing corner ("a balance
lies outside its bracket").
The same benches pass on the schematics of that commit.

In the decision bench at tt, xp was 52 to 54 mV below xn half a nanosecond after each clock edge,
whatever the sign of the input, so every cycle gave the same decision.
The bench decided correctly from 10 mV differential and failed at 6 mV.
The extracted wiring couples comp_clk to outn with 9.2 fF and outn to ln_n with 5.9 fF, while outp
has no such neighbour (22.9 fF of wiring on outp, 33.8 fF on outn).
In a copy of the extracted netlist whose capacitances on outp and outn were set to the mean of each
and its mirror image, the deck decided 1 mV correctly in 2.87 ns.
With every wiring capacitance removed it took 0.60 ns.
Making only the tail's coupling to xp and xn equal (15.8 and 8.1 fF) did not help.

In the integrator bench at tt, two switch control lines each couple to one C3 plate, ns2 to c3_p
with 4.2 fF and r2 to c3_n with 3.5 fF.
Each 1.8 V edge moved that plate by 5 to 6 mV, as large as the step that a 10 LSB residue leaves on
C3.
When ns2 opened, c3_p fell by 6.1 mV, and when r2 closed, c3_n rose by 6 mV, so after the first
sharing C3 held 8.2 mV where the schematic holds 5.7 mV.
The integrator pair multiplies every such error by about 15 at the comparator.

The fix is the second layout, which draws the comparator and the switches as a p half and its
mirror image, keeps the non-overlap logic and its lines away from the analog nets, and shields the
C3 plates, so no analog net couples more than 0.5 fF to a digital one.
The note Crossovers of the mirrored core gives what was left and how it was balanced.
