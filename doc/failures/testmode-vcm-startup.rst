vcm start-up in the test-mode bench
===================================

The first test-mode run at tt (``signoff sim`` of the testmode bench, schematic) missed testmode_error with 1.625 LSB. The first two conversions were 1 to 2 codes off and the next seven were exact.

The operating point leaves the floating top plates, LSB-array nodes and C2 at arbitrary voltages. The first sampling phase dumps their charge into vcm, which is held by a 1.5 uA divider and its MIM decoupling, so vcm fell to 0.795 V and took several frames to recover. While vcm is low the LSB-array node of one side swings to within tens of millivolts of ground near full scale.

The bench now holds its first input for five frames before the eight measured conversions, as a converter needs after power-up.
