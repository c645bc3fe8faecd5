Colshape integrator gain and noise-transfer zero

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrp vrefp_src 0 {vrefp}
rrp vrefp_src vrefp 10
crp vrefp 0 10p
vrn vrefn_src 0 {vrefn}
rrn vrefn_src vrefn 10
crn vrefn 0 10p
vcm vcm_src 0 {vcmin}
rcm vcm_src vcm 10k
* sampler decoupling, estimate
ccm vcm 0 2p

* residue 10 LSB and the balance points, top_n - top_p
.param res={10*1.8/256}
.param xa=0.08
.param xb=-0.08

* top-plate drive, open from the last bit to the end of the sharing
vdp vdp 0 pwl(0 0 50n 0 50.1n {-res} 150n {-res} 150.1n {xa} 250n {xa} 250.1n 0 850n 0 850.1n {res} 950n {res} 950.1n {xb})
btp src_p 0 v={vcmin} - v(vdp)/2
btn src_n 0 v={vcmin} + v(vdp)/2
rtp src_p drv_p 1k
rtn src_n drv_n 1k
vtsw topsw 0 pwl(0 {vdd} 98n {vdd} 98.1n 0 151n 0 151.1n {vdd} 598n {vdd} 598.1n 0 651n 0 651.1n {vdd} 898n {vdd} 898.1n 0 951n 0 951.1n {vdd})
btsw topsw_n 0 v={vdd} - v(topsw)
xswpn top_p topsw drv_p 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswpp top_p topsw_n drv_p vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswnn top_n topsw drv_n 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswnp top_n topsw_n drv_n vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CDAC sides at code 128 after one sampling phase at vcm
vsmp samp_src 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
rsl samp_src samp_late 200
rst samp_src samp_top 200
vbit1 one_src 0 {vdd}
rone one_src one 200
vbit0 zero_src 0 0
rzero zero_src zero 200
rvsp vcm vs_p 1k
rvsn vcm vs_n 1k
xcdp vs_p top_p one zero zero zero zero zero zero zero samp_late samp_top vrefp vrefn vcm vddd 0 cdac
xcdn vs_n top_n one zero zero zero zero zero zero zero samp_late samp_top vrefn vrefp vcm vddd 0 cdac

* integrator phases and comparator clock on one 50 ns grid
vshtop st_src 0 pwl(0 0 100n 0 100.1n {vdd} 125n {vdd} 125.1n 0 600n 0 600.1n {vdd} 625n {vdd} 625.1n 0 900n 0 900.1n {vdd} 925n {vdd} 925.1n 0)
rshtop st_src share_top 200
vshc3 sc_src 0 pwl(0 0 125n 0 125.1n {vdd} 150n {vdd} 150.1n 0 625n 0 625.1n {vdd} 650n {vdd} 650.1n 0 925n 0 925.1n {vdd} 950n {vdd} 950.1n 0)
rshc3 sc_src share_c3 200
vhold hold_src 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 675n 0 675.1n {vdd} 850n {vdd} 850.1n 0)
rhold hold_src hold 200
vclk clk_src 0 pwl(0 0 225n 0 225.1n {vdd} 250n {vdd} 250.1n 0 275n 0 275.1n {vdd} 300n {vdd} 300.1n 0 325n 0 325.1n {vdd} 350n {vdd} 350.1n 0 375n 0 375.1n {vdd} 400n {vdd} 400.1n 0 425n 0 425.1n {vdd} 450n {vdd} 450.1n 0 475n 0 475.1n {vdd} 500n {vdd} 500.1n 0 525n 0 525.1n {vdd} 550n {vdd} 550.1n 0 575n 0 575.1n {vdd} 600n {vdd} 600.1n 0 1025n 0 1025.1n {vdd})
rclk clk_src comp_clk 200

* device under test and its SR latch load
xcore top_p top_n vcm comp_clk share_top share_c3 hold outp outn vdda vddd 0 nscore
xlatch outn outp q q_n vdda 0 srlatch

* tighten the tolerance, at the default the integration error outweighs a 1 mV input
.option reltol=1e-5
.tran 0.2n 1050n

.control
save v(vdda) v(top_p) v(top_n) v(xcore.c3_p) v(xcore.c3_n) v(xcore.xint.c2_p) v(xcore.xint.c2_n) v(xcore.xcomp.xp) v(xcore.xcomp.xn)
set xa = "0.08"
set xb = "-0.08"
set xa_last = "0.1"
set xb_last = "-0.1"
set fa_last = "0"
set fb_last = "0"
set step = "1"
set pass = "0"

* search each balance by secant across runs, first firing after each sharing
repeat 6
  alterparam xa = $xa
  alterparam xb = $xb
  reset
  run
  let vsup = v(vdda)[0]
  let cm = v(xcore.xcomp.xp) + v(xcore.xcomp.xn)
  let imb = v(xcore.xcomp.xn) - v(xcore.xcomp.xp)
  meas tran ta when cm=$&vsup fall=1 td=225n
  meas tran fa find imb at=$&ta
  meas tran tb when cm=$&vsup fall=1 td=1025n
  meas tran fb find imb at=$&tb
  let xa_now = $xa
  let xb_now = $xb
  let xa_old = $xa_last
  let xb_old = $xb_last
  let fa_old = $fa_last
  let fb_old = $fb_last
  let xa_new = xa_old
  let xb_new = xb_old
  if $pass gt 0
    let xa_new = xa_now
    let xb_new = xb_now
    if abs(fa - fa_old) gt 1e-12
      let xa_new = xa_now - fa * (xa_now - xa_old) / (fa - fa_old)
    end
    if abs(fb - fb_old) gt 1e-12
      let xb_new = xb_now - fb * (xb_now - xb_old) / (fb - fb_old)
    end
  end
  let step_now = max(abs(xa_new - xa_now), abs(xb_new - xb_now))
  echo secant pass $pass at $&xa_now $&xb_now gives $&fa $&fb, step $&step_now
  set step = "$&step_now"
  set xa_last = "$&xa_now"
  set xb_last = "$&xb_now"
  set fa_last = "$&fa"
  set fb_last = "$&fb"
  set xa = "$&xa_new"
  set xb = "$&xb_new"
  let pass_next = $pass + 1
  set pass = "$&pass_next"
end

* read C3 at the balanced firings and the first sharing from node voltages
let v3 = v(xcore.c3_p) - v(xcore.c3_n)
let vtop = v(top_p) - v(top_n)
let vc2 = v(xcore.xint.c2_p) - v(xcore.xint.c2_n)
meas tran v3a find v3 at=224n
meas tran v3b find v3 at=1024n
meas tran v3start find v3 at=170n
meas tran v3frame find v3 at=670n
let c3cm = (v(xcore.c3_p) + v(xcore.c3_n)) / 2
meas tran c3rest find c3cm at=224n
meas tran c3eval find c3cm at=249n
meas tran topa find vtop at=99.9n
meas tran c2a find vc2 at=124.5n
meas tran topb find vtop at=899.9n
meas tran c2b find vc2 at=924.5n

* balance of the last run, top_n - top_p that cancels the C3 voltage
let bala = $xa_last
let balb = $xb_last
let pair_ratio = (bala - balb) / (v3a - v3b)
let share_loss = (c2a / topa + c2b / topb) / 2
let ntf_zero = v3frame / v3start
let offset_mv = (bala + balb) / 2 * 1000
let search_step_uv = $step * 1e6
let kickback_mv = (c3rest - c3eval) * 1000
print search_step_uv bala balb v3a v3b
print pair_ratio share_loss ntf_zero offset_mv kickback_mv

* report the gain only from a search that settled
if $step lt 20e-6
  let gain = pair_ratio * share_loss
  print gain
else
  echo secant search did not settle
end
.endc
.end
