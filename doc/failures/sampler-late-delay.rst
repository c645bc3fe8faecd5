Sampler bottom-plate delay too long
===================================

The first delay chain of samp_late used three inverters with 2 um channels. It delayed the
falling edge of samp_late by 6.1 ns after samp_top at tt, 5.2 ns at ff_hot and 7.2 ns at ss_cold,
which takes that much time from the 25 ns in which the array must settle after the sample.
The delay of a long-channel stage grows with the square of its length, so halving the length
to 1 um brings the delay to 2.1 ns at tt, 1.7 ns at ff_hot and 2.6 ns at ss_cold, still clear of
the 1 ns minimum at the fast corner.
