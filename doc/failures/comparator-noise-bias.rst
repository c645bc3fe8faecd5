Comparator noise from .noise at the wrong bias
==============================================

ngspice has no periodic noise analysis, so the model bench estimates the comparator's noise from
``.noise`` at one static operating point of the extracted core. The first three choices of that
point gave figures that did not describe a decision. All were run by the model bench's noise deck
through ``signoff sim`` at tt, on the extracted core.

- With the clock high and the inputs balanced, the operating point settled with the latch resolved
  (one output at the supply, the other at ground) and no current in the pairs. The input-referred
  density then rose as 1/f from 15 mV/rtHz at 1 MHz, because the input reached the output only
  through capacitance.
- Starting Newton on the latch's balance (``.nodeset`` of both latch nodes at 0.9 V) found the
  balanced state, but there the pairs' drains sit 19 mV above ground and the pairs are in triode.
  The density was 12 uV/rtHz, which integrates to about 0.5 V rms.
- Holding the buffered outputs at the supply did not reach the latch, because the buffers sit
  between the latch nodes and the ports.

The bench now sweeps a static clock level until the reset devices and the tail leave the pairs'
drains 0.25 V below the supply, where the pairs conduct in saturation. There the density is flat
near 0.3 uV/rtHz up to about 1 GHz, and integrated through the window of the measured integration
time (the clock edge to the drains falling by 0.5 V, 0.27 ns at tt) it gives 11.7 mV rms at tt.
The reset devices still conduct at that bias and add their noise, and the tail carries less than
its integration current, so the figure is likely high.

In the mismatch samples the same sweep gave 52 to 441 mV rms, because a sample's mismatch tips the
drains apart at a bias this close to the latch's balance. Nulling the drains with a differential
input found no crossing in two of the four runs at tt and gave 43 and 66 mV in the other two. The estimate is
therefore taken with nominal devices at every sample, by a copy of the corner's header with the
mismatch switch off. Mismatch still reaches the model through a, g, the offset and the weights.

That static clock level was itself the wrong bias. With the tail and the clock inverters half on,
the pairs carried about 6 uS a finger, while in a decision the tail carries 211 uA at tt, about
6.6 uA and several times that gm a finger. The bench now takes its bias from a noiseless decision
instead: it reads every node of the pairs, the latch and C3 at mid-integration, sets the clock
high and holds those nodes there through very large bench inductors, which short at DC and open
at the noise frequencies. Holding only the drains and the latch nodes left the tail 14% above the
transient's current, and adding C3 still left it 10.4% above, because the drains and gates move
fast at mid-integration and their displacement currents set the tail node some millivolts lower
than any static bias of the free circuit. With the tail node held as well the static tail current
is within 2% of the transient's at tt, and the bench fails when it strays by more than 10%.

The window of that estimate was still wrong. It was the drains' fall from their peak to 0.5 V
below the supply over their slope at mid-integration, 75 ps at tt, which gave 7.68 mV against
the S-curve's 4.39 mV. The pairs' gm/I is higher while the tail turns on, and they keep
integrating until the latch has decided, so the window is now the integral of a pair finger's gm
up to a latch split of half the supply, over its gm at mid-integration (339 ps at tt). The
drain voltages that the bias check compared were held at DC, so it now compares a pair finger's
current and gm instead. ``make noise`` on commit fd105f4 puts the S-curve at 1.11 to 1.13 times
the new estimate at tt, ss_cold and ff_hot.
