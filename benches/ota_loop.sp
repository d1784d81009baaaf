* ota differential loop gain in the flip-around amplify configuration

.param supply = {vdd}
.param common_mode = 1.65
.param c_sample = 0.856394p
.param c_feedback = 0.856394p
.param c_parasitic = 0.03p
.param load = 2.06604p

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

* FLIP-AROUND NETWORK, LOW CAPACITORS
* OUTP returns to the INN summing node and OUTN to INP, and both bottom
* plates sit on one fixed source. The pair's gate is inside the OTA, so only
* the rest of Cp is added.
VBOTTOM bottom 0 {common_mode}
CFP fbp sumn {c_feedback}
CSN sumn bottom {c_sample}
CPN sumn 0 {c_parasitic}
CFN fbn sump {c_feedback}
CSP sump bottom {c_sample}
CPP sump 0 {c_parasitic}
RSUMP sump vcm 1e12
RSUMN sumn vcm 1e12
CLP outp 0 {load}
CLN outn 0 {load}

* PROBES
* The loop is broken at the output side of each Cf by a 0 V source, and the
* loop gain is taken from a voltage and a current injection (Tian), driven
* in antiphase on the two sides.
VPROBEP fbp outp dc 0 ac 0
VPROBEN fbn outn dc 0 ac 0
IPROBEP 0 outp dc 0 ac 0
IPROBEN 0 outn dc 0 ac 0

* DC HOLD
* The outputs are held at VCM and CMFB is set through 1e14 H, which passes
* DC only. The control script moves CMFB until the output sources carry no
* current, so the held point is the free one.
VHOLDP holdp 0 {common_mode}
VHOLDN holdn 0 {common_mode}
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
let vod_v = v(outp) - v(outn)
let vsum_v = (v(sump) + v(sumn))/2
echo "vod_v = $&vod_v"
echo "vsum_v = $&vsum_v"

* BENCH ELEMENTS
let load_pf = 1e12 * @clp[capacitance]
let feedback_pf = 1e12 * @cfp[capacitance]
let sample_pf = 1e12 * @csn[capacitance]
let parasitic_pf = 1e12 * @cpn[capacitance]
echo "load_pf = $&load_pf"
echo "feedback_pf = $&feedback_pf"
echo "sample_pf = $&sample_pf"
echo "parasitic_pf = $&parasitic_pf"

* VOLTAGE INJECTION
alter vprobep ac = 1
alter vproben ac = -1
ac dec 20 10 3e9
let driver_v = v(outp)
let load_v = v(fbp)
let divider = mag(v(sumn)/v(fbp))
meas ac feedback_low find divider at=10
meas ac feedback_high find divider at=100e6
echo "feedback_10hz = $&feedback_low"
echo "feedback_100mhz = $&feedback_high"
set voltage_plot = $curplot

* CURRENT INJECTION
alter vprobep ac = 0
alter vproben ac = 0
alter iprobep ac = 1
alter iproben ac = -1
ac dec 20 10 3e9
let probe_i = i(vprobep)

* TIAN
let voltage_ratio = -{$voltage_plot}.driver_v/{$voltage_plot}.load_v
let current_ratio = (1 + probe_i)/(-probe_i)
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let magnitude = mag(loop)
let phase_deg = 180/pi * cph(loop)

* CROSSOVER
let points = length(magnitude)
let index = 1
let crossing = 0
while index lt points
  if (magnitude[index] lt 1) and (crossing eq 0)
    let crossing = index
  end
  let index = index + 1
end
if crossing gt 0
  let below = crossing - 1
  let fraction = log(magnitude[below])/(log(magnitude[below]) - log(magnitude[crossing]))
  let f_low = real(frequency[below])
  let f_high = real(frequency[crossing])
  let unity = 1e-6 * exp(log(f_low) + fraction*(log(f_high) - log(f_low)))
  let phase_at = phase_deg[below] + fraction*(phase_deg[crossing] - phase_deg[below])
  let margin = 180 + phase_at
  let low_db = db(magnitude[0])
  echo "unity_gain_mhz = $&unity"
  echo "phase_margin_deg = $&margin"
  echo "loop_gain_10hz_db = $&low_db"
end
.endc

.end
