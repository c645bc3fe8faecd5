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

* residue 10 LSB and the inputs under trial, vinp - vinn
.param res={10*1.8/256}
.param xa=0
.param xb=0

* sampled inputs, each held through its sampling phase, from a 1 kOhm source
vin vin 0 pwl(0 {-res} 60n {-res} 60.1n {xa} 300n {xa} 300.1n {res} 410n {res} 410.1n {xb} 560n {xb} 560.1n 0
+ 1150n 0 1150.1n {-res} 1260n {-res} 1260.1n 0)
bip src_p 0 v={vcmin} + v(vin)/2
bin src_n 0 v={vcmin} - v(vin)/2
rip src_p vinp 1k
rin src_n vinn 1k

* sampling phases: residue, trial, cleared, residue, trial, then in the first pass the zero frames
vsmp samp_src 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 125n 0 125.1n {vdd} 175n {vdd} 175.1n 0 350n 0 350.1n {vdd} 400n {vdd}
+ 400.1n 0 475n 0 475.1n {vdd} 525n {vdd} 525.1n 0 575n 0 575.1n {vdd} 625n {vdd} 625.1n 0
+ 1150n 0 1150.1n {vdd} 1200n {vdd} 1200.1n 0 1300n 0 1300.1n {vdd} 1350n {vdd} 1350.1n 0)
rsmp samp_src samp 200

* CDAC sides at code 128, the bits held at their code throughout
vbit1 one_src 0 {vdd}
rone one_src one 200
vbit0 zero_src 0 0
rzero zero_src zero 200
xsampler vinp vinn vrefp vrefn samp vs_p vs_n top_p top_n vcm samp_top samp_late vdda 0 sampler
xcdp vs_p top_p one zero zero zero zero zero zero zero samp_late samp_top vrefp vrefn vcm vddd 0 cdac
xcdn vs_n top_n one zero zero zero zero zero zero zero samp_late samp_top vrefn vrefp vcm vddd 0 cdac

* integrator phases and comparator clock on one 25 ns grid
* +R shared at 75 ns and fired on at 200 ns, C3 cleared, -R shared at 425 ns and fired on at 550 ns.
* The first pass goes on with a zero frame on the -R residue (seven more firings, zero shared at
* 975 ns), clears C3, and runs the same frame on a +R residue shared at 1225 ns.
vshtop st_src 0 pwl(0 0 75n 0 75.1n {vdd} 100n {vdd} 100.1n 0 425n 0 425.1n {vdd} 450n {vdd} 450.1n 0
+ 975n 0 975.1n {vdd} 1000n {vdd} 1000.1n 0 1225n 0 1225.1n {vdd} 1250n {vdd} 1250.1n 0
+ 1750n 0 1750.1n {vdd} 1775n {vdd} 1775.1n 0)
rshtop st_src share_top 200
vshc3 sc_src 0 pwl(0 0 100n 0 100.1n {vdd} 125n {vdd} 125.1n 0 450n 0 450.1n {vdd} 475n {vdd} 475.1n 0
+ 1000n 0 1000.1n {vdd} 1025n {vdd} 1025.1n 0 1250n 0 1250.1n {vdd} 1275n {vdd} 1275.1n 0
+ 1775n 0 1775.1n {vdd} 1800n {vdd} 1800.1n 0)
rshc3 sc_src share_c3 200
vhold hold_src 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 250n 0 250.1n {vdd} 350n {vdd} 350.1n 0
+ 1050n 0 1050.1n {vdd} 1150n {vdd} 1150.1n 0)
rhold hold_src hold 200
vclk clk_src 0 pwl(0 0 200n 0 200.1n {vdd} 225n {vdd} 225.1n 0 550n 0 550.1n {vdd} 575n {vdd} 575.1n 0
+ 650n 0 650.1n {vdd} 675n {vdd} 675.1n 0 700n 0 700.1n {vdd} 725n {vdd} 725.1n 0
+ 750n 0 750.1n {vdd} 775n {vdd} 775.1n 0 800n 0 800.1n {vdd} 825n {vdd} 825.1n 0
+ 850n 0 850.1n {vdd} 875n {vdd} 875.1n 0 900n 0 900.1n {vdd} 925n {vdd} 925.1n 0
+ 950n 0 950.1n {vdd} 975n {vdd} 975.1n 0
+ 1375n 0 1375.1n {vdd} 1400n {vdd} 1400.1n 0 1425n 0 1425.1n {vdd} 1450n {vdd} 1450.1n 0
+ 1475n 0 1475.1n {vdd} 1500n {vdd} 1500.1n 0 1525n 0 1525.1n {vdd} 1550n {vdd} 1550.1n 0
+ 1575n 0 1575.1n {vdd} 1600n {vdd} 1600.1n 0 1625n 0 1625.1n {vdd} 1650n {vdd} 1650.1n 0
+ 1675n 0 1675.1n {vdd} 1700n {vdd} 1700.1n 0 1725n 0 1725.1n {vdd} 1750n {vdd} 1750.1n 0)
rclk clk_src comp_clk 200

* device under test and its SR latch load
xcore top_p top_n vcm comp_clk share_top share_c3 hold outp outn vdda vddd 0 nscore
xlatch outn outp q q_n vdda 0 srlatch

* tighten the tolerance, at the default the integration error outweighs a 1 mV input
* A tenth of this reltol with half the step moved the gain by at most 0.14%, at tt.
.option reltol=1e-4

.control
save v(vdda) v(vcm) v(top_p) v(top_n) v(xcore.c3_p) v(xcore.c3_n) v(xcore.xint.c2_p) v(xcore.xint.c2_n) v(xcore.xcomp.xp) v(xcore.xcomp.xn)

* start each search on a bracket about the nominal balance, and widen an end to the outer bracket
* where a balance lies outside
* The start brackets hold balances with up to about 0.17 V of offset, and the outer brackets 3 sigma
* of offset on a balance of either sign. A reversed integrator pair puts a balance near -0.14 V at
* ss_cold, where the bench must still print its negative gain.
let lo_a = -0.10
let hi_a = 0.25
let lo_b = -0.25
let hi_b = 0.10
let outer_lo_a = -0.35
let outer_hi_a = 0.45
let outer_lo_b = -0.45
let outer_hi_b = 0.35
let t_lo_a = 0
let t_hi_a = 0
let t_lo_b = 0
let t_hi_b = 0
let f_lo_a = 0
let f_hi_a = 0
let f_lo_b = 0
let f_hi_b = 0
let xa_prev = 0
let xb_prev = 0
let fa_prev = 0
let fb_prev = 0
let new_end_a = 2
let new_end_b = 2
let widened_a = 0
let widened_b = 0
let xa_now = lo_a
let xb_now = lo_b
let pass = 0
let failed = 0
let v3_plus = 0
let v3_minus = 0
let v3_start_plus = 0
let v3_frame_plus = 0
let v3_start_minus = 0
let v3_frame_minus = 0
let vcm_low = 0
let top_plus = 0
let top_minus = 0
let c2_plus = 0
let c2_minus = 0
let c3_rest = 0
let c3_eval = 0

* search both balances by secant steps inside a bracket, at most ten passes
* The imbalance is read when the integration nodes have fallen by a tenth, before the latch
* turns on. Later, its feedback onto those nodes puts a step into the imbalance at the balance.
* The search runs on the sampled input, and each end of a bracket keeps the top-plate difference
* that it gave just before the firing, so the balance is found in top-plate volts.
while pass lt 10
  alterparam xa = $&xa_now
  alterparam xb = $&xb_now
  reset
  if pass eq 0
    tran 2n 1830n
  else
    tran 2n 580n
  end
  let early = 1.8 * v(vdda)[0]
  let cm = v(xcore.xcomp.xp) + v(xcore.xcomp.xn)
  let imb = v(xcore.xcomp.xn) - v(xcore.xcomp.xp)
  let vbal = v(top_n) - v(top_p)
  let ta = 1e30
  let tb = 1e30
  let fa = 1e30
  let fb = 1e30
  let top_a = 1e30
  let top_b = 1e30
  meas tran ta when cm=$&early fall=1 td=200n
  meas tran tb when cm=$&early fall=1 td=550n
  if ta lt 225e-9
    meas tran fa find imb at=$&ta
  end
  if tb lt 575e-9
    meas tran fb find imb at=$&tb
  end
  meas tran top_a find vbal at=199n
  meas tran top_b find vbal at=549n
  if abs(fa) gt 1e29 or abs(fb) gt 1e29 or abs(top_a) gt 1e29 or abs(top_b) gt 1e29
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
    let v3sp = 1e30
    let v3fp = 1e30
    let v3sm = 1e30
    let v3fm = 1e30
    let topa = 1e30
    let topb = 1e30
    let c2a = 1e30
    let c2b = 1e30
    let c3rest = 1e30
    let c3eval = 1e30
    let vcmlow = 1e30
    meas tran v3a find v3 at=199n
    meas tran v3b find v3 at=549n
    meas tran v3sm find v3 at=490n
    meas tran v3fm find v3 at=1040n
    meas tran v3sp find v3 at=1290n
    meas tran v3fp find v3 at=1815n
    meas tran topa find vtop at=74.9n
    meas tran topb find vtop at=424.9n
    meas tran c2a find vc2 at=99.5n
    meas tran c2b find vc2 at=449.5n
    meas tran c3rest find c3cm at=199n
    meas tran c3eval find c3cm at=224n
    meas tran vcmlow min v(vcm) from=50n to=1830n
    let readings = abs(v3a) + abs(v3b) + abs(v3sm) + abs(v3fm) + abs(v3sp) + abs(v3fp)
    let readings = readings + abs(topa) + abs(topb) + abs(c2a) + abs(c2b)
    let readings = readings + abs(c3rest) + abs(c3eval) + abs(vcmlow)
    if readings gt 1e29
      echo integrator bench: a node reading of the first pass failed
      let failed = 1
      break
    end
    let v3_plus = v3a
    let v3_minus = v3b
    let v3_start_plus = v3sp
    let v3_frame_plus = v3fp
    let v3_start_minus = v3sm
    let v3_frame_minus = v3fm
    let top_plus = topa
    let top_minus = topb
    let c2_plus = c2a
    let c2_minus = c2b
    let c3_rest = c3rest
    let c3_eval = c3eval
    let vcm_low = vcmlow
  end

  * keep the bracket on the last reading of each sign
  * new_end is 2 while the trial point is a new low end, 1 while it is a new high end.
  let pending_a = new_end_a
  let pending_b = new_end_b
  if new_end_a eq 2
    let f_lo_a = fa
    let t_lo_a = top_a
  end
  if new_end_a eq 1
    let f_hi_a = fa
    let t_hi_a = top_a
  end
  if new_end_b eq 2
    let f_lo_b = fb
    let t_lo_b = top_b
  end
  if new_end_b eq 1
    let f_hi_b = fb
    let t_hi_b = top_b
  end
  if new_end_a eq 0
    if fa * f_hi_a gt 0
      let hi_a = xa_now
      let f_hi_a = fa
      let t_hi_a = top_a
    else
      let lo_a = xa_now
      let f_lo_a = fa
      let t_lo_a = top_a
    end
  end
  if new_end_b eq 0
    if fb * f_hi_b gt 0
      let hi_b = xb_now
      let f_hi_b = fb
      let t_hi_b = top_b
    else
      let lo_b = xb_now
      let f_lo_b = fb
      let t_lo_b = top_b
    end
  end
  let new_end_a = 0
  let new_end_b = 0

  * read the high ends in the second pass
  if pass eq 0
    let new_end_a = 1
    let new_end_b = 1
  end

  * widen towards the end whose imbalance is smaller, once
  if pending_a eq 1 or (pending_a eq 2 and pass gt 0)
    if f_lo_a * f_hi_a ge 0
      if widened_a eq 1
        echo integrator bench: a balance lies outside its bracket
        let failed = 1
        break
      end
      let widened_a = 1
      if abs(f_hi_a) lt abs(f_lo_a)
        let lo_a = hi_a
        let f_lo_a = f_hi_a
        let t_lo_a = t_hi_a
        let hi_a = outer_hi_a
        let new_end_a = 1
      else
        let hi_a = lo_a
        let f_hi_a = f_lo_a
        let t_hi_a = t_lo_a
        let lo_a = outer_lo_a
        let new_end_a = 2
      end
    end
  end
  if pending_b eq 1 or (pending_b eq 2 and pass gt 0)
    if f_lo_b * f_hi_b ge 0
      if widened_b eq 1
        echo integrator bench: a balance lies outside its bracket
        let failed = 1
        break
      end
      let widened_b = 1
      if abs(f_hi_b) lt abs(f_lo_b)
        let lo_b = hi_b
        let f_lo_b = f_hi_b
        let t_lo_b = t_hi_b
        let hi_b = outer_hi_b
        let new_end_b = 1
      else
        let hi_b = lo_b
        let f_hi_b = f_lo_b
        let t_hi_b = t_lo_b
        let lo_b = outer_lo_b
        let new_end_b = 2
      end
    end
  end

  * next trial point: a new end, else the secant through the last two readings where it falls
  * inside the bracket, else the false-position point
  let xa_last = xa_now
  let xb_last = xb_now
  if new_end_a eq 1
    let xa_now = hi_a
  end
  if new_end_a eq 2
    let xa_now = lo_a
  end
  if new_end_a eq 0
    let xa_now = (lo_a * f_hi_a - hi_a * f_lo_a) / (f_hi_a - f_lo_a)
    if fa ne fa_prev
      let secant = xa_last - fa * (xa_last - xa_prev) / (fa - fa_prev)
      if secant gt lo_a and secant lt hi_a
        let xa_now = secant
      end
    end
  end
  if new_end_b eq 1
    let xb_now = hi_b
  end
  if new_end_b eq 2
    let xb_now = lo_b
  end
  if new_end_b eq 0
    let xb_now = (lo_b * f_hi_b - hi_b * f_lo_b) / (f_hi_b - f_lo_b)
    if fb ne fb_prev
      let secant = xb_last - fb * (xb_last - xb_prev) / (fb - fb_prev)
      if secant gt lo_b and secant lt hi_b
        let xb_now = secant
      end
    end
  end
  echo search pass $&pass at $&xa_last $&xb_last gives $&fa $&fb
  let xa_prev = xa_last
  let xb_prev = xb_last
  let fa_prev = fa
  let fb_prev = fb
  let pass = pass + 1

  * stop once both trial points move by less than 100 uV
  if new_end_a eq 0 and new_end_b eq 0
    if abs(xa_now - xa_last) lt 100e-6 and abs(xb_now - xb_last) lt 100e-6
      break
    end
  end
end

if failed eq 1
  quit 1
end

* the balance interpolates the bracket, settled once the trial point moved by less than 200 uV
* The loop stops at 100 uV, and the bound holds a search that ran out of passes. One percent of the
* pair ratio is about 0.8 mV of balance, and the imbalance's numerical noise at ff_hot moves the
* last passes by up to about 0.1 mV. The top plates follow the sampled input in proportion, so the
* same interpolation over the top-plate readings gives the balance.
let step_a = abs(xa_now - xa_last)
let step_b = abs(xb_now - xb_last)
let search_step_uv = max(step_a, step_b) * 1e6
if search_step_uv gt 200
  echo integrator bench: the search moved $&search_step_uv uV in its last pass
  quit 1
end

* pair ratio from the two balances, loss of the first sharing from node voltages
let bala = (t_lo_a * f_hi_a - t_hi_a * f_lo_a) / (f_hi_a - f_lo_a)
let balb = (t_lo_b * f_hi_b - t_hi_b * f_lo_b) / (f_hi_b - f_lo_b)
let pair_ratio = (bala - balb) / (v3_plus - v3_minus)
let share_loss = (c2_plus / top_plus + c2_minus / top_minus) / 2
let gain = pair_ratio * share_loss
let ntf_zero = (v3_frame_plus - v3_frame_minus) / (v3_start_plus - v3_start_minus)
let offset_mv = (bala + balb) / 2 * 1000
let kickback_mv = (c3_rest - c3_eval) * 1000
print search_step_uv bala balb
print v3_plus v3_minus vcm_low
print pair_ratio share_loss ntf_zero offset_mv kickback_mv
print gain
.endc
.end
