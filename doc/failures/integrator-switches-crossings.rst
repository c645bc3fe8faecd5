Integrator switches at the slow crossing corners
================================================

The first crossing-corner run (``make crossings`` on the schematics at commit abf6125) found the
integrator bench failing at ss_cold_low_rc (ss, 1.71 V, -40 C, resistors and capacitors low) with
g = 2.90 and an NTF zero of 0.954.
At ss_cold_high_vdd (ss, 1.89 V, -40 C) g was 11.16, inside its limit, but the first sharing kept
only 0.80 of the residue instead of 0.89.
At 1.71 V the gates of ns1 were fully driven, yet the C2 difference reached 14.8 mV of about 63 mV
in the 25 ns sharing phase, a time constant near 90 ns, and C3 then took 0.73 mV where about 5.5 mV
was due.
At 1.89 V the same switch settled with a time constant near 10 ns, which still left a tenth of the
residue at the end of the phase.
ns1, ns2, r2 and r3 were standard-threshold transmission gates, which have the dead band around
0.9 V that the note on sampler and CDAC switches at mid-rail describes.

Commit 0953bc6 made these switches low-threshold devices.
The integrator bench on the schematics of that commit (``signoff sim`` with ``--schematic``) gives
these figures at the two slow crossings.

================  =====  ========  =============
Corner            g      NTF zero  First sharing
================  =====  ========  =============
ss_cold_high_vdd  13.95  0.902     0.892
ss_cold_low_rc    13.54  0.901     0.893
================  =====  ========  =============
