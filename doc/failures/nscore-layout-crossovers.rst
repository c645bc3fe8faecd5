Crossovers of the mirrored core
===============================

The core's second layout draws the comparator and the switches as a p half and its mirror image,
so that each p net has the wiring of its n net.
Three pairs must still change sides at the axis, the drains of the input array, the latch nodes
and the C3 top plates.
At each crossover one net hops to another metal while its partner stays on the track metal, and
Magic couples metal up to 8 um apart, so the two sides differ by a few hundredths of a femtofarad
to whatever lies near the crossover.
The comparator feels that much.
On the extracted core at tt, 0.03 fF more on one drain moved its input offset by 1.7 mV, and
0.04 fF more between one latch node and the comparator clock moved it by more than 5 mV.

The first mirrored drawing put the clock buffer at the outer ends of the latch rows and the clock
track beside the latch crossover, and it decided +1 mV and -1 mV the same way.
The clock now reaches the tail device and the reset devices from under the p row, away from the
latch crossover.
The drain crossover hops its n net and the latch crossover its p net, so that part of their
difference cancels.
Two balancing stubs take back the rest, each near nothing but its own net and the supplies.
The stub on a drain track past its outer column makes the drains fall alike until the latch acts,
which is where the integrator bench reads its balance, and the flag under a latch p device's drain
then centres the decision.
A single stub that centred the decision alone left the drains 6.1 mV apart in that reading and the
integrator bench 5.7 mV off.
If you move anything near the axis of the comparator, size both stubs again from the extracted
netlist.

The integrator bench found one more fault.
The top-plate track ran beside the C3 track in the analog channel, C3 followed the top plates
through 3.1 fF of difference, and the +R and -R frames left 6.97 and -5.58 mV on C3.
The vcm track now runs between them.

The table gives the extracted core at tt, every drawing with the same benches and sampler.
The input offset of the decision comes from a staircase of inputs, one per clock cycle, on the
decision bench's deck, and the balance of the drains from the same deck, read like the integrator
bench reads it, when the two drains have fallen by a tenth.
The other figures come from the decision bench and the integrator bench.

============================================  ===========  =========  ==========  ==========  =============
Drawing                                       decision     wrong      balance of  integrator  C3 after +R
                                              offset (mV)  decisions  the drains  offset_mv   and -R (mV)
                                                           at 1 mV    (mV)
============================================  ===========  =========  ==========  ==========  =============
clock buffer at the ends of the latch rows    +1.65        1          not read    not run
top plate beside C3, one stub                 -0.08        0          -5.99       6.70        6.97, -5.58
vcm between top plate and C3, one stub        -0.08        0          -6.14       5.71        6.00, -6.01
two stubs, now                                +0.03        0          +0.01       -0.10       6.00, -6.01
============================================  ===========  =========  ==========  ==========  =============
