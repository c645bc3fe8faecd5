# Colshape

Colshape is an 8-bit fully passive noise-shaping SAR ADC for SKY130, built for one I or Q channel of a low-power radio receiver's baseband. It converts at 2 MS/s from a 20 MHz clock and, decimated by 32 over a 31.25 kHz channel, aims at about 10 bits in tens of microwatts. A test mode brings out the comparator's raw decisions.

The design is being built. The block diagram, the results table and the set-up follow with the first whole converter.

## Tools

The project needs `signoff`, the sign-off command on this machine. Only a run whose last line is SIGNOFF PASS is signed off.
