* ota common-mode step in the sampling phase with the switched-capacitor CMFB running

.param supply = {vdd}
.param common_mode = 1.65
.param load = 0.3p

VDD vdd 0 {supply}
VCM vcm 0 {common_mode}
IBIAS vdd ibias 10u

* CLOCK PHASES
* 10 MHz, P1 first, 1.5 ns of non-overlap between the phases
VP1 p1 0 pulse({supply} 0 48.3n 0.2n 0.2n 51.5n 100n)
VP1B p1b 0 pulse(0 {supply} 48.3n 0.2n 0.2n 51.5n 100n)
VP2 p2 0 pulse(0 {supply} 50n 0.2n 0.2n 48.1n 100n)
VP2B p2b 0 pulse({supply} 0 50n 0.2n 0.2n 48.1n 100n)

X1 vdd 0 sump sumn outp outn ibias vcm p1 p1b p2 p2b cmfb cmfb ota

* ESTIMATED LAYOUT CAPACITANCE
* Until the OTA is drawn, each fold cascode's own well (215 fF to the
* substrate) and the wiring are added here on the cell's nets.
CWELLP x1.foldp 0 214.6f
CWELLN x1.foldn 0 214.6f
CWIREP outp 0 20f
CWIREN outn 0 20f
CWIRECM cmfb 0 10f

* OUTPUT RESET AND LOAD
* The OTA inputs sit on VCM through the top-plate switches, the outputs are
* shorted by the reset switch, and each output sees only the next stage's
* comparator load.
RTOPP sump vcm 100
RTOPN sumn vcm 100
RRESET outp outn 100
CLP outp 0 {load}
CLN outn 0 {load}

* COMMON-MODE STEP
* Equal currents of 2 uA into both outputs, 5 ns into the sampling phase
* of the fourth cycle. The run is made with and without them, and the
* difference is the step response, free of the clock edges' own disturbance.
VSTEP stepv 0 pwl(0 0 305n 0 305.2n 1)
GSTEPP 0 outp stepv 0 2u
GSTEPN 0 outn stepv 0 2u

* DC HOLD
* The DC point is taken in P1 with the outputs held through 1e14 H at the
* common mode that the switched-capacitor CMFB settles to, so CMFB starts
* settled. The inductors carry no current into the transient, and no node
* floats in P1, so no rshunt is needed.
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

* PRE-SETTLED START
* The switched-capacitor CMFB settles where CMFB less the output common mode
* equals the IBIAS node less VCM. The outer loop moves the held common mode
* there, the inner one finds CMFB for it.
op
set here = $curplot
setplot const
let cmfb = {$here}.ibias
let level = 1.65
setplot $here
repeat 4
  alter vholdp dc = const.level
  alter vholdn dc = const.level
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
  set here = $curplot
  let level_next = v(vcm) + v(cmfb) - v(ibias)
  setplot const
  let level = {$here}.level_next
  setplot $here
end
let supply_ma = -1000 * i(vdd)
let vocm_v = (v(outp) + v(outn))/2
let cmfb_offset_mv = 1000 * (v(cmfb) - vocm_v - v(ibias) + v(vcm))
let residual_na = 1e9 * abs(i(vholdp))
if abs(i(vholdn)) gt abs(i(vholdp))
  let residual_na = 1e9 * abs(i(vholdn))
end
echo "supply_ma = $&supply_ma"
echo "vocm_v = $&vocm_v"
echo "cmfb_offset_mv = $&cmfb_offset_mv"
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
let reset_ohm = @rreset[resistance]
echo "load_pf = $&load_pf"
echo "reset_ohm = $&reset_ohm"

* RUNS WITHOUT AND WITH THE STEP
option reltol=1e-4 vntol=1e-7 abstol=1e-12 method=gear
alter gstepp gain = 0
alter gstepn gain = 0
tran 0.02n 350n 0 0.05n
let vocm = (v(outp) + v(outn))/2
linearize vocm
set quiet_plot = $curplot
alter gstepp gain = 2e-6
alter gstepn gain = 2e-6
tran 0.02n 350n 0 0.05n
let vocm = (v(outp) + v(outn))/2
linearize vocm
let response = vocm - {$quiet_plot}.vocm
meas tran response_before find response at=304n
meas tran response_final find response at=347n
meas tran response_peak max response from=305n to=347n
meas tran response_low when response=0.1*response_final rise=1 from=305n
meas tran response_high when response=0.9*response_final rise=1 from=305n
let overshoot = 100 * (response_peak - response_final)/(response_final - response_before)
let step_mv = 1000 * response_final
let rise_ns = 1e9 * (response_high - response_low)
echo "cm_overshoot_pct = $&overshoot"
echo "cm_step_mv = $&step_mv"
echo "cm_rise_ns = $&rise_ns"
.endc

.end
