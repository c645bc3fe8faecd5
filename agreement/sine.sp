Colshape agreement record sine
.include $ROOT/adc/colshape.spice
.include $ROOT/benches/converter.spice

vtest test_source 0 0

* coherent sine at -1 dBFS, one cycle in 256 samples
.param amplitude = {0.9 * 10 ** (-1 / 20) / 2}
vsinp sinp 0 sin({vcmin} {amplitude} 7.8125k 0)
vsinn sinn 0 sin({vcmin} {-amplitude} 7.8125k 0)

.save v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
+ v(sinp) v(sinn)

* agreement/record.py adds the tolerance options and the transient step of ns_sine.sp here

.control
run
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(sinp) v(sinn)
.endc
.end
