Colshape test mode
.include $ROOT/adc/colshape.spice
.include $ROOT/benches/converter.spice

vtest test_source 0 {vdd}

* eight code centres out to 0.9 of full scale, one warm-up frame, then one per frame
* Codes 13, 242, 46, 209, 79, 176, 112 and 143; the input steps in each N cycle.
vsinp sinp 0 pwl(
+ 0n {vcmin - 0.402539} 1120n {vcmin - 0.402539} 1121n {vcmin + 0.402539} 1620n {vcmin + 0.402539}
+ 1621n {vcmin - 0.286523} 2120n {vcmin - 0.286523} 2121n {vcmin + 0.286523} 2620n {vcmin + 0.286523}
+ 2621n {vcmin - 0.170508} 3120n {vcmin - 0.170508} 3121n {vcmin + 0.170508} 3620n {vcmin + 0.170508}
+ 3621n {vcmin - 0.054492} 4120n {vcmin - 0.054492} 4121n {vcmin + 0.054492} 4620n {vcmin + 0.054492})
vsinn sinn 0 pwl(
+ 0n {vcmin + 0.402539} 1120n {vcmin + 0.402539} 1121n {vcmin - 0.402539} 1620n {vcmin - 0.402539}
+ 1621n {vcmin + 0.286523} 2120n {vcmin + 0.286523} 2121n {vcmin - 0.286523} 2620n {vcmin - 0.286523}
+ 2621n {vcmin + 0.170508} 3120n {vcmin + 0.170508} 3121n {vcmin - 0.170508} 3620n {vcmin - 0.170508}
+ 3621n {vcmin + 0.054492} 4120n {vcmin + 0.054492} 4121n {vcmin - 0.054492} 4620n {vcmin - 0.054492})

.save v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(sinp) v(sinn)

.tran 0.2n 4.65u

.control
run
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(sinp) v(sinn)
.endc
.end
