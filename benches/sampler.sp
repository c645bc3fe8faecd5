Colshape sampler with both CDAC sides

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* references from a low source impedance with decoupling
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 5
crefp vrefp 0 100p
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 5
crefn vrefn 0 100p

* frames of 500 ns from 100 ns
.param start = 100n

* code 13 and code 242 centres in turn, stepped in the N cycle, from a 1 kOhm source on each side
vsinp sinp 0 pwl(0n {vcmin - 0.402539} 470n {vcmin - 0.402539} 470.1n {vcmin + 0.402539}
+ 970n {vcmin + 0.402539} 970.1n {vcmin - 0.402539} 1000n {vcmin - 0.402539}) r=0 td={start}
vsinn sinn 0 pwl(0n {vcmin + 0.402539} 470n {vcmin + 0.402539} 470.1n {vcmin - 0.402539}
+ 970n {vcmin - 0.402539} 970.1n {vcmin + 0.402539} 1000n {vcmin + 0.402539}) r=0 td={start}
rinp sinp vinp 1k
rinn sinn vinn 1k

* sampling phase in the first cycle of each frame
vsamp samp_source 0 pulse(0 {vdd} {start} 100p 100p 49.9n 500n)
rsamp samp_source samp 50

* successive-approximation bit sequence of codes 13 and 242, one bit a cycle as the logic drives it
vdac7 dac7_source 0 pwl(0n 0 50n 0 50.1n {vdd} 100n {vdd} 100.1n 0 550n 0 550.1n {vdd} 999.9n {vdd} 1000n 0) r=0 td={start}
vdac6 dac6_source 0 pwl(0n 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0 600n 0 600.1n {vdd} 999.9n {vdd} 1000n 0) r=0 td={start}
vdac5 dac5_source 0 pwl(0n 0 150n 0 150.1n {vdd} 200n {vdd} 200.1n 0 650n 0 650.1n {vdd} 999.9n {vdd} 1000n 0) r=0 td={start}
vdac4 dac4_source 0 pwl(0n 0 200n 0 200.1n {vdd} 250n {vdd} 250.1n 0 700n 0 700.1n {vdd} 999.9n {vdd} 1000n 0) r=0 td={start}
vdac3 dac3_source 0 pwl(0n 0 250n 0 250.1n {vdd} 499.9n {vdd} 500n 0 750n 0 750.1n {vdd} 800n {vdd} 800.1n 0 1000n 0) r=0 td={start}
vdac2 dac2_source 0 pwl(0n 0 300n 0 300.1n {vdd} 499.9n {vdd} 500n 0 800n 0 800.1n {vdd} 850n {vdd} 850.1n 0 1000n 0) r=0 td={start}
vdac1 dac1_source 0 pwl(0n 0 350n 0 350.1n {vdd} 400n {vdd} 400.1n 0 850n 0 850.1n {vdd} 999.9n {vdd} 1000n 0) r=0 td={start}
vdac0 dac0_source 0 pwl(0n 0 400n 0 400.1n {vdd} 499.9n {vdd} 500n 0 900n 0 900.1n {vdd} 950n {vdd} 950.1n 0 1000n 0) r=0 td={start}
rdac7 dac7_source dac7 50
rdac6 dac6_source dac6 50
rdac5 dac5_source dac5 50
rdac4 dac4_source dac4 50
rdac3 dac3_source dac3 50
rdac2 dac2_source dac2 50
rdac1 dac1_source dac1 50
rdac0 dac0_source dac0 50

* sampler and both CDAC sides, wired as in the converter top
xsampler vinp vinn vrefp vrefn samp vs_p vs_n top_p top_n vcm samp_top samp_late vdda 0 sampler
xcdac_p vs_p top_p dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 samp_late samp_top vrefp vrefn vcm vddd 0 cdac
xcdac_n vs_n top_n dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 samp_late samp_top vrefn vrefp vcm vddd 0 cdac

.save v(vdda) v(vcm) v(top_p) v(top_n) v(samp_top) v(samp_late) v(sinp) v(sinn)
+ v(xcdac_p.bottom7) v(xcdac_n.bottom7) v(xcdac_p.lsb) v(xcdac_n.lsb)

* start the floating top plates and LSB-array nodes at vcm, where a running converter keeps them
* The operating point leaves them where leakage puts them (the LSB nodes near 0.16 V at tt, the
* top plates near 0.32 V at ff_hot), and their first reset would take vcm through a power-up
* recovery of several microseconds, which the whole-converter decks show instead.
.ic v(top_p)={vcmin} v(top_n)={vcmin} v(xcdac_p.lsb)={vcmin} v(xcdac_n.lsb)={vcmin}

* tighten the tolerance, because the settling error is read to 0.44 mV on nodes near 1 V
.option reltol=1e-5 klu

* nine frames, measured over the last two, a code 242 frame and the code 13 frame after it
.tran 0.1n 4.6u

.control
run

* differential array voltage against the source, MSB cells, in the last frame's full-scale step
let array_error = v(xcdac_p.bottom7) - v(top_p) - v(xcdac_n.bottom7) + v(top_n) - v(sinp) + v(sinn)
let half = 0.5 * v(vdda)[0]
let high = 0.9 * v(vdda)[0]

* time the sampling window, the bottom-plate delay and the tracking of the last frame
let top_closed = 1e30
let late_closed = 1e30
let top_opening = 1e30
let top_open = 1e30
let late_open = 1e30
let error_30mv = 1e30
let error_3mv = 1e30
let error_sixteenth = 1e30
meas tran top_closed when v(samp_top)=$&half rise=1 td=4.1u
meas tran late_closed when v(samp_late)=$&half rise=1 td=4.1u
meas tran top_opening when v(samp_top)=$&high fall=1 td=4.1u
meas tran top_open when v(samp_top)=$&half fall=1 td=4.1u
meas tran late_open when v(samp_late)=$&half fall=1 td=4.1u

* read the tracking from 1 ns after samp_late, once every cell has left its reference
* Between samp_top and samp_late the cells drive their bottom plates to the code 0 references,
* and at ff_hot that swing takes the error through both thresholds before tracking starts.
let tracking = late_closed + 1e-9
meas tran error_30mv when array_error=0.03 fall=1 td=$&tracking
meas tran error_3mv when array_error=0.003 fall=1 td=$&tracking
meas tran error_sixteenth when array_error=0.00044 fall=1 td=$&tracking

* measure vcm and the LSB-array nodes over the last two frames
let vcm_average = 1e30
let vcm_lowest = 1e30
let vcm_highest = 1e30
let vcm_before = 1e30
let vcm_after = 1e30
let lsb_p_lowest = 1e30
let lsb_n_lowest = 1e30
meas tran vcm_average avg v(vcm) from=3.6u to=4.6u
meas tran vcm_lowest min v(vcm) from=3.6u to=4.6u
meas tran vcm_highest max v(vcm) from=3.6u to=4.6u
meas tran vcm_before find v(vcm) at=$&top_opening
let dip_end = top_open + 20e-9
meas tran vcm_after min v(vcm) from=$&top_opening to=$&dip_end
meas tran lsb_p_lowest min v(xcdac_p.lsb) from=3.6u to=4.6u
meas tran lsb_n_lowest min v(xcdac_n.lsb) from=3.6u to=4.6u

* stop on any measure that failed, since it would keep its sentinel
let readings = top_closed + late_closed + top_opening + top_open + late_open + error_30mv + error_3mv + error_sixteenth
let readings = readings + vcm_average + vcm_lowest + vcm_highest + vcm_before + vcm_after
let readings = readings + lsb_p_lowest + lsb_n_lowest
if readings gt 1e29
  echo sampler bench: a measure failed
  quit 1
end

let tracking_tau_ns = (error_3mv - error_30mv) / ln(10) * 1e9
let settle_ns = (error_sixteenth - top_closed) * 1e9
let window_ns = (top_open - top_closed) * 1e9
let late_delay_ns = (late_open - top_open) * 1e9
let vcm_dc_v = vcm_average
let vcm_dip_mv = (vcm_before - vcm_after) * 1000
let vcm_ripple_mv = (vcm_highest - vcm_lowest) * 1000
let vcm_min_v = vcm_lowest
let lsb_min_v = lsb_p_lowest
if lsb_n_lowest lt lsb_p_lowest
  let lsb_min_v = lsb_n_lowest
end
print tracking_tau_ns settle_ns window_ns late_delay_ns
print vcm_dc_v vcm_dip_mv vcm_ripple_mv vcm_min_v lsb_min_v
.endc
.end
