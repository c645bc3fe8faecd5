Colshape core decision time, extracted core alone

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

* device under test
xcore top_p top_n vcm comp_clk share_top share_c3 hold outp outn vdda vddd 0 nscore

* SR latch inputs, one NAND gate each (1/0.15 um N and P), with gate overlap
cload_p outp 0 4f
cload_n outn 0 4f

* tighten the tolerance, at the default the integration error outweighs a 1 mV input
.option reltol=1e-5
.tran 0.1n 150n

.control
save v(vdda) v(comp_clk) v(outp) v(outn)
run
let vsup = v(vdda)[0]
let half = vsup / 2
let low = 0.1 * vsup

* outn falls for top_n higher, outp for top_p higher
meas tran clk_up1 when v(comp_clk)=$&half rise=2
meas tran outn_down when v(outn)=$&low fall=1 td=75n
meas tran clk_up2 when v(comp_clk)=$&half rise=3
meas tran outp_down when v(outp)=$&low fall=1 td=125n
let time_plus_ns = (outn_down - clk_up1) * 1e9
let time_minus_ns = (outp_down - clk_up2) * 1e9
let time_ns = max(time_plus_ns, time_minus_ns)

* the other output must stay high in each cycle
meas tran outp_min1 min v(outp) from=75n to=99n
meas tran outn_min2 min v(outn) from=125n to=149n
let wrong_decisions = (outp_min1 lt 0.9*vsup) + (outn_min2 lt 0.9*vsup)

print time_plus_ns time_minus_ns
print time_ns wrong_decisions
.endc
.end
