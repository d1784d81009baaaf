* stage closed-loop small step in the amplify phase, stepped between FBP and OUTP and between FBN and OUTN

.include sizing/stage.param
.include build/stage/stage_load.spice

.param supply = {vdd}
.param common = 1.65
.param source_ohm = 50
.param decoupling = 100p
.csparam common = {common}
.csparam supply = {supply}
.param step = 20m
.param step_at = 20n
.param edge = 0.2n
.param stop = 150n
.csparam step = {step}
.csparam step_at = {step_at}
.csparam stop = {stop}

VDD vdd 0 {supply}
IBIAS vdd ibias 10u

* REFERENCE MODEL
VREFP_SOURCE refp_source 0 {common + vref/2}
RREFP refp_source refp {source_ohm}
CREFP refp 0 {decoupling}
VREFN_SOURCE refn_source 0 {common - vref/2}
RREFN refn_source refn {source_ohm}
CREFN refn 0 {decoupling}
VCM_SOURCE vcm_source 0 {common}
RVCM vcm_source vcm {source_ohm}
CVCM vcm 0 {decoupling}

* AMPLIFY PHASE, HELD
* CLK low holds P2. The next stage samples while we amplify, so its clock
* is high.
VCLK clk 0 0
VCLKB clkb 0 {supply}

X1 vdd 0 vcm vcm outp outn fbp fbn refp refn vcm ibias clk d1 d0 mdac_stage
XLOAD outp outn vcm clkb vdd 0 stage_load

* ESTIMATED LAYOUT CAPACITANCE
* The OTA testbenches' estimate of the fold cascodes' own wells and the
* wiring, on the same nets, until the stage is drawn and extracted.
CWELLP x1.xota.foldp 0 214.6f
CWELLN x1.xota.foldn 0 214.6f
CWIREP outp 0 20f
CWIREN outn 0 20f
CWIRECM x1.cmfb 0 10f

* STEP
* The loop is closed through a source on the feedback side of each flip
* switch, which steps by half the step in antiphase. The outputs answer
* with the closed loop's response to the opposite step.
VSTEPP fbp outp pwl(0 0 {step_at} 0 {step_at + edge} {step/2})
VSTEPN fbn outn pwl(0 0 {step_at} 0 {step_at + edge} {-step/2})

* SUMMING NODES AND BOTTOM PLATES
* Both are held at VCM through 1e14 H, which passes DC only. Through 1 Tohm
* to VCM the summing nodes sat at 2.16 V at tt, held there by ngspice's gmin
* on the junctions of the top-plate switches. The Cs bottom plates float in
* P2 and keep the input's common mode.
LSUMP vcm x1.sump 1e14
LSUMN vcm x1.sumn 1e14
LBOTTOMP vcm x1.bsp 1e14
LBOTTOMN vcm x1.bsn 1e14

* LOGIC HELD
* Every hold passes DC only. The clock generators' phases are held at our
* P2 and the next stage's P1, because without them Newton and gmin stepping
* wandered through the generators' delay chains and latches and failed at
* some CMFB values. Both comparators are held decided and ready, the upper
* one high and the lower one low. Both latches of the decision logic are
* then set, which it decodes as D = 0 (ZERO on), so the held point does not
* rest on a latch state that only P1 can clear.
VHIGHLEVEL high_level 0 {supply}
VLOWLEVEL low_level 0 0
LP1 low_level x1.p1 1e14
LP1B high_level x1.p1b 1e14
LP1E low_level x1.p1e 1e14
LP1EB high_level x1.p1eb 1e14
LP2 high_level x1.p2 1e14
LP2B low_level x1.p2b 1e14
LLATCH high_level x1.latch 1e14
LLOADP1 high_level xload.p1 1e14
LLOADP1B low_level xload.p1b 1e14
LLOADP1E high_level xload.p1e 1e14
LLOADP1EB low_level xload.p1eb 1e14
LLOADP2 low_level xload.p2 1e14
LLOADP2B high_level xload.p2b 1e14
LLOADLATCH low_level xload.latch 1e14
LHIGH high_level x1.high 1e14
LHIGHB low_level x1.highb 1e14
LHIGHREADY high_level x1.high_ready 1e14
LLOW low_level x1.low 1e14
LLOWB high_level x1.lowb 1e14
LLOWREADY high_level x1.low_ready 1e14

* DC HOLD
* The outputs are held at VCM and CMFB is set through 1e14 H, which passes
* DC only. The control script moves CMFB until the output sources carry no
* current, so the held point is the free one.
VHOLDP holdp 0 {common}
VHOLDN holdn 0 {common}
LHOLDP holdp outp 1e14
LHOLDN holdn outn 1e14
VCMFB drive 0 1
LCMFB drive x1.cmfb 1e14

.options klu itl1=300 itl2=200 gminsteps=20 srcsteps=20

.control
set num_threads=1
* Straight to gmin stepping, because Newton alone failed on the stage after
* its 300 iterations. No transient operating point after a failed search,
* so a broken circuit fails in seconds and not in minutes.
optran 1 20 20 0 10u 0

* OPERATING POINT
op
set here = $curplot
setplot const
let cmfb = {$here}.ibias
setplot $here
* Secant search, at most 30 steps, on CMFB for the common-mode current,
* with each step held to 50 mV so that it can't jump to a dead state.
* The values live in the const plot, which keeps them at full
* precision, and the steps are written without nested ifs, which
* ngspice runs wrongly.
set here = $curplot
setplot const
let found = 0
let started = 0
let cmfb_last = 0
let common_last = 0
setplot $here
repeat 30
  alter vcmfb dc = const.cmfb
  op
  set here = $curplot
  let common = (i(vholdp) + i(vholdn))/2
  let held = (abs(i(vholdp)) lt 1e-10) and (abs(i(vholdn)) lt 1e-10)
  setplot const
  let settled = {$here}.held
  if settled
    let found = 1
    setplot $here
    break
  end
  let change = {$here}.common - common_last
  let usable = started and (abs(change) gt 1e-15)
  let jump = (1 - started)*1e-3 - usable*{$here}.common*(cmfb - cmfb_last)/(change + 1 - usable)
  let jump = jump - (jump - 0.05)*(jump gt 0.05) - (jump + 0.05)*(jump lt -0.05)
  let cmfb_last = cmfb
  let common_last = {$here}.common
  let cmfb = cmfb + jump
  let started = 1
  setplot $here
end
let search_found = const.found
let supply_ma = -1000 * i(vdd)
let vocm_v = (v(outp) + v(outn))/2
let cmfb_v = v(x1.cmfb)
let residual_na = 1e9 * abs(i(vholdp))
if abs(i(vholdn)) gt abs(i(vholdp))
  let residual_na = 1e9 * abs(i(vholdn))
end
echo "supply_ma = $&supply_ma"
echo "vocm_v = $&vocm_v"
echo "cmfb_v = $&cmfb_v"
echo "residual_na = $&residual_na"
echo "search_found = $&search_found"
if search_found eq 0
  let void = held_point_not_found
end
if residual_na gt 0.1
  let void = holding_current_left
end

* DECISION AT THE HELD POINT
let d1_v = v(d1)
let d0_v = v(d0)
echo "d1_v = $&d1_v"
echo "d0_v = $&d0_v"
if (d1_v gt const.supply/2) or (d0_v lt const.supply/2)
  let void = decision_not_zero
end

* STEP
option reltol=1e-4 vntol=1e-7 abstol=1e-12 method=gear
let stop_at = const.stop
save outp outn
tran 0.1n $&stop_at 0 0.1n
let stop_at = const.stop
let step_at = const.step_at
let before = step_at - 1n
let late = stop_at - 20n
let vod = v(outp) - v(outn)
meas tran start_level find vod at=$&before
meas tran late_level find vod at=$&late
meas tran final_level find vod at=$&stop_at
meas tran lowest min vod from=$&step_at to=$&stop_at
let settled_mv = 1000 * (start_level - final_level)
let overshoot_pct = 100 * (final_level - lowest)/(start_level - final_level)
let drift_uv = 1e6 * abs(final_level - late_level)
echo "settled_step_mv = $&settled_mv"
echo "overshoot_pct = $&overshoot_pct"
echo "settle_drift_uv = $&drift_uv"
if abs(settled_mv/(1000*const.step) - 1) gt 0.01
  let void = step_not_followed
end
.endc

.end
