Colshape agreement record sine
.include $ROOT/adc/colshape.spice
.include $ROOT/benches/converter.spice

vtest test_source 0 0

* agreement/record.py adds the sine's bin and phase, and the tolerance options and the transient step of ns_sine.sp here

* coherent sine at -1 dBFS, sine_bin cycles in 256 samples, starting at sine_phase degrees
.param amplitude = {0.9 * 10 ** (-1 / 20) / 2}
.param sine_frequency = {sine_bin * 7.8125k}
vsinp sinp 0 sin({vcmin} {amplitude} {sine_frequency} 0 0 {sine_phase})
vsinn sinn 0 sin({vcmin} {-amplitude} {sine_frequency} 0 0 {sine_phase})

.save v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
+ v(sinp) v(sinn)

.control
run
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(sinp) v(sinn)
.endc
.end
