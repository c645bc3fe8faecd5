CDAC bit weights and settling, one side
* The array samples vrefp with every bit at 1 while the vlo reference is also held at vrefp.
* Lowering vlo to vrefn then moves the dummy alone, and the bits step to 0 one at a time
* after it, all with the top plate floating. d5..d7 step back to 1 so the top stays near vcm.
* Switching the dummy from vs instead would add the input-dependent sampling pedestal of the
* top-plate switch to its step.

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0
vrefp refp_source 0 {vrefp}
rrefp refp_source vrefp 20
vrefn refn_source 0 pwl(0 {vrefp} 95n {vrefp} 95.1n {vrefn})
rrefn refn_source vrefn 20

* hold vcm against the sampler's divider, because the one-sided bench would drag it
vcm cm_source 0 {vcmin}
rcm cm_source vcm 100

* inputs from a 1 kOhm source
vinp inp_source 0 {vrefp}
rinp inp_source vinp 1k
vinn inn_source 0 {vrefn}
rinn inn_source vinn 1k

* sampling phase, 100 ps edges
vsamp samp_source 0 pwl(0 0 2n 0 2.1n {vdd} 60n {vdd} 60.1n 0)
rsamp samp_source samp 100

* bit inputs, all high while sampling, then each stepped on its own
vd0 d0_source 0 pwl(0 {vdd} 135n {vdd} 135.1n 0)
vd1 d1_source 0 pwl(0 {vdd} 175n {vdd} 175.1n 0)
vd2 d2_source 0 pwl(0 {vdd} 215n {vdd} 215.1n 0)
vd3 d3_source 0 pwl(0 {vdd} 255n {vdd} 255.1n 0)
vd4 d4_source 0 pwl(0 {vdd} 295n {vdd} 295.1n 0)
vd5 d5_source 0 pwl(0 {vdd} 335n {vdd} 335.1n 0 375n 0 375.1n {vdd})
vd6 d6_source 0 pwl(0 {vdd} 415n {vdd} 415.1n 0 455n 0 455.1n {vdd})
vd7 d7_source 0 pwl(0 {vdd} 495n {vdd} 495.1n 0 535n 0 535.1n {vdd})
rd0 d0_source d0 100
rd1 d1_source d1 100
rd2 d2_source d2 100
rd3 d3_source d3 100
rd4 d4_source d4 100
rd5 d5_source d5 100
rd6 d6_source d6 100
rd7 d7_source d7 100

* sampler drives the p side, the n side carries a like load
xsampler vinp vinn vrefp vrefn samp vs_p vs_n top_p top_n vcm samp_top samp_late vdda vss sampler
cload_n vs_n top_n 0.9p
xcdac vs_p top_p d7 d6 d5 d4 d3 d2 d1 d0 samp_late samp_top vrefp vrefn vcm vddd vss cdac

.options reltol=1e-5 vntol=1e-8 abstol=1e-14 chgtol=1e-18
* The plates are read settled, and a 20 ps step gave the same weights and settling within 2 ps.
.tran 0.5n 575n
.save v(top_p) v(xcdac.lsb)

.control
run

* top voltage before and after each step
meas tran v_before find v(top_p) at=94.5n
meas tran v_start0 find v(top_p) at=134.5n
meas tran v_start1 find v(top_p) at=174.5n
meas tran v_start2 find v(top_p) at=214.5n
meas tran v_start3 find v(top_p) at=254.5n
meas tran v_start4 find v(top_p) at=294.5n
meas tran v_start5 find v(top_p) at=334.5n
meas tran v_end5 find v(top_p) at=374.5n
meas tran v_start6 find v(top_p) at=414.5n
meas tran v_end6 find v(top_p) at=454.5n
meas tran v_start7 find v(top_p) at=494.5n
meas tran v_end7 find v(top_p) at=534.5n
meas tran v_back7 find v(top_p) at=574.5n

* steps of a full reference swing, all negative
let step_dummy = v_start0 - v_before
let step0 = v_start1 - v_start0
let step1 = v_start2 - v_start1
let step2 = v_start3 - v_start2
let step3 = v_start4 - v_start3
let step4 = v_start5 - v_start4
let step5 = v_end5 - v_start5
let step6 = v_end6 - v_start6
let step7 = v_end7 - v_start7
let step_lsb_array = step_dummy + step0 + step1 + step2 + step3
let lsb_weight_error_pct = (step_lsb_array / step4 - 1) * 100
let full_scale_units = (step_lsb_array + step4 + step5 + step6 + step7) / (step4 / 16)
let dummy_units = step_dummy / (step4 / 16)
let d0_units = step0 / (step4 / 16)
let d1_units = step1 / (step4 / 16)
let d2_units = step2 / (step4 / 16)
let d3_units = step3 / (step4 / 16)
let d4_units = step4 / (step4 / 16)
let d5_units = step5 / (step4 / 16)
let d6_units = step6 / (step4 / 16)
let d7_units = step7 / (step4 / 16)
let lsb_step_mv = -1000 * step4 / 16

* settle to 1/16 LSB after the largest fall and rise and the largest LSB-array step
let tolerance = abs(step4) / 256
let fall7_edge = v_end7 + tolerance
let rise7_edge = v_back7 - tolerance
let fall3_edge = v_start4 + tolerance
meas tran t_fall7 when v(top_p)=$&fall7_edge cross=last from=495n to=534n
meas tran t_rise7 when v(top_p)=$&rise7_edge cross=last from=535n to=574n
meas tran t_fall3 when v(top_p)=$&fall3_edge cross=last from=255n to=294n
let settle_d7_fall_ns = (t_fall7 - 495n) * 1e9
let settle_d7_rise_ns = (t_rise7 - 535n) * 1e9
let settle_d3_fall_ns = (t_fall3 - 255n) * 1e9

echo "lsb_weight_error_pct = $&lsb_weight_error_pct"
echo "full_scale_units = $&full_scale_units"
echo "dummy_units = $&dummy_units"
echo "d0_units = $&d0_units"
echo "d1_units = $&d1_units"
echo "d2_units = $&d2_units"
echo "d3_units = $&d3_units"
echo "d4_units = $&d4_units"
echo "d5_units = $&d5_units"
echo "d6_units = $&d6_units"
echo "d7_units = $&d7_units"
echo "lsb_step_mv = $&lsb_step_mv"
echo "settle_d7_fall_ns = $&settle_d7_fall_ns"
echo "settle_d7_rise_ns = $&settle_d7_rise_ns"
echo "settle_d3_fall_ns = $&settle_d3_fall_ns"
.endc
.end
