Colshape test mode
.include $ROOT/adc/colshape.spice
.include $ROOT/benches/converter.spice

vtest test_source 0 {vdd}

* eight code centres out to 0.9 of full scale, one per frame after a warm-up
* Codes 13, 242, 46, 209, 79, 176, 112 and 143. The first input is held for five frames
* because vcm settles from its power-up disturbance, and each later input steps in an N cycle.
vsinp sinp 0 pwl(
+ 0n {vcmin - 0.402539} 2620n {vcmin - 0.402539} 2621n {vcmin + 0.402539} 3120n {vcmin + 0.402539}
+ 3121n {vcmin - 0.286523} 3620n {vcmin - 0.286523} 3621n {vcmin + 0.286523} 4120n {vcmin + 0.286523}
+ 4121n {vcmin - 0.170508} 4620n {vcmin - 0.170508} 4621n {vcmin + 0.170508} 5120n {vcmin + 0.170508}
+ 5121n {vcmin - 0.054492} 5620n {vcmin - 0.054492} 5621n {vcmin + 0.054492} 6120n {vcmin + 0.054492})
vsinn sinn 0 pwl(
+ 0n {vcmin + 0.402539} 2620n {vcmin + 0.402539} 2621n {vcmin - 0.402539} 3120n {vcmin - 0.402539}
+ 3121n {vcmin + 0.286523} 3620n {vcmin + 0.286523} 3621n {vcmin - 0.286523} 4120n {vcmin - 0.286523}
+ 4121n {vcmin + 0.170508} 4620n {vcmin + 0.170508} 4621n {vcmin - 0.170508} 5120n {vcmin - 0.170508}
+ 5121n {vcmin + 0.054492} 5620n {vcmin + 0.054492} 5621n {vcmin - 0.054492} 6120n {vcmin - 0.054492})

.save v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(sinp) v(sinn)
+ v(xadc.vcm)

* tighten the tolerance, at the default the integration error decides near-balance comparisons
* A tenth of this tolerance with half the step leaves every code unchanged. KLU gives the same
* codes as the default solver in about half the time.
.option reltol=1e-4 klu
.tran 1n 6.15u

.control
run
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(sinp) v(sinn)

* lowest vcm over the eight measured frames, from the fifth sampling phase at 2.15 us
let vcm_lowest = 1e30
meas tran vcm_lowest min v(xadc.vcm) from=2.15u to=6.15u
if vcm_lowest gt 1e29
  echo testmode: the vcm measure failed
  quit 1
end
let vcm_min_v = vcm_lowest
print vcm_min_v
.endc
.end
