* ota closed-loop flip-around step from -0.75 V to +1.1 V differential

.param supply = {vdd}
.param common_mode = 1.65
.param c_sample = 1.12611p
.param c_feedback = 1.12611p
.param c_parasitic = 0.03p
.param load = 2.68312p
.param start = -0.75
.param final = 1.1
.param step_at = 20n
.param edge = 0.2n

VDD vdd 0 {supply}
VCM vcm 0 {common_mode}
IBIAS vdd ibias 10u

* AMPLIFY PHASE, HELD
VP1 p1 0 0
VP1B p1b 0 {supply}
VP2 p2 0 {supply}
VP2B p2b 0 0

X1 vdd 0 sump sumn outp outn ibias vcm p1 p1b p2 p2b cmfb cmfb ota

* ESTIMATED LAYOUT CAPACITANCE
* Until the OTA is drawn, each fold cascode's own well (215 fF to the
* substrate) and the wiring are added here on the cell's nets.
CWELLP x1.foldp 0 214.6f
CWELLN x1.foldn 0 214.6f
CWIREP outp 0 20f
CWIREN outn 0 20f
CWIRECM cmfb 0 10f

* FLIP-AROUND NETWORK, HIGH CAPACITORS
* The bottom plates move in antiphase by (final - start)/2 times Cf/Cs, so
* the outputs step from the start to the final value.
VBOTTOMP bottomp 0 pwl(0 {common_mode} {step_at} {common_mode}
+ {step_at + edge} {common_mode + (final - start)/2})
VBOTTOMN bottomn 0 pwl(0 {common_mode} {step_at} {common_mode}
+ {step_at + edge} {common_mode - (final - start)/2})
CFP outp sumn {c_feedback}
CSN sumn bottomn {c_sample}
CPN sumn 0 {c_parasitic}
CFN outn sump {c_feedback}
CSP sump bottomp {c_sample}
CPP sump 0 {c_parasitic}
CLP outp 0 {load}
CLN outn 0 {load}

* SUMMING NODE DC
* 1 Tohm from each summing node to VCM plus half the input offset that the
* held start needs, which the control script sets. Their time constant is
* seconds.
VOFFSET offset 0 0
ESUMP biasp vcm offset 0 0.5
ESUMN biasn vcm offset 0 -0.5
RSUMP sump biasp 1e12
RSUMN sumn biasn 1e12

* DC HOLD
* The outputs are held at the start value and CMFB is set through 1e14 H.
* The control script moves CMFB and the input offset until the output
* sources carry no current, so the inductors carry none into the transient.
VHOLDP holdp 0 {common_mode + start/2}
VHOLDN holdn 0 {common_mode - start/2}
LHOLDP holdp outp 1e14
LHOLDN holdn outn 1e14
VCMFB drive 0 1
LCMFB drive cmfb 1e14

.options klu itl1=300 itl2=200 gminsteps=20 srcsteps=20

.control
set num_threads=1
* ngspice falls back to a transient operating point when gmin and source
* stepping fail. On a singular circuit that gives a false held point or runs
* for minutes, so it is deselected (step 0) and the stepping counts above kept.
optran 1 20 20 0 10u 0

* START POINT
op
set here = $curplot
setplot const
let cmfb = {$here}.ibias
let offset = 0
setplot $here
* Secant search, at most 30 steps, on CMFB for the common-mode current
* and on the input for the differential current, with each step held
* to 50 mV and 1 mV so that it can't jump to a dead state. The values
* live in the const plot, which keeps them at full precision, and the
* steps are written without nested ifs, which ngspice runs wrongly.
set here = $curplot
setplot const
let found = 0
let started = 0
let cmfb_last = 0
let common_last = 0
let offset_last = 0
let difference_last = 0
setplot $here
repeat 30
  alter vcmfb dc = const.cmfb
  alter voffset dc = const.offset
  op
  set here = $curplot
  let common = (i(vholdp) + i(vholdn))/2
  let difference = (i(vholdp) - i(vholdn))/2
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
  let change = {$here}.difference - difference_last
  let usable = started and (abs(change) gt 1e-15)
  let jump = (1 - started)*1e-5 - usable*{$here}.difference*(offset - offset_last)/(change + 1 - usable)
  let jump = jump - (jump - 1e-3)*(jump gt 1e-3) - (jump + 1e-3)*(jump lt -1e-3)
  let offset_last = offset
  let difference_last = {$here}.difference
  let offset = offset + jump
  let started = 1
  setplot $here
end
let search_found = const.found
let supply_ma = -1000 * i(vdd)
let vocm_v = (v(outp) + v(outn))/2
let residual_na = 1e9 * abs(i(vholdp))
if abs(i(vholdn)) gt abs(i(vholdp))
  let residual_na = 1e9 * abs(i(vholdn))
end
echo "supply_ma = $&supply_ma"
echo "vocm_v = $&vocm_v"
echo "residual_na = $&residual_na"
echo "search_found = $&search_found"
if search_found eq 0
  let void = held_point_not_found
end
if residual_na gt 0.1
  let void = holding_current_left
end

* BENCH ELEMENTS
let load_pf = 1e12 * @clp[capacitance]
let feedback_pf = 1e12 * @cfp[capacitance]
let sample_pf = 1e12 * @csn[capacitance]
let parasitic_pf = 1e12 * @cpn[capacitance]
echo "load_pf = $&load_pf"
echo "feedback_pf = $&feedback_pf"
echo "sample_pf = $&sample_pf"
echo "parasitic_pf = $&parasitic_pf"

* STEP
* Tighter tolerances for the transient. At reltol 1e-5 the transient's own
* operating point no longer converges, and ngspice's pseudo-transient
* fallback then starts from a false point, which the start check catches.
let held_start = v(holdp) - v(holdn)
set start_plot = $curplot
option reltol=1e-4 vntol=1e-7 abstol=1e-12 method=gear
tran 0.02n 420n 0 0.05n
let vod = v(outp) - v(outn)
meas tran start_level find vod at=19n
meas tran level_at find vod at=60.21n
meas tran late_level find vod at=320n
meas tran final_level find vod at=420n
let step_error_mv = 1000 * abs(level_at - final_level)
let settle_drift_uv = 1e6 * abs(late_level - final_level)
echo "step_error_mv = $&step_error_mv"
echo "settle_drift_uv = $&settle_drift_uv"
echo "step_start_v = $&start_level"
let start_error = abs(start_level - {$start_plot}.held_start)
if start_error gt 1e-3
  let void = step_started_elsewhere
end
echo "step_final_v = $&final_level"
let static_error_mv = 1000 * (1.1 - final_level)
echo "static_error_mv = $&static_error_mv"
.endc

.end
