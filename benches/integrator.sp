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

* residue 10 LSB and the balance points under trial, top_n - top_p
.param res={10*1.8/256}
.param xa=0
.param xb=0

* top-plate drive, open from the last bit to the end of each sharing
vdp vdp 0 pwl(0 0 50n 0 50.1n {-res} 150n {-res} 150.1n {xa} 250n {xa} 250.1n {res} 500n {res} 500.1n {xb} 600n {xb} 600.1n 0)
btp src_p 0 v={vcmin} - v(vdp)/2
btn src_n 0 v={vcmin} + v(vdp)/2
rtp src_p drv_p 1k
rtn src_n drv_n 1k
vtsw topsw 0 pwl(0 {vdd} 98n {vdd} 98.1n 0 151n 0 151.1n {vdd} 448n {vdd} 448.1n 0 501n 0 501.1n {vdd} 948n {vdd} 948.1n 0)
btsw topsw_n 0 v={vdd} - v(topsw)
* low-threshold drive switch, a standard one passes too little of a mid-rail residue at ss_cold
xswpn top_p topsw drv_p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswpp top_p topsw_n drv_p vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswnn top_n topsw drv_n 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswnp top_n topsw_n drv_n vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
* +R shared at 100 ns and fired on at 225 ns, C3 cleared, -R shared at 450 ns and fired on at 575 ns.
* The zero-residue sharing at 950 ns closes a 500 ns frame with eight firings on C3.
vshtop st_src 0 pwl(0 0 100n 0 100.1n {vdd} 125n {vdd} 125.1n 0 450n 0 450.1n {vdd} 475n {vdd} 475.1n 0 950n 0 950.1n {vdd} 975n {vdd} 975.1n 0)
rshtop st_src share_top 200
vshc3 sc_src 0 pwl(0 0 125n 0 125.1n {vdd} 150n {vdd} 150.1n 0 475n 0 475.1n {vdd} 500n {vdd} 500.1n 0 975n 0 975.1n {vdd} 1000n {vdd} 1000.1n 0)
rshc3 sc_src share_c3 200
vhold hold_src 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 275n 0 275.1n {vdd} 425n {vdd} 425.1n 0)
rhold hold_src hold 200
vclk clk_src 0 pwl(0 0 225n 0 225.1n {vdd} 250n {vdd} 250.1n 0 575n 0 575.1n {vdd} 600n {vdd} 600.1n 0 625n 0 625.1n {vdd} 650n {vdd} 650.1n 0 675n 0 675.1n {vdd} 700n {vdd} 700.1n 0 725n 0 725.1n {vdd} 750n {vdd} 750.1n 0 775n 0 775.1n {vdd} 800n {vdd} 800.1n 0 825n 0 825.1n {vdd} 850n {vdd} 850.1n 0 875n 0 875.1n {vdd} 900n {vdd} 900.1n 0 925n 0 925.1n {vdd} 950n {vdd} 950.1n 0)
rclk clk_src comp_clk 200

* device under test and its SR latch load
xcore top_p top_n vcm comp_clk share_top share_c3 hold outp outn vdda vddd 0 nscore
xlatch outn outp q q_n vdda 0 srlatch

* tighten the tolerance, at the default the integration error outweighs a 1 mV input
.option reltol=1e-5

.control
save v(vdda) v(top_p) v(top_n) v(xcore.c3_p) v(xcore.c3_n) v(xcore.xint.c2_p) v(xcore.xint.c2_n) v(xcore.xcomp.xp) v(xcore.xcomp.xn)

* bracket each balance, top_n - top_p, wide enough for 3 sigma of offset
let lo_a = -0.3
let hi_a = 0.4
let lo_b = -0.4
let hi_b = 0.3
let f_lo_a = 0
let f_hi_a = 0
let f_lo_b = 0
let f_hi_b = 0
let side_a = 0
let side_b = 0
let xa_now = lo_a
let xb_now = lo_b
let pass = 0
let failed = 0
let v3_plus = 0
let v3_minus = 0
let v3_start = 0
let v3_frame = 0
let top_plus = 0
let top_minus = 0
let c2_plus = 0
let c2_minus = 0
let c3_rest = 0
let c3_eval = 0

* search both balances by Illinois false position, a fixed number of passes
* The imbalance is read when the integration nodes have fallen by a tenth, before the latch
* turns on. Later, its feedback onto those nodes puts a step into the imbalance at the balance.
while pass lt 8
  alterparam xa = $&xa_now
  alterparam xb = $&xb_now
  reset
  if pass eq 0
    tran 0.2n 1050n
  else
    tran 0.2n 600n
  end
  let early = 1.8 * v(vdda)[0]
  let cm = v(xcore.xcomp.xp) + v(xcore.xcomp.xn)
  let imb = v(xcore.xcomp.xn) - v(xcore.xcomp.xp)
  let ta = 1e30
  let tb = 1e30
  let fa = 1e30
  let fb = 1e30
  meas tran ta when cm=$&early fall=1 td=225n
  meas tran tb when cm=$&early fall=1 td=575n
  if ta lt 250e-9
    meas tran fa find imb at=$&ta
  end
  if tb lt 600e-9
    meas tran fb find imb at=$&tb
  end
  if abs(fa) gt 1e29 or abs(fb) gt 1e29
    echo integrator bench: the comparator did not fire in pass $&pass
    let failed = 1
    break
  end

  * read the zero and the sharing from the full first pass
  if pass eq 0
    let v3 = v(xcore.c3_p) - v(xcore.c3_n)
    let vtop = v(top_p) - v(top_n)
    let vc2 = v(xcore.xint.c2_p) - v(xcore.xint.c2_n)
    let c3cm = (v(xcore.c3_p) + v(xcore.c3_n)) / 2
    let v3a = 1e30
    let v3b = 1e30
    let v3start = 1e30
    let v3frame = 1e30
    let topa = 1e30
    let topb = 1e30
    let c2a = 1e30
    let c2b = 1e30
    let c3rest = 1e30
    let c3eval = 1e30
    meas tran v3a find v3 at=224n
    meas tran v3b find v3 at=574n
    meas tran v3start find v3 at=520n
    meas tran v3frame find v3 at=1020n
    meas tran topa find vtop at=99.9n
    meas tran topb find vtop at=449.9n
    meas tran c2a find vc2 at=124.5n
    meas tran c2b find vc2 at=474.5n
    meas tran c3rest find c3cm at=224n
    meas tran c3eval find c3cm at=249n
    let readings = abs(v3a) + abs(v3b) + abs(v3start) + abs(v3frame) + abs(topa) + abs(topb)
    let readings = readings + abs(c2a) + abs(c2b) + abs(c3rest) + abs(c3eval)
    if readings gt 1e29
      echo integrator bench: a node reading of the first pass failed
      let failed = 1
      break
    end
    let v3_plus = v3a
    let v3_minus = v3b
    let v3_start = v3start
    let v3_frame = v3frame
    let top_plus = topa
    let top_minus = topb
    let c2_plus = c2a
    let c2_minus = c2b
    let c3_rest = c3rest
    let c3_eval = c3eval
  end

  * keep the bracket, halving the weight of an end that stays twice
  if pass eq 0
    let f_lo_a = fa
    let f_lo_b = fb
  end
  if pass eq 1
    let f_hi_a = fa
    let f_hi_b = fb
    if f_lo_a * f_hi_a ge 0 or f_lo_b * f_hi_b ge 0
      echo integrator bench: a balance lies outside its bracket
      let failed = 1
      break
    end
  end
  if pass gt 1
    if fa * f_hi_a gt 0
      let hi_a = xa_now
      let f_hi_a = fa
      if side_a eq 1
        let f_lo_a = f_lo_a / 2
      end
      let side_a = 1
    else
      let lo_a = xa_now
      let f_lo_a = fa
      if side_a eq -1
        let f_hi_a = f_hi_a / 2
      end
      let side_a = -1
    end
    if fb * f_hi_b gt 0
      let hi_b = xb_now
      let f_hi_b = fb
      if side_b eq 1
        let f_lo_b = f_lo_b / 2
      end
      let side_b = 1
    else
      let lo_b = xb_now
      let f_lo_b = fb
      if side_b eq -1
        let f_hi_b = f_hi_b / 2
      end
      let side_b = -1
    end
  end

  * next trial point
  let xa_last = xa_now
  let xb_last = xb_now
  if pass eq 0
    let xa_now = hi_a
    let xb_now = hi_b
  else
    let xa_now = (lo_a * f_hi_a - hi_a * f_lo_a) / (f_hi_a - f_lo_a)
    let xb_now = (lo_b * f_hi_b - hi_b * f_lo_b) / (f_hi_b - f_lo_b)
  end
  echo search pass $&pass at $&xa_last $&xb_last gives $&fa $&fb
  let pass = pass + 1
end

if failed eq 1
  quit 1
end

* the balance is the last false-position point, settled once it moved by less than 200 uV
* One percent of the pair ratio is about 0.8 mV of balance, and the imbalance's numerical noise
* at ff_hot moves the last passes by up to about 0.1 mV.
let step_a = abs(xa_now - xa_last)
let step_b = abs(xb_now - xb_last)
let search_step_uv = max(step_a, step_b) * 1e6
if search_step_uv gt 200
  echo integrator bench: the search moved $&search_step_uv uV in its last pass
  quit 1
end

* pair ratio from the two balances, loss of the first sharing from node voltages
let bala = xa_now
let balb = xb_now
let pair_ratio = (bala - balb) / (v3_plus - v3_minus)
let share_loss = (c2_plus / top_plus + c2_minus / top_minus) / 2
let gain = pair_ratio * share_loss
let ntf_zero = v3_frame / v3_start
let offset_mv = (bala + balb) / 2 * 1000
let kickback_mv = (c3_rest - c3_eval) * 1000
print search_step_uv bala balb
print v3_plus v3_minus
print pair_ratio share_loss ntf_zero offset_mv kickback_mv
print gain
.endc
.end
