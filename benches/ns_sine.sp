Colshape noise-shaping sine
.include $ROOT/adc/colshape.spice
.include $ROOT/benches/converter.spice

vtest test_source 0 0

* in-band sine at -1 dBFS, 25 kHz
.param amplitude = {0.9 * 10 ** (-1 / 20) / 2}
vsinp sinp 0 sin({vcmin} {amplitude} 25k 0)
vsinn sinn 0 sin({vcmin} {-amplitude} 25k 0)

.save v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
+ v(sinp) v(sinn) v(vdda) v(refp_source) v(refn_source) i(vdda) i(vrefp_source) i(vrefn_source)
+ v(xadc.vcm)

* tighten the tolerance, because a decision flipped by integration error moves C3 and every later code
* KLU gives the same codes as the default solver in about two thirds of the time.
.option reltol=1e-4 klu

* reset, three warm-up samples and 40 samples
.tran 1n 22.2u

.control
run

* power over the last 40 frames
let delivered = -(v(vdda) * i(vdda) + v(refp_source) * i(vrefp_source) + v(refn_source) * i(vrefn_source))
meas tran power avg delivered from=2.2u to=22.2u
let analog_power_uw = power * 1e6
print analog_power_uw

* split between the analog supply and the references
let supply_delivered = -v(vdda) * i(vdda)
let reference_delivered = -(v(refp_source) * i(vrefp_source) + v(refn_source) * i(vrefn_source))
meas tran supply_power avg supply_delivered from=2.2u to=22.2u
meas tran reference_power avg reference_delivered from=2.2u to=22.2u
let supply_power_uw = supply_power * 1e6
let reference_power_uw = reference_power * 1e6
print supply_power_uw reference_power_uw

set wr_singlescale
set wr_vecnames
wrdata codes.txt v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(sinp) v(sinn)

* lowest vcm over the 40 measured frames, from their first sampling phase at 2.15 us
let vcm_lowest = 1e30
meas tran vcm_lowest min v(xadc.vcm) from=2.15u to=22.2u
if vcm_lowest gt 1e29
  echo ns_sine: the vcm measure failed
  quit 1
end
let vcm_min_v = vcm_lowest
print vcm_min_v
.endc
.end
