Colshape noise-shaping DC
.include $ROOT/adc/colshape.spice
.include $ROOT/benches/converter.spice

vtest test_source 0 0

* -1 dBFS of each sign, eleven frames each, stepped in the N cycle
* Frames start at 150 ns; each level holds three warm-up samples and eight more.
.param level = {0.9 * 10 ** (-1 / 20) / 2}
vsinp sinp 0 pwl(0 {vcmin + level} 5.62u {vcmin + level} 5.621u {vcmin - level})
vsinn sinn 0 pwl(0 {vcmin - level} 5.62u {vcmin - level} 5.621u {vcmin + level})

.save v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(sinp) v(sinn)
+ v(xadc.vcm)

* tighten the tolerance, because a decision flipped by integration error moves C3 and every later code
* At reltol=1e-4 the slowly rising integrator state of a DC input met its threshold one sample early at
* ss_cold. At 1e-5 a 1 ns step gave the same codes there as 0.2 ns, 0.1 ns and 1e-6 with 0.1 ns.
* KLU gives the same codes as the default solver in about two thirds of the time.
.option reltol=1e-5 klu
.tran 1n 11.2u

.control
run
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(sinp) v(sinn)

* lowest vcm after the first three warm-up frames, from 1.65 us to the end
let vcm_lowest = 1e30
meas tran vcm_lowest min v(xadc.vcm) from=1.65u to=11.2u
if vcm_lowest gt 1e29
  echo ns_dc: the vcm measure failed
  quit 1
end
let vcm_min_v = vcm_lowest
print vcm_min_v
.endc
.end
