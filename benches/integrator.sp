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

* run the zero frames only where the zero is judged
* The zero row holds at the corners with nominal devices, so a mismatch sample ends its first
* pass after the two searches' firings. The model bench sets zero_frames to 1, because it takes
* each sample's own zero.
.param zero_frames = {1 - MC_MM_SWITCH}
.csparam full_first_pass = {zero_frames}

.control
save v(vdda) v(vcm) v(top_p) v(top_n) v(xcore.c3_p) v(xcore.c3_n) v(xcore.xint.c2_p) v(xcore.xint.c2_n) v(xcore.xcomp.xp) v(xcore.xcomp.xn)

* start each search at the nominal balance and step to where the first reading points
* The first step takes the imbalance's slope on the sampled input at tt, -0.13 per volt; the later
* steps take the secant through the last two readings, so a slope far from that costs one pass. The
* searches stay inside -0.35 to 0.45 V and -0.45 to 0.35 V, which hold 3 sigma of offset on a
* balance of either sign. A reversed integrator pair puts a balance near -0.14 V at ss_cold, where
* the bench must still print its negative gain.
let slope_guess = -0.13
let outer_lo_a = -0.35
let outer_hi_a = 0.45
let outer_lo_b = -0.45
let outer_hi_b = 0.35
let xa_now = 0.085
let xb_now = -0.085
let xa_last = 0
let xb_last = 0
let fa_last = 0
let fb_last = 0
let ta_last = 0
let tb_last = 0
let xa_prev = 0
let xb_prev = 0
let fa_prev = 0
let fb_prev = 0
let ta_prev = 0
let tb_prev = 0
let step_a = 1
let step_b = 1
let dist_a = 1
let dist_b = 1
let pass = 0
let failed = 0
let settled = 0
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
let v3_read = 0
let c3_read = 0

* search both balances by secant steps, at most ten passes
* The imbalance is read when the integration nodes have fallen by a tenth, before the latch
* turns on. Later, its feedback onto those nodes puts a step into the imbalance at the balance.
* The search runs on the sampled input, and each reading keeps the top-plate difference that it
* gave just before the firing, so the balance is found in top-plate volts.
while pass lt 10
  alterparam xa = $&xa_now
  alterparam xb = $&xb_now
  reset
  if pass eq 0 and full_first_pass ne 0
    tran 2n 1830n
  else
    tran 2n 560n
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
  if tb lt 558e-9
    meas tran fb find imb at=$&tb
  end
  meas tran top_a find vbal at=199n
  meas tran top_b find vbal at=549n
  if abs(fa) gt 1e29 or abs(fb) gt 1e29 or abs(top_a) gt 1e29 or abs(top_b) gt 1e29
    echo integrator bench: the comparator did not fire in pass $&pass
    let failed = 1
    break
  end

  * read the sharing from the first pass, and the zero where it ran the zero frames
  if pass eq 0
    let v3 = v(xcore.c3_p) - v(xcore.c3_n)
    let vtop = v(top_p) - v(top_n)
    let vc2 = v(xcore.xint.c2_p) - v(xcore.xint.c2_n)
    let c3cm = (v(xcore.c3_p) + v(xcore.c3_n)) / 2
    let v3a = 1e30
    let v3b = 1e30
    let v3sp = 0
    let v3fp = 0
    let v3sm = 0
    let v3fm = 0
    let topa = 1e30
    let topb = 1e30
    let c2a = 1e30
    let c2b = 1e30
    let c3rest = 1e30
    let c3eval = 1e30
    let v3read = 1e30
    let c3read = 1e30
    let vcmlow = 1e30
    meas tran v3a find v3 at=199n
    meas tran v3b find v3 at=549n
    let first_end = 558e-9
    if full_first_pass ne 0
      let v3sp = 1e30
      let v3fp = 1e30
      let v3sm = 1e30
      let v3fm = 1e30
      meas tran v3sm find v3 at=490n
      meas tran v3fm find v3 at=1040n
      meas tran v3sp find v3 at=1290n
      meas tran v3fp find v3 at=1815n
      let first_end = 1830e-9
    end
    meas tran topa find vtop at=74.9n
    meas tran topb find vtop at=424.9n
    meas tran c2a find vc2 at=99.5n
    meas tran c2b find vc2 at=449.5n
    meas tran c3rest find c3cm at=199n
    meas tran c3eval find c3cm at=224n
    meas tran v3read find v3 at=$&ta
    meas tran c3read find c3cm at=$&ta
    meas tran vcmlow min v(vcm) from=50n to=$&first_end
    let readings = abs(v3a) + abs(v3b) + abs(v3sm) + abs(v3fm) + abs(v3sp) + abs(v3fp)
    let readings = readings + abs(topa) + abs(topb) + abs(c2a) + abs(c2b)
    let readings = readings + abs(c3rest) + abs(c3eval) + abs(v3read) + abs(c3read) + abs(vcmlow)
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
    let v3_read = v3read
    let c3_read = c3read
    let vcm_low = vcmlow
  end

  * keep this reading and the one before
  let xa_prev = xa_last
  let fa_prev = fa_last
  let ta_prev = ta_last
  let xb_prev = xb_last
  let fb_prev = fb_last
  let tb_prev = tb_last
  let xa_last = xa_now
  let fa_last = fa
  let ta_last = top_a
  let xb_last = xb_now
  let fb_last = fb
  let tb_last = top_b
  echo search pass $&pass at $&xa_last $&xb_last gives $&fa $&fb

  * next trial point: from the first reading along the slope guess, later by the secant, whose
  * slope must have the guess's sign; a step that would leave the outer bracket stops at its end
  let secant_a = 0
  let secant_b = 0
  if pass eq 0
    let xa_now = xa_last - fa_last / slope_guess
    let xb_now = xb_last - fb_last / slope_guess
  else
    let slope_a = slope_guess
    let slope_b = slope_guess
    if xa_last ne xa_prev and (fa_last - fa_prev) / (xa_last - xa_prev) * slope_guess gt 0
      let slope_a = (fa_last - fa_prev) / (xa_last - xa_prev)
      let secant_a = 1
    end
    if xb_last ne xb_prev and (fb_last - fb_prev) / (xb_last - xb_prev) * slope_guess gt 0
      let slope_b = (fb_last - fb_prev) / (xb_last - xb_prev)
      let secant_b = 1
    end
    let xa_now = xa_last - fa_last / slope_a
    let xb_now = xb_last - fb_last / slope_b
  end
  let at_end_a = 0
  let at_end_b = 0
  if xa_now lt outer_lo_a
    let xa_now = outer_lo_a
    let at_end_a = 1
  end
  if xa_now gt outer_hi_a
    let xa_now = outer_hi_a
    let at_end_a = 1
  end
  if xb_now lt outer_lo_b
    let xb_now = outer_lo_b
    let at_end_b = 1
  end
  if xb_now gt outer_hi_b
    let xb_now = outer_hi_b
    let at_end_b = 1
  end
  if (at_end_a eq 1 and xa_now eq xa_last) or (at_end_b eq 1 and xb_now eq xb_last)
    echo integrator bench: a balance lies outside its bracket
    let failed = 1
    break
  end
  let step_a = abs(xa_now - xa_last)
  let step_b = abs(xb_now - xb_last)
  let pass = pass + 1

  * stop once each next step is a secant step under 1 mV whose error is under about 10 uV, and take
  * its point
  * A secant's error is about K times the errors of its two readings, and K came out near 0.41 per
  * volt from the tt readings (errors of 8.4 mV and 0.58 mV, then 2 uV). The two errors are about
  * the step and the earlier reading's distance from the new point, so their product must stay
  * under 25e-6 V squared. The balance takes the same secant over the top-plate readings.
  let dist_a = abs(xa_now - xa_prev)
  let dist_b = abs(xb_now - xb_prev)
  if secant_a eq 1 and secant_b eq 1 and at_end_a eq 0 and at_end_b eq 0
    if step_a lt 1e-3 and step_b lt 1e-3 and step_a * dist_a lt 25e-6 and step_b * dist_b lt 25e-6
      let bala = ta_last - fa_last * (ta_last - ta_prev) / (fa_last - fa_prev)
      let balb = tb_last - fb_last * (tb_last - tb_prev) / (fb_last - fb_prev)
      let settled = 1
      break
    end
  end
end

if failed eq 1
  quit 1
end
if settled eq 0
  echo integrator bench: the search did not settle in ten passes
  quit 1
end

* the last step, taken by extrapolation, and the earlier reading's distance from its point
let search_step_uv = max(step_a, step_b) * 1e6
let search_distance_mv = max(dist_a, dist_b) * 1e3
let search_passes = pass
* pair ratio from the two balances, loss of the first sharing from node voltages
let pair_ratio = (bala - balb) / (v3_plus - v3_minus)
let share_loss = (c2_plus / top_plus + c2_minus / top_minus) / 2
let gain = pair_ratio * share_loss
let offset_mv = (bala + balb) / 2 * 1000
let kickback_mv = (c3_rest - c3_eval) * 1000
* the kick that the first firing puts on C3 by the time the imbalance is read, common mode and
* differential; the differential part adds to the integrator pair's input during the decision
let kick_read_cm_mv = (c3_rest - c3_read) * 1000
let kick_read_diff_mv = (v3_read - v3_plus) * 1000
print search_passes search_step_uv search_distance_mv bala balb
print v3_plus v3_minus vcm_low
print pair_ratio share_loss offset_mv kickback_mv
print kick_read_cm_mv kick_read_diff_mv
print gain
if full_first_pass ne 0
  let ntf_zero = (v3_frame_plus - v3_frame_minus) / (v3_start_plus - v3_start_minus)
  print ntf_zero
end
.endc
.end
