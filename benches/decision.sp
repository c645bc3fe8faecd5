Colshape comparator decision time

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* top plates, 1 mV differential of alternating sign through the source resistance
.param vhalf=0.5m
vtp src_p 0 pwl(0 {vcmin+vhalf} 50n {vcmin+vhalf} 50.1n {vcmin-vhalf} 100n {vcmin-vhalf} 100.1n {vcmin+vhalf})
vtn src_n 0 pwl(0 {vcmin-vhalf} 50n {vcmin-vhalf} 50.1n {vcmin+vhalf} 100n {vcmin+vhalf} 100.1n {vcmin-vhalf})
rtp src_p top_p 1k
rtn src_n top_n 1k
* CDAC top-plate load, estimate
ctp top_p 0 0.9p
ctn top_n 0 0.9p

* common mode, divider resistance and decoupling estimate
vcm vcm_src 0 {vcmin}
rcm vcm_src vcm 10k
ccm vcm 0 2p

* logic inputs, hold keeps C3 at vcm
vclk clk_src 0 pulse(0 {vdd} 24.95n 100p 100p 24.9n 50n)
rclk clk_src comp_clk 200
vhold hold_src 0 {vdd}
rhold hold_src hold 200
vshare share_src 0 0
rst share_src share_top 200
rsc share_src share_c3 200

* device under test and its SR latch load
xcore top_p top_n vcm comp_clk share_top share_c3 hold outp outn vdda vddd 0 nscore
xlatch outn outp q q_n vdda 0 srlatch

* tighten the tolerance, at the default the integration error outweighs a 1 mV input
.option reltol=1e-5
.tran 0.1n 150n

.control
save v(vdda) v(comp_clk) v(q) v(q_n) v(outp) v(outn) i(vdda)
run
let vsup = v(vdda)[0]
let half = vsup / 2
let full = 0.9 * vsup

* time the two flips, q rises for top_n higher
meas tran clk_up1 when v(comp_clk)=$&half rise=2
meas tran q_up when v(q)=$&full rise=1 td=75n
meas tran clk_up2 when v(comp_clk)=$&half rise=3
meas tran qn_up when v(q_n)=$&full rise=1 td=125n
let time_plus_ns = (q_up - clk_up1) * 1e9
let time_minus_ns = (qn_up - clk_up2) * 1e9
let time_ns = max(time_plus_ns, time_minus_ns)

* check the signs at the end of each cycle
meas tran q_end1 find v(q) at=99n
meas tran q_end2 find v(q) at=149n
let wrong_decisions = (q_end1 lt 0.9*vsup) + (q_end2 gt 0.1*vsup)

* charge from vdda over the measured +1 mV cycle
meas tran charge integ i(vdda) from=50n to=100n
let energy_pj = -charge * vsup * 1e12

print time_plus_ns time_minus_ns
print time_ns wrong_decisions energy_pj
.endc
.end
